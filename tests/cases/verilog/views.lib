/* Test input for tests/views, written for the project: three cells with
 * made-up tables. The reference point of case_inv (slew 0.05 ns from its
 * cell_rise index, load 0.016 pF) lies off its cell_fall grid in both axes, in
 * the last interval of each, between four corners that all differ. The other
 * delay tables give round values at their reference points. */
library ("case_views") {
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
    default_max_transition : 1.5;
    voltage_map ("VGND", 0.0);
    voltage_map ("VPWR", 1.8);
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_4_4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("del_3_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("case_inv") {
        area : 3.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.1");
                    index_2("0.001, 0.005, 0.01, 0.02");
                    values("0.020, 0.030, 0.045, 0.070", \
                        "0.025, 0.036, 0.052, 0.079", \
                        "0.040, 0.055, 0.080, 0.130", \
                        "0.060, 0.078, 0.105, 0.160");
                }
                rise_transition ("del_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.1");
                    index_2("0.001, 0.005, 0.01, 0.02");
                    values("0.010, 0.020, 0.035, 0.060", \
                        "0.012, 0.022, 0.038, 0.064", \
                        "0.020, 0.030, 0.046, 0.072", \
                        "0.034, 0.044, 0.060, 0.088");
                }
                cell_fall ("del_4_4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.005, 0.01, 0.02");
                    values("0.015, 0.022, 0.031, 0.048", \
                        "0.019, 0.027, 0.037, 0.056", \
                        "0.028, 0.041, 0.060, 0.100", \
                        "0.040, 0.055, 0.075, 0.130");
                }
                fall_transition ("del_4_4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.005, 0.01, 0.02");
                    values("0.008, 0.016, 0.028, 0.050", \
                        "0.010, 0.018, 0.030, 0.053", \
                        "0.016, 0.024, 0.036, 0.060", \
                        "0.028, 0.036, 0.049, 0.074");
                }
            }
        }
    }
    cell ("case_xnor") {
        area : 8.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.14, 0.19", \
                        "0.17, 0.22", \
                        "0.20, 0.25");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.04, 0.09", \
                        "0.07, 0.12", \
                        "0.10, 0.15");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.24, 0.29", \
                        "0.27, 0.32", \
                        "0.30, 0.35");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.34, 0.39", \
                        "0.37, 0.42", \
                        "0.40, 0.45");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.15, 0.20", \
                        "0.18, 0.23", \
                        "0.21, 0.26");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.05, 0.10", \
                        "0.08, 0.13", \
                        "0.11, 0.16");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.25, 0.30", \
                        "0.28, 0.33", \
                        "0.31, 0.36");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.35, 0.40", \
                        "0.38, 0.43", \
                        "0.41, 0.46");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.01, 0.02");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
        }
    }
    cell ("case_ebufn") {
        area : 10.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.12, 0.14", \
                        "0.13, 0.15", \
                        "0.14, 0.16");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.13, 0.15", \
                        "0.14, 0.16", \
                        "0.15, 0.17");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.14, 0.16", \
                        "0.15, 0.17", \
                        "0.16, 0.18");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.15, 0.17", \
                        "0.16, 0.18", \
                        "0.17, 0.19");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.02, 0.04", \
                        "0.03, 0.05", \
                        "0.04, 0.06");
                }
                cell_fall ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.03, 0.05", \
                        "0.04, 0.06", \
                        "0.05, 0.07");
                }
                rise_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.02, 0.05", \
                        "0.03, 0.06", \
                        "0.04, 0.07");
                }
                fall_transition ("del_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.004, 0.012");
                    values("0.01, 0.04", \
                        "0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
        }
    }
}
