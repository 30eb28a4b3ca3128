/* Test input for tests/path.test, written for the project: two cells with
 * made-up 3x3 tables whose entries all differ, so that a hand calculation of
 * the bilinear interpolation can be compared with OpenSTA's arrival times. */
library ("case_chain") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, pf);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("case_nor2") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.10, 0.20, 0.90", "0.15, 0.27, 1.00", "0.40, 0.55, 1.40");
                }
                rise_transition ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.02, 0.06, 0.50", "0.05, 0.09, 0.55", "0.30, 0.35, 0.80");
                }
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.05, 0.09, 0.40", "0.07, 0.13, 0.47", "0.21, 0.26, 0.66");
                }
                fall_transition ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.03, 0.24", "0.03, 0.05, 0.26", "0.16, 0.18, 0.41");
                }
            }
        }
    }
    cell ("case_buf") {
        area : 6.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.01, 0.1, 1.0");
                    values("0.08, 0.12, 0.50", "0.11, 0.16, 0.56", "0.30, 0.36, 0.80");
                }
                rise_transition ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.01, 0.1, 1.0");
                    values("0.03, 0.07, 0.45", "0.06, 0.10, 0.49", "0.28, 0.33, 0.71");
                }
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.01, 0.1, 1.0");
                    values("0.06, 0.10, 0.41", "0.09, 0.14, 0.46", "0.25, 0.31, 0.69");
                }
                fall_transition ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.01, 0.1, 1.0");
                    values("0.02, 0.05, 0.35", "0.05, 0.08, 0.39", "0.22, 0.27, 0.60");
                }
            }
        }
    }
}
