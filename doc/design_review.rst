Design review
=============

This is the project's own record of the review of the plan in the LACET
architecture. The review worked concrete cases with kit numbers through the
plan and found the faults R1 to R13, and the plan was fixed for each of them
without easing any requirement of the LACET specification. A second reading
of the plan found the three cases S1 to S3 in the second table. S4 was
found while building the ebufn_2 views, and S5 by a fresh reviewer of them. For every
row you find the failing case, its severity, the fix and what covers it. A
part that is not built yet names the step of the build order (LACET
architecture, section "Build order") that brings its test.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On ebufn_2 with TE_B rising and A = 1, the released Z floats on the
       load capacitor and never reaches 0.9 V, so every point fails after its
       reruns. signoff does not simulate three_state_disable.
     - high
     - The disable decks hold Z toward the opposite rail and take the delay
       at a 10 % move of Z, with scalar zero transitions. One point is proven
       by a second simulation. The resistor hold of the first fix is
       replaced by the rule of S1.
     - Built with the ebufn_2 views by the rule of S1 (decks/disable.sp,
       ``lacet::char::release_delay``). tests/cell/char.test char-15 to
       char-19 (a final current just under and just past the release point,
       a held current of the wrong sign, a missing value, a holding voltage
       at a rail) and char-22 (the delay at mid-rail against 0.3 VDD). The
       kit bench proves every written disable table at one grid point by
       the same second simulation (spec row disable_second_pct, limit 25 %).
   * - R2
     - The shipped ebufn_2 load index starts at 3.2537 fF, which is 0.5 fF
       plus 2.7537 fF of Z. With the index used as the external capacitor
       and C_Z also written, OpenSTA counts C_Z twice, giving about +21 %
       delay and +55 % slew at the lightest load.
     - high
     - The external capacitor is the index value minus the output's own
       capacitance. The convention is checked at one point against signoff's
       arcs item and against OpenSTA timing ebufn_2 into inv_1.
     - tests/cell/char.test char-2 and char-3 (an index less the output's
       capacitance, and an index at it, which fails). The Z capacitance is
       measured with the driver off (decks/outcap.sp), written rounded as
       the Liberty gives it, and subtracted from every ebufn_2 load. The kit
       bench times ebufn_2 into inv_1 at the lightest load with OpenSTA and
       ngspice (spec row load_convention_error_pct, limit 10 %), and
       signoff's arcs item simulates the ebufn_2 tables.
   * - R3
     - When the nfet_01v8 W = 0.42 um fit misses, ebufn_2 leaves the ACM
       library, the fixed chain design no longer links, the timed-path check
       cannot run and CI fails. A cell whose own ACM arcs miss could not be
       left out at all.
     - high
     - The chain, the Yosys run and the signoff cell list are built per
       library from the cells it holds. A cell whose own arcs miss is
       dropped. A missing inv_1 or nand2_1 puts that library's mapping check
       on the pending list. (Building the mapping showed that ABC cannot map
       tests/cases/small.v without buf_8 either, and its three-state output
       needs ebufn_2, so the check names all four; see "The cell views".)
     - Partly built. The chain is written from the library's cell list
       (lib/lacet/cell/path.tcl) and runs through all eight cells of the kit
       library, and the kit report tells it pin by pin
       (tests/cell/path.test path-describe-1 to 4). tests/cell/path.test
       path-3.1 and 3.2 write the chain with ebufn_2 and with ebufn_2 left
       out. The signoff cell list is still written by hand in
       signoff/lacet_kit.toml, and the mapping half of the test waits for
       the Yosys step of build step 5.
   * - R4
     - With the first kit views built, the unseen-point and timed-path
       figures would stand on the pending list for six build steps while CI
       passes.
     - medium
     - Each accuracy figure lands with its part. The kit unseen points and
       the nor3_1 to buf_8 timed path come with the first kit views, and CI
       fails when a pending row names an accuracy figure.
     - The pending check in .ci/run (``lacet pending signoff/pending``,
       procedure ``lacet::report::check_pending``), with tests/report.test.
       The unseen-point and path_error_pct spec rows are in
       signoff/lacet_kit.toml.
   * - R5
     - pfet_01v8_hvt at L = 0.15 um and W = 1 um is in both device groups,
       at 27 C and at 25 C. The fit written last drives every W = 1 um
       pull-up, a 0.67 % error in the thermal voltage.
     - medium
     - The temperature is part of the DEVICE name
       (for example ``nfet_01v8_l0p15_w0p65_t25``).
     - tests/device/devices.test (naming round trip, the two names of the R5
       pair, the cell group derived from the eight cells), and the sweep
       file list printed by ``lacet build sweeps``.
   * - R6
     - On nfet_01v8 with W = 1 um, L = 0.15 um, V_S = 0.8 V and V_D = 0.85 V,
       the drain reads a flat 0.86 pA and the source 0.81 pA from V_G = 0 to
       0.8 V. About 50 of the 91 points of such a curve are gmin or GIDL,
       and their log residuals of 20 to 30 outweigh every point above
       threshold.
     - high
     - A point counts only when its drain and source currents agree within
       1 %, and the number set aside is printed per curve. S3 limits this
       test to points below threshold.
     - tests/device/sweep.test on the recorded curve
       tests/cases/sweep/nfet_01v8_vs0p8_linear.tsv (the project's own run,
       so it is a case, not a fixture). The filter sets aside 65 of its 91
       points: the flat 0.860 pA drain and 0.810 pA source currents up to
       V_G = 1.0 V, and the points above where that leak is still more than
       1 % of the channel current.
   * - R7
     - n forced to 1 leaves the treetops unchanged, because the pinch-off
       voltage comes from the closed form in gamma and phi. Figures taken
       from the OSDI model never see a patch to the Tcl evaluator.
     - high
     - n forced to 1 is caught by a hand calculation of the DIBL shift
       sigma/n (V_D + V_S) with n near 1.3. The symmetry and treetop figures
       are computed on the Tcl evaluator.
     - The [[fault]] entries sigma_sign, qa_term_dropped and n_forced_to_one
       in signoff/lacet_devices.toml run tests/device/acm.test, whose
       acm-dibl-shift test holds the shift to the hand value with n = 1.284.
       The symmetry and treetop figures are computed on the Tcl evaluator by
       ``lacet bench devices``. Each of the four faults has a second patch
       to veriloga/acm.va that fails the va_current spec row. The charges
       have partition_coefficient (tests/device/acm.test acm-partition-2)
       and charge_partition_va (the va_charge spec row).
   * - R8
     - Choosing the lower charge by a branch puts an odd step into I_D at
       V_DS = 0, which passes the oddness figure and gives a continuity
       ratio near 16. With h = 1 mV and delta = 0.01 the correct model scores
       about 1.2, the same as plain abs().
     - high
     - One symmetric expression for the saturation bound, I(0) in the
       oddness figure, h set at each bias from delta, and a ratio window of
       3 to 5, all in Tcl doubles.
     - tests/device/figures.test figures-continuity-1 to 3 (the smooth model in
       the window, plain abs() near 1, h from 10 delta below 2) and
       figures-odd-1 to 3, and the plain_abs [[fault]] entry, which the
       continuity spec row catches. D1 caps h further.
   * - R9
     - The kit's ``.option scale`` does not reach OSDI parameters, so
       ``N1 d g s b card w=650000u l=150000u`` gives W = 0.65 m. The DC
       agreement figure cannot see the charges.
     - medium
     - W and L are given in metres in the model card and not on the N line.
       The agreement figure compares C_gg, C_gd and C_gs of the device as
       the substitution writes it.
     - The va_charge spec rows compare the OSDI device's own C_gg, C_gd,
       C_gs, C_dd and C_dg, with W and L in metres in its card and no
       geometry on the N line (tests/device/veriloga.test veriloga-2.1 and
       3.4). The substitution test of the cell netlists is build step 6.
   * - R10
     - On a21oi_2 A1 to Y fall, an interpolation error of about -4.6 % at
       half-bound refinement plus a 7 % device error that passes the
       minimum-L limit gives about -11 %. Nothing bounded the capacitance
       model.
     - high
     - The 10 % is reported in three shares per cell: interpolation at most
       2.5 %, device current in the switching region, and C_gg and C_gd
       against the kit with a 5 % design target. S2 adds the gate-edge
       junction capacitances to the last share.
     - Not built yet: build step 6 (share report with the ACM library).
   * - R11
     - buf_8 A to X rise needs added slew points at 1.2, 2.58, 3.39 and
       4.19 ns before every centre is within 2 ps, so three added points per
       axis are too few.
     - high
     - An interval is bisected at most three times, and only in the axis
       whose edge midpoints miss.
     - The refinement in lib/lacet/cell/char.tcl (``lacet::char::run_chains``
       through ``lacet::table::plan``), with tests/cell/table.test table-plan-1 to
       table-plan-9. The final centres are judged by the unseen-point spec
       rows in signoff/lacet_kit.toml.
   * - R12
     - OpenVAF's $vt uses k and q from an older table, so phi_t differs by
       1e-7 and the current by 1.5e-6 at 1 pA, past the 1e-6 agreement
       limit.
     - medium
     - The thermal voltage is written into each parameter set, and the
       evaluator and the Verilog-A model both use it.
     - The thermal voltage is a parameter of every set
       (``lacet::fit::thermal``, tests/device/fit.test fit-thermal-1). The
       OSDI current agrees with the evaluator within 1e-6 at a 1 pA point
       (tests/device/veriloga.test veriloga-4.1).
   * - R13
     - Refined chains of up to 200 points at 0.09 to 0.2 s each, with 3 s
       per deck load, take 48 to 57 min on 2 cores instead of the 39 min
       budgeted, because refinement was left out.
     - medium
     - The budget is rebuilt from measured unit costs, and the largest steps
       are measured in the first two build steps. If the total passes
       50 min, CI characterises a fixed cell sample (signoff/ci-cells) for
       the ACM library.
     - doc/reports/budget.md, generated by ``lacet report budget`` from the
       kit library load and the cached arc decks of nor3_1 and buf_8.

Second reading of the plan
--------------------------

The numbers of S1 and S2 come from the kit models and from hand
calculation. S3 was measured on the sweeps of build step 2.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Rule adopted
     - Status
   * - S1
     - The ebufn_2 disable delay measures the holding resistor and not the
       cell. With Z pulled by R on a 100 fF load, the released output needs
       0.105 RC to move 10 %, which is 0.21 ns for 20 kohm, on top of a
       turn-off of tens of ps. The table follows the testbench, and a second
       run with another resistor cannot agree tightly.
     - high
     - For build step 5, Z is held at mid-rail by a voltage source, and the
       delay runs to the point where the driver current has fallen to 10 %
       (20 % as built, see Status).
       One point is proven by a second run with another holding voltage.
     - Built at 10 %, with the disable class judged against twice the
       bound (10 % or 4 ps) for a measured reason: near its 10 % point the
       ebufn_2 pull-up current crosses the slow tail of its internal node's
       discharge (about 10.5 uA of 107 uA, flat for some 5 ps), so the 1 to
       Z delay steps from 35.6 to 30.9 ps (at a 0.125 ps step) between input
       slews of 32.0 and 33.5 ps, and no table holds that step within 2 ps
       (unseen ratio 1.07 after three bisections, with the 1 ps step of
       S6). A release point at 20 % removed the step but moved the 1 to Z
       delays 16 to 141 ps earlier than at 10 % and than
       the shipped table, so it was dropped (S5). Tests as in R1, and
       tests/cell/char.test char-24 and char-25 for the class bound.
   * - S2
     - The kit transistors keep the BSIM4 gate-edge sidewall junction
       capacitance (CJSWG, from the effective width and the finger count)
       without AD, AS, PD or PS. That is about 0.2 fF/um, or about 0.6 fF on
       the nor3_1 output, more than the smallest load of 0.5 fF. The ACM
       device lacks it, so light-load ACM delays could come out about a
       fifth short, and the capacitance share checks only C_gg and C_gd.
       The plan's sentence "the kit transistors have no junction capacitance
       in these runs" is wrong on this point. The kit-model views are not
       affected, because signoff simulates the same kit netlists.
     - high
     - For build steps 3 and 6, bias-dependent drain-bulk and source-bulk
       gate-edge capacitances are added to the Verilog-A model, fitted to the
       kit device's small-signal values, and included in the agreement figure
       and the capacitance share.
     - Built in the device for build step 3: drain-bulk and source-bulk
       junctions in the evaluator and veriloga/acm.va, fitted with C'ox and
       the overlap to the kit's AC capacitances (tests/device/acm.test
       acm-junction-1 and 2, tests/device/capacitance.test). The ACM library
       that uses them is build step 6, so ``lacet:view:gate_edge_capacitance``
       stays on signoff/pending.
   * - S3
     - The 1 % leakage filter also removes points above threshold. On
       nfet_g5v0d10v5 at L = 0.5 um, V_D = 5 V and V_G near 2 V, impact
       ionisation sends a few % of the drain current into the bulk. The drain
       and source currents then differ by more than 1 %, and the point
       leaves the fit and the held-out figure exactly where the model is
       worst.
     - high
     - For build step 2, the 1 % agreement test applies only below the
       constant-current threshold, and every held-out point above it stays
       in the worst-error figure.
     - ``lacet::sweep::classify``, with the tests/device/sweep.test case of an
       above-threshold point with a 3 % mismatch that stays kept. Measured on
       nfet_g5v0d10v5 at L = 0.5 um and V_D = 5 V: the drain and source
       currents differ by 10.6 % at V_G = 0.667 V and by 4.0 % near 2 V,
       and all 90 such points above threshold stay in the figure. D4 is
       the part below threshold that is still open.

   * - S4
     - Found when the ebufn_2 views were built: signoff's arcs bench loads a
       three-state output with the whole load index as its capacitor
       (cload_z = 3.2537 fF at the first index), while OpenSTA adds the Z
       pin capacitance to the net (ebufn_2 into inv_1 at 0.5 fF: 0.1327 ns
       with the written 2.85 fF, 0.1102 ns with it set to zero). The tables
       built by the R2 convention therefore read 5 to 47 % fast in
       signoff's arcs item, and tables built by signoff's convention would
       read about 16 % slow in OpenSTA. With the load corrected, one
       enable slew item still reads -6.4 % (S5).
     - high
     - The R2 convention stays, because the library serves OpenSTA and the
       shipped grid makes the same choice. signoff's arcs item of ebufn_2
       stands on signoff/pending with a reason that starts with 'tool:',
       and ``lacet pending`` lets only that form of accuracy row stand (one
       cell's arcs item, a 'tool:' reason).
     - tests/report.test report-1.10 to 1.13. The unseen-point rows of
       every ebufn_2 class and load_convention_error_pct stand in and gate
       CI.

   * - S5
     - A fresh reviewer of the ebufn_2 views found five faults. (1) The
       chain was timed only on the ties whose states a table holds, so no
       falling input was timed, and the dropped ties read +8.4 to +12.8 %.
       (2) The tool row on signoff's ebufn_2 arcs item claimed every miss
       came from the load; one enable slew item (558.6 ps, 3.632 fF) still
       read -6.4 % with the load corrected, and the pending check let a
       tool row stand for any cell. (3) Nothing checked the Z capacitance,
       and halving it passed every figure. (4) The 20 % release point of
       the disable rule moved the 1 to Z delays far from the kit's. (5) One
       non_unate group carried the other input edge's state: xnor2_1 B to Y
       fall at 1.5 ns and 0.82 fF gave 378 ps where its own edge takes 8 ps.
     - high
     - (1) The chain is timed on every tying of its side inputs with both
       input edges, and the path figure is the worst row. (2) The tool row
       may stand only for a cell with a three-state output, and its reason
       names the one item that the load does not explain. The same item with
       the output held at the opposite rail through 5 kohm released 10 ps
       before the edge gave the same 163.4 ps and 80.8 ps as the initial
       condition, so the start is kept. (3) The Z capacitance is compared
       with AC runs with the driver off. (4) Back to 10 %, with the class
       bound of S1. (5) One group of each sense, as the shipped library
       writes them; the plan's "non-unate" describes the function.
     - (1) tests/cell/path.test path-ties-1 and 2, and the kit report's
       path table. (2) tests/report.test report-1.10 to 1.13 and 1.17.
       (3) tests/cell/char.test char-26 (2.852 fF by charge, 2.861 fF by
       AC). (4) char-15, 16, 24 and 25. (5) tests/cell/logic.test
       logic-3.5 and 3.6, char-11.
   * - S6
     - ebufn_2 0 to Z at 1.5 ns read 68.5 ps against 56.1 ps at a converged
       step (ratio 2.21), with a disable step of a fortieth of the ramp.
     - high
     - Step at most 1 ps.
     - disable_converged rows, char-28, fault disable_ramp_step.

Review of the device half
-------------------------

Before build step 2, a reviewer with no part in the plan read the LACET
specification, the paper and the architecture's sections on the device set,
sweeps, evaluator, fitting, device figures and sign-off, together with the
concrete choices of the evaluator, the figures and the filter. The failing
cases were worked with short kit runs and with sketches of the evaluator.
The fit on the kit, the charges, Verilog-A and the cell half were not part
of that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At V_G = VDD/2 the Gummel point is in deep weak inversion (q near
       5e-5 on the kit devices), so a charge spread of delta/4 needs h of
       tens to hundreds of mV, past the knee of saturation. A correct smooth
       model then scores -4.76 to 351 instead of about 4.
     - high
     - h is also held to an eighth of phi_t and of the saturation voltage
       at V_X = 0. Plain abs() still scores about 1 at V_G = VDD.
     - tests/device/figures.test figures-continuity-1. M1 then moved the biases
       to fixed charge levels.
   * - D2
     - With the fitted V_T0, gamma and phi of the short devices, the closed
       form of V_P0 meets V_G' <= 0 inside the swept V_G range, where V_P0 is
       flat or runs backwards.
     - high
     - V_G' passes through a softplus of width 4 phi_t, so V_P0 stays above
       -phi and rises with V_G.
     - tests/device/acm.test acm-pinchoff-1.
   * - D3
     - The saturation charge of equation 6 written as a difference cancels
       at long L and in weak inversion (zeta = 0.002, q = 1e-20) and can
       turn negative, which breaks the saturation voltage and the treetop.
     - high
     - Equation 6 is evaluated as the exact quotient
       q (q + 2)/(1/zeta + q + 1 + sqrt(...)).
     - tests/device/acm.test acm-saturation-1.
   * - D4
     - On nfet_g5v0d10v5 at V_D = 5 V, impact ionisation keeps I_B/I_D near
       10.7 % below threshold, so the 1 % filter sets aside every
       subthreshold point of those saturation curves.
     - medium
     - None yet. The suggested fix (fit the current of the lower-potential
       terminal and judge leakage from a curve with V_D = V_S) changes the
       sweep plan.
     - Still open, listed on signoff/pending as
       ``lacet:devices:high_voltage_filter``.
   * - D5
     - Q'_A = n C'ox L_eq v_lim/mu, so zeta scales with mu/mu0. Without it
       a model of the paper's form fitted with a gate-only velocity term
       leaves 3 to 6 % of error from the form alone.
     - medium
     - zeta_eq = zeta (mu/mu0)(L/L_eq), also in the saturation voltage.
     - tests/device/acm.test acm-current-saturation (hand value with theta = 0.2).

Review of the model changes
---------------------------

The first fits of build step 2 showed that the paper's model cannot follow
the kit in two places. On nfet_01v8 at W = 1 um and L = 4 um the steepest
subthreshold slope gives n = 1.52, while the threshold moves with V_S by
1.23 V/V, and in the paper both are one n. A joint fit then ends near 20 %
of held-out error above threshold and up to 0.4 decades below it. The curves
at V_S = 0.6 and 0.8 V also stayed 5 to 9 % off in strong inversion with a
mobility that depends on V_G only. Three changes were proposed, and before
they were kept a second reviewer read them with the LACET specification, the
paper and the architecture's sections on the evaluator, fitting, device
figures and faults, and worked failing cases on copies of the evaluator. The
changes are a subthreshold
ideality m in equation 1 (the ideality factor of the unified charge control
model that the paper names as the analogue of equation 1), mobility
degradation through the mean channel charge, and a cap on the step h of the
continuity figure (D1). Both model changes depart from the paper, and the
device fit report gives m for every DEVICE, so a set with m = 1 is the
paper's.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The continuity ratio divides by the cubic term of I(V_X), which
       passes through zero as zeta changes. At V_G = VDD/2 a correct model
       with zeta = 1.65 scores -19.7, and with V_T0 = 1.25 and
       zeta = 1e-3 plain abs() scores 4.45 and 4.00, inside the window.
     - high
     - The two biases are set by inversion level, q = 10 and 30 at the
       Gummel midpoint, and may lie above VDD. Oddness stays at V_G = VDD
       and VDD/2.
     - tests/device/figures.test figures-continuity-4 to 7. Every DEVICE scores
       3.73 to 3.75 in the run of the device fit report.
   * - M2
     - The treetop search stopped at V_G = VDD, so with V_T0 = 1.1 and
       zeta = 20 the peaks at V_S = 0.8 and 1 V sat on the sweep edge and
       fell by 0.011 /V.
     - medium
     - V_G is searched from V_S to V_S + VDD, and a peak on the edge of its
       search fails the treetop_edges row.
     - tests/device/figures.test figures-treetop-5 and 6, figures-limit-4.
   * - M3
     - With m = 0.8 and gamma = 0.4 the treetop peak reaches 1.081/phi_t.
       With m > 1 the tops approach 1/(m phi_t), not 1/phi_t.
     - medium
     - m is bounded to 1..3, and the highest peak is judged against
       1/(m phi_t).
     - tests/device/figures.test figures-treetop-1 and figures-limit-4, the
       treetop_peak rows.
   * - M4
     - With m in equation 1 the weak-inversion V_DS dependence becomes
       1 - exp(-V_DS/(m phi_t)), while equations 4a and 6 keep m = 1. On
       nfet_01v8 at L = 4 um and V_G = 0.3 V the kit gives
       I(20 mV)/I(100 mV) = 0.594, the paper's model 0.550 and m = 1.24
       gives 0.486.
     - medium
     - None yet. The kit's subthreshold current follows
       exp((V_GS - V_T)/(n phi_t)) (1 - exp(-V_DS/phi_t)), with n = 1.52
       from the gate and a threshold that moves with V_S by 1.23 V/V. In a
       model whose current is g(V_P - V_S) - g(V_P - V_D), the drain and
       source slopes are one function, so m fits the gate and source
       slopes and loses the drain one, and m = 1 does the reverse.
     - Still open, listed on signoff/pending as
       ``lacet:devices:ideality_linear``.
   * - M5
     - A version of the change in which Q'_A did not follow the
       charge-dependent mobility moved I_D by 14.7 % at V_G = V_D = 1.8 V.
     - medium
     - zeta_eq = zeta (mu/mu0)(L/L_eq), as in D5.
     - tests/device/acm.test acm-current-saturation.

Probe of the runner and inputs
------------------------------

The runner and the fit were then driven with bad inputs and faults, as a
user would meet them, on the build at commit 3885ab8, and found the cases
P1 to P9 below. The new tests of P1, P2, P4 to P8 were run against the
library of that commit and fail there, and all pass with the repair. The
hang of P3 was not run again, and its tests cannot show it on that commit,
because the run folders have moved. The P9 tests were each run against a
copy with the mutant in place and fail there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A deck whose ``alter vnone dc = 2`` fails prints
       ``Error: no such device or model name vnone``, yet the run was
       cached with exit 0, because ``\b`` in a Tcl regular expression is a
       backspace and the error pattern never matched. A failed alter of a
       load or ramp would measure the previous point.
     - high
     - The pattern uses ``\M``. No other pattern of the project used ``\b``.
     - tests/runner.test runner-2.12.
   * - P2
     - Two builds in one checkout shared build/run/wN/, so one process ran
       the other's deck and cached its results under the wrong hash. With
       ngspice slowed by 2 s, both entries held the 1k over 3k divider.
     - high
     - Run folders are build/run/PID/wN/ and are removed after a good run.
       ngspice runs each deck under the title ``* lacet deck HASH``, so its
       log names the deck, and a run or entry whose log names another
       hash fails. No lock file is used.
     - tests/runner.test runner-7.1, 7.2, 2.16 and 4.13.
   * - P3
     - A write error while a worker's log was collected (full disk) gave a
       Tcl stack trace and the run never ended, and a failed store left
       ``HASH.tmpPID.clicks/`` behind.
     - high
     - Collection and store fail inside the runner, the first failure
       ends the other workers' runs, and a failed store removes its
       temporary folder. A full disk is played by a link to /dev/full.
     - tests/runner.test runner-8.1, 8.2 and 8.3.
   * - P4
     - A result file cut by four characters, or with an edited value, was
       read as valid.
     - high
     - Each entry holds a sha256 file with the checksum of its deck, log,
       results and run time. Every read checks them, that the deck hashes
       to the entry name and that the log names it. A bad entry fails with
       its name and is never run again over.
     - tests/runner.test runner-4.1 to 4.13.
   * - P5
     - ``lacet fit NAME`` did not check NAME against the sweep file's
       device line, and ``fit ../other/x`` wrote outside build/fits/.
     - medium
     - NAME must be a DEVICE of the set, and the sweep file must name it.
     - tests/device/fit.test fit-device-1 to 3, tests/cli.test cli-2.1.
   * - P6
     - ``1e999`` was read as Inf and written as -inf into a sweep file, and
       ``0x10`` was read as 16.
     - medium
     - Only decimal floating-point numbers with a finite value are read,
       and they are read with scan, so 010 is ten.
     - tests/runner.test runner-2.13 and 2.14, tests/device/sweep.test
       sweep-4.6 and 4.7.
   * - P7
     - A full disk named a channel (``error writing "file4"``), a killed
       ngspice was not named by its signal, and ``fit``, ``bench`` and
       ``pending`` without an argument, or with extra ones, ran anyway.
     - low
     - Write errors name the file and the system's reason, a killed run
       names its signal, and the command line checks its words first and
       exits with 2 and its usage.
     - tests/runner.test runner-2.15, 8.1 and 8.2, tests/cli.test cli-1.1
       to 1.16.
   * - P8
     - A DEVICE added to the set would have no locked symmetry or treetop
       row.
     - medium
     - The devices bench prints the worst of each figure over the set,
       with the set_ rows beside the per-DEVICE rows, and fails when a
       DEVICE lacks a figure. The kit's unseen-point and path rows now
       come from the locked limits.
     - tests/device/devreport.test devreport-set-1.1 to 6 and devreport-toml-4.
   * - P9
     - Three mutants survived the unit tests: min() for max() in the
       treetop peak, ``columns + 1`` as the last slew_edge column, and the
       treetop V_S steps divided by the supply scale.
     - medium
     - One test each. A ``>=`` for ``>`` in the peak search also survives
       and is left, because it only changes which of two equal grid points
       starts the refinement.
     - tests/device/figures.test figures-peak-2 and figures-treetop-7,
       tests/cell/table.test table-grid-1 and 2.

The fit on a copy of the evaluator
----------------------------------

The fit-accuracy work added a minimax stage and a V_S-split fit, and with
the Tcl evaluator (about 70 us a bias point) one DEVICE took 156 s on one
core against its limit of 60 s. The fit's currents, residuals, cost and
Jacobian differences therefore moved into the lmsolve extension, and the
Tcl evaluator stayed the model of every figure. That change to the plan was
read by three fresh reviewers in turn: the first read the C++ copy of the
current (rows C1 to C4), the second the residual formula in C++ and the
power-norm minimax (rows A1 to A5), and the third the plan as it stood after
both were fixed (rows B1 to B5). Each row gives what the reviewer ran or
read, and the fix that is now in the tree. Rows A1 and B1 pull against each
other, and the section after the table says how they were settled.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A comparison of the two copies on the final set alone cannot see a
       term that a bound switched off. The sigma sign flipped in acm.cpp
       only, nfet_01v8_l0p15_w1_t27: the joint stage drove sigma to its
       bound 0, the final comparison found no difference, and the file was
       written without DIBL (reviewer's run).
     - high
     - The copies are compared at the start set and after every stage of
       both fits, on every kept sweep point. A planted fault patches the C++
       copy, and signoff rebuilds the extension in its copy of the project.
       acm.cpp and lmsolve.cpp build as separate objects.
     - tests/device/acm.test acm-fast-1, [[fault]] sigma_sign_fast in
       signoff/lacet_devices.toml.
   * - C2
     - A tolerance of 1e-12 admits drift that changes the fit. With
       -mfma -ffp-contract=fast, -Ofast or four Newton steps in place of
       five, the copy differed by at most 1.2e-14, yet gamma moved from
       0.436 to 0.367 and the held-out median from 9.32 to 10.46 %
       (reviewer's runs).
     - high
     - The copies must agree to the bit (0 ulp). Both call the same libm in
       one process, and the copy is compiled with -ffp-contract=off. The
       count of currents compared is written into the parameter file and
       the device fit report.
     - tests/device/fit.test fit-agreement-1 to 6 (one ulp off fails, the larger
       of two differences named in both orders, lists of unequal length,
       a non-number, signed zeros).
   * - C3
     - The comparison had no tests of its own and its message did not name
       the DEVICE, so a failure among 15 parallel fits could not be placed.
     - medium
     - The comparison takes the two current lists and names the DEVICE and
       the point of the largest difference.
     - tests/device/fit.test fit-agreement-2 to 5.
   * - C4
     - The move of model arithmetic into C++ was recorded nowhere.
     - low
     - This section and the README section Devices. Measured by the
       reviewer on nfet_01v8_l0p15_w1_t27: 160.4 s for the fit on the Tcl
       evaluator, 15.65 s on the copy, with equal parameters.
     - this record.
   * - A1
     - The points below threshold, kept in a least-squares term beside the
       power norm, still moved the answer above threshold. A model I = phi
       with kit points 1.0 and 1.5 above threshold (minimax phi = 1.2) and
       0.3 below ended at phi = 1.041, a worst error of 30.6 %, and on
       nfet_01v8_l0p15_w1_t27 the training worst and the subthreshold sum
       were traded against each other pass by pass.
     - high
     - The raised residual of a point above threshold is (|r|/L)^(p/2),
       not L (|r|/L)^(p/2), so the worst points weigh about one each at
       every pass whatever the level L, and the least-squares term below
       threshold no longer outweighs them as L falls. The same case now
       ends within 0.1 % of phi = 1.2. A two-phase stage (power norm alone,
       then the points below threshold inside a band) was built and then
       dropped under B2.
     - tests/device/fit.test fit-minimax-3, 8 and 9.
   * - A2
     - Most minimax stages ended on their pass count while the worst was
       still falling, because the subthreshold term pulled against it, so
       the pass count set the gated figure.
     - high
     - With the fix of A1 the worst settles, by the rule of 0.1 % over five
       passes, on 13 of the 15 DEVICEs within 20 passes. The report gives
       the passes and the stop reason of every stage.
     - tests/device/fit.test fit-minimax-4, 5 and 10, fit-settled-1, and the stop
       reasons in the device fit report.
   * - A3
     - A raised residual overflowed at 256 times its level and power 256,
       and a near-exact start let the level fall to 1e-12, so a Jacobian
       step overflowed the normal equations. Both ended the fit.
     - medium
     - A raised residual is capped at 1e100, so such a trial step is
       rejected. The level has a floor of 1e-4. Normal equations that
       overflow (LMSOLVE RANGE) count as a rejected step.
     - tests/device/fit.test fit-residual-5.
   * - A4
     - With the residuals in C++ one DEVICE still took 44 to 108 s with
       the split, because the Tcl finite check of each residual list cost
       up to 4 ms a call, and the plan's CI budget totals 53 min, past the
       45-minute trigger of the fit-accuracy issue.
     - high
     - lmsolve::cost checks and sums the residuals, and lmsolve::differences
       forms the Jacobian rows. The V_S-split fits moved to make reports
       (``lacet split DEVICE``). The measured times are in the budget
       report.
     - tests/device/lm.test lm-differences-1, 2 and bad input, lm-minimize-bad-1
       and 2.
   * - A5
     - A sweep point with a drain current of zero would enter the fit as a
       constant residual with no gradient.
     - medium
     - A sweep file with a zero drain current fails, naming file and line.
     - tests/device/sweep.test, the case "a drain current of zero".
   * - B1
     - A band of points below threshold down to half of it, let into the
       power norm by their relative error, broke the rule that the minimax
       runs over the points above threshold. With the far point of
       fit-minimax-3 at weight 0.5 to 0.9 the stage reported a worst of
       0.995 and left the line at a worst of 0.209 above threshold.
     - high
     - The band is gone. The minimax runs over the points above threshold
       only, and the points below are in the least-squares term beside it.
     - tests/device/fit.test fit-minimax-8 (the far point at weight 0.1, 0.5 and
       0.99 leaves the line at 0.800, 0.200).
   * - B2
     - The second phase of the two-phase stage did nothing. Its band was
       so narrow that the subthreshold figure moved by less than 0.001
       decade on every DEVICE, it was rejected outright on three, and its
       outcome was written nowhere.
     - high
     - The two-phase stage was replaced by the single power norm with the
       least-squares term beside it (row A1).
     - tests/device/fit.test fit-minimax-9.
   * - B3
     - Nine mutants survived the suite: three in the settle rule, the
       best-pass choice, the acceptance of phase two, the kind list of the
       split check, and three in the band residual.
     - medium
     - Tests of the settle rule just inside and just past 0.1 % in both
       directions, a scripted stage whose last pass is not its best, and a
       sweep without one linear curve. The band code is gone with B2. A
       change of ``<=`` to ``<`` in the settle rule still survives, because
       it only matters when a change is exactly 0.1 %.
     - tests/device/fit.test fit-settled-1, fit-minimax-10, fit-split-6.
   * - B4
     - The report said the stage ended after 12 passes while fit.tcl set
       20, and the committed signoff configuration lacked the new fault.
     - medium
     - The stage text is built from the fit's own settings, and the
       configuration is regenerated with the report.
     - tests/device/devreport.test devreport-stages-1 and devreport-toml-3.
   * - B5
     - The two-core time was the sum of one-core times over two, from fits
       that ran eight side by side.
     - low
     - ``make timing`` runs the fits and the V_S-split fits afresh on cores
       0 and 1 with two jobs, and the budget report gives both wall times.
     - tests/report.test report-9.1 and the bad timing files.

The minimax set and the threshold
---------------------------------

The held-out worst of several DEVICEs sits on the first point above
threshold of its curve, where no training point holds the model. On
pfet_01v8_l4_w1_t27 (transfer_linear, V_S = 0.6 V) the held-out point at
V_G = 1.72 V was 6.9 % low while its training neighbours were 4.4 % low
above threshold and 10.2 % low below it. A band that let the points below
threshold down to half of it into the minimax lowered the held-out worst on
7 of the 15 DEVICEs (nfet_01v8_l0p15_w1_t27 from 16.13 to 13.48 %,
nfet_01v8_lvt_l4_w1_t27 from 7.73 to 4.39 %) and raised it on 3
(nfet_01v8_l4_w1_t27 from 6.67 to 7.41 %, pfet_01v8_l4_w1_t27 from 6.91 to
7.63 %, pfet_01v8_hvt_l4_w1_t27 from 5.37 to 6.59 %), with the other 5
within 0.1 %. These were main fits only, of a two-phase stage at 12
passes, on this host. The band was dropped under B1, because it breaks the
rule of the fit-accuracy issue that the minimax runs over the points above
threshold, so the cause stands on signoff/pending as
lacet:devices:threshold_edge.

Model terms tried and not kept
------------------------------

An ideality that follows the pinch-off voltage, m = m0 exp(a V_P) with a
bounded to -1 to 1 per volt, keeps the current exactly odd in V_DS, because
V_P is the same for both ends. It was added to both copies of the evaluator
and the fit of this section, and all 15 DEVICEs were fitted and split with
it on this host. It lowered the held-out worst on 5 DEVICEs
(nfet_01v8_l0p15_w0p42_t25 from 14.61 to 11.54 %, nfet_01v8_lvt_l4_w1_t27
from 7.73 to 6.39 %) and raised it on 10 (nfet_01v8_l0p15_w1_t27 from
13.46 to 15.52 %, nfet_01v8_l0p15_w0p65_t25 from 13.69 to 15.71 %), and it
raised the V_S-split worst on 7 (nfet_g5v0d10v5_l0p5_w1_t27 from 25.40 to
26.10 %). A change is kept only when it lowers both figures, so it was not
kept, and no fresh review of it against the paper was needed. With the
band of the section above in place, the same term had lowered the
held-out worst of the three nfet_01v8 DEVICEs at L = 0.15 um by 0.25 to 2.05
points but raised the V_S-split worst of nfet_g5v0d10v5_l0p5_w1_t27 from
17.94 to 28.65 %.

The Verilog-A current
---------------------

veriloga/acm.va holds the drain current of the evaluator, and the devices
bench compares the OSDI device with the Tcl evaluator at every sweep bias
of every DEVICE with at least 1 pA. On the fits of this commit the largest
difference was 4.13e-14 (nfet_g5v0d10v5_l4_w1_t27), against the limit of
1e-6, over 1291 to 1625 biases a DEVICE. The four evaluator faults each have
a second patch to acm.va that signoff compiles in its copy, and each fails
the current agreement row: sigma's sign flipped gave 0.87, Q'_A dropped 2.0,
plain abs() 2.8e-3 and n forced to 1 0.23 on nfet_01v8_l0p15_w0p42_t25. This
covers the current half of R7 for the second implementation.

The charges and capacitances
----------------------------

The evaluator and veriloga/acm.va give the terminal charges of equations 9
to 14, the overlap on each side and the gate-edge junctions of S2. Three
choices depart from the plan's wording, each with its measured reason.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - ID
     - Choice
     - Reason and evidence
   * - Q1
     - The charges take the whole length L, and the fitted length term of
       the current stays out of them.
     - That term stands for the output conductance. L/L_eq reaches 3.8 on
       nfet_01v8_l0p15_w0p42_t25 at V_DS = 1.8 V, which would put three
       quarters of the channel at the saturation charge, and through L_eq
       in equation 11 it gave nfet_01v8_l0p15_w1_t27 an intrinsic
       gate-drain capacitance of 0.17 fF with the device off (V_G = 0,
       V_D = 0.9 V, C'ox = 6.7 fF/um^2). On nfet_01v8_l0p15_w1_t27, with the first bias plan that
       still held V_DS = 0, the worst C_gg, C_gd and C_gs errors were 53, 61
       and 62 % with L_eq throughout, 25, 42 and 34 % with L in the depletion
       charge only, and 24, 39 and 41 % with L throughout. With L the drain
       share of equation 13 needs no branch between forward and reverse,
       because the shares of the two ends always add up to the total.
   * - Q2
     - The kit's capacitances come from AC runs at 1 MHz, one terminal
       driven at a time, not from the BSIM4 operating-point values.
     - The operating point reports the intrinsic part, the constant part of
       the overlap and the junction apart. At V_G = 0.9 V, V_D = 1.8 V on
       nfet_01v8 (W = 1 um, L = 0.15 um) their sum gave C_gg 1.1 % and C_gs
       2.2 % above the AC values. The AC values moved by less than 1e-9 from
       100 kHz to 10 MHz. tests/device/capacitance.test capacitance-kit-1
       holds the two readings within 3 % at that point.
   * - Q3
     - No bias point of the capacitance fit sits at V_DS = 0.
     - The kit's charge partition changes side there, and the AC values
       jump. At V_G = V_D = V_S = 0, nfet_01v8_l4_w1_t27 gave C_gd = -0.96 fF
       and nfet_01v8_lvt_l4_w1_t27 C_gs = -1.26 fF. The drain levels are 0.1,
       0.5 and 1 VDD.

The charge agreement figure compares the drain and source rows as well as
the gate row, because a fault in the drain share or a junction leaves the
gate charge unchanged (K1 below).

No DEVICE meets the 5 % design target of the capacitances (device fit
report). The largest single cause measured is a decoupled threshold: on
nfet_01v8_l4_w1_t27 at V_G = 0.45 V the fitted set is in weak inversion,
where the kit current agrees, while the kit's C_gg is already 16.0 of the
28.3 fF that it reaches at V_G = 0.9 V. The miss stands on signoff/pending as
``lacet:devices:capacitance_target``.

Review of the charges and capacitances
--------------------------------------

One fresh reviewer read the specification, the plan and the change of
build step 3 (the charges, the capacitance fit and the charge agreement)
and reported seven faults with failing cases. Each was fixed as below,
and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The charge agreement read only C_gg, C_gd, C_gs, C_dd and C_dg, so
       the source side was compared with nothing. A copy of acm.va whose
       source junction took the drain voltage left the figure at 1.79e-8 on
       nfet_01v8_l0p15_w1_t27, while its C_sb was 34 % off.
     - high
     - The figure reads C_db, C_ss, C_sg and C_sb as well, nine
       capacitances a point.
     - the source_junction_va [[fault]] entry, which fails the va_charge
       row
   * - K2
     - The forward-bias continuation of the junction was evaluated by no
       point and no test. With the sign of its slope flipped every test
       passed, and C_db was 50 % low at V_D = -0.2 V.
     - medium
     - A sixth agreement point puts the drain at -0.75 PB, past the edge at
       -PB/2, and a unit test holds the capacitance there to the hand value.
     - tests/device/acm.test acm-junction-3, tests/device/veriloga.test
       veriloga-3.5
   * - K3
     - Each capacitance was divided by its own value, so the figure failed
       on correct code where one passes near zero: raising the overlap of
       pfet_01v8_l0p15_w1_t27 by 0.9 % put C_gd at -0.011 aF and the figure
       at 1.40e-4. Central differences at 1e-4 V left up to 6.0e-5 of
       truncation at the saturation knee.
     - medium
     - Each difference is taken over the largest of the nine capacitances at
       its bias, and the evaluator's derivative is the Richardson
       extrapolation of central differences at 1e-4 and 5e-5 V.
     - tests/device/veriloga.test veriloga-3.1
   * - K4
     - The length term still reached the charges through zeta_eq, which set
       k and the saturation bound of the drain-end charge, against the
       comment and Q1. It made the intrinsic C_gd negative in saturation.
     - low
     - The charges take their own bounded charges with zeta times the
       mobility factor only, in the evaluator and in acm.va.
     - the charge agreement rows, and the capacitance figures of the device
       fit report
   * - K5
     - The second reading of the kit capacitances added BSIM4's cgd with the
       wrong sign, which the saturation point it used could not show
       (-0.189 fF against 0.680 fF at V_G = 1.8 V, V_D = 0.18 V), and C_db
       and C_sb had no second reading.
     - low
     - Every intrinsic value is negated, a linear-region point is added,
       and C_db and C_sb are read again as the junction plus the intrinsic
       part.
     - tests/device/capacitance.test capacitance-kit-1
   * - K6
     - The fit wrote its fitted MJ into the variable that holds the MJ
       bounds, so a second fit in one process failed.
     - low
     - A local name for the fitted value.
     - tests/device/capacitance.test capacitance-fit-3, two fits in one
       process
   * - K7
     - The fit minimised a sum of squares while the report gives the worst
       point, and the report did not say which fits ended on the count or
       with a parameter on a bound.
     - low
     - Passes of a power norm (4, 8, 16, 32) follow the least squares, and
       the set with the least worst error is kept. The report gives the
       iterations, each pass and the parameters on a bound.
     - the capacitance tables of the device fit report

The kit models and the cache key
--------------------------------

Two runner changes came with the first half of build step 5, because the
six new cells would have put CI past its 60 minutes. A deck now holds the
parameter and include lines of the tt section of the kit's combined
library itself, in place of ``.lib "sky130.lib.spice" tt``: ngspice took
10.2 s to read the section through ``.lib`` and 0.38 s to read the same
lines directly, with equal results to 15 digits on operating points of four
flavours and a nor3_1 transient, and the sweep files of
nfet_01v8_l0p15_w1_t27 and pfet_01v8_hvt_l4_w1_t27 came out identical. The
deck hash and the stored deck write the build folder and the project root as
tokens, so the full copy of the project that signoff makes for a fault run
finds the entries of the original, and only the decks whose loaded files
changed run again. One fresh reviewer read the change against the
specification and the plan and reported six faults, each fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The key did not cover how the runner runs ngspice or reads its output,
       so in a copy with a patched parser a cached arc deck still gave the
       old delay (3.50e-11 s) where a rerun gave the patched 7.01e-11 s.
     - medium
     - Every cache read parses the stored, checksummed log again with the
       current parser and fails when it differs from the stored results. The
       .spiceinit lines and the command are written into each deck header.
     - tests/runner.test runner-1.9, runner-6.1
   * - N2
     - The decks no longer load the combined library through ``.lib`` as the
       specification's wording has it, and nothing kept the two forms equal.
     - medium
     - The deviation and its measured reason are recorded here and in the
       README, and a test runs one operating point both ways.
     - tests/kit.test kit-2.9
   * - N3
     - Lines of a section other than ``.param`` and ``.include`` (a
       continuation, ``.inc``, ``.option``, a nested ``.lib``) were dropped
       without an error. The installed kit has none in any of its 19
       sections.
     - low
     - ``.inc`` is read, and any other line fails naming the file and line.
     - tests/kit.test kit-2.8
   * - N4
     - A deck that already held ``{build}`` or ``{root}`` hashed as the
       folder itself.
     - low
     - A deck holding a token fails.
     - tests/runner.test runner-6.6
   * - N5
     - A build folder reached through a link kept its real path in the
       header and its given path in the body, so its decks missed.
     - low
     - Both the given and the link-free form of each folder become the
       token.
     - tests/runner.test runner-6.7
   * - N6
     - Comments and the README said that every file a deck loads is hashed,
       while the kit's nested includes are not, and that the cache keeps the
       deck as run.
     - low
     - The comment and the README say that every project file a deck loads
       is hashed, and that the stored deck is in token form. The kit sits
       outside the project, so no copy can change it.
     - README, Runner and cache


Stale models and half-done outputs
----------------------------------

A reliability probe on a copy of the project tried twenty cases against the
parts that came with the Verilog-A device, the capacitance fit, the
datasheets and the seven-cell kit build. Seven did not keep the project's
promise of a clear message with nothing stale or half-written left behind.
Each is fixed as below, and each test failed on the code before the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After an edit of veriloga/acm.va without ``make osdi``, the OSDI
       decks hashed only the compiled file, so the devices bench passed
       from the cache with the old figures (a planted sigma sign in acm.va
       left set_va_current at 4.46e-14).
     - high
     - ``make osdi`` compiles to a temporary name and writes the source's
       hash beside the OSDI. Every deck that loads an OSDI carries the
       source's hash, and an OSDI whose record names another source fails
       naming both files.
     - tests/device/veriloga.test veriloga-5.1 to 5.3, tests/runner.test
       runner-6.8 and 6.10
   * - P2
     - A datasheet that failed its xmllint or rsvg-convert check stayed in
       place of the last good one.
     - medium
     - The sheet is written and checked under a temporary name and renamed
       only after the check.
     - tests/views/datasheet.test datasheet-write-1
   * - P3
     - A bad parameter in a .params or .caps file was reported without the
       file.
     - low
     - The parameter checks name the file.
     - tests/device/capacitance.test capacitance-fitfile-7,
       tests/device/fit.test fit-read-2
   * - P4
     - The input hashes that .params and .caps files record were never
       read, so a .caps fitted to an older current set was used.
     - high
     - Every recorded input hash is compared on reading, and a file without
       its hash line fails.
     - tests/device/capacitance.test capacitance-fitfile-8 and 9,
       tests/device/fit.test fit-read-13 and 14
   * - P5
     - Two datasheet runs at once shared one PNG name for their check and
       failed 1 time in 8.
     - low
     - The check's PNG is named by the process.
     - tests/views/datasheet.test datasheet-render-4
   * - P6
     - A kit build that failed in its chain left a new tt.lib and
       unseen.tsv beside the old path.tsv, and ``lacet bench kit`` printed
       the old path figure for the new library.
     - high
     - The Liberty and every figure file are written into a staging folder
       and renamed into place only when every step has passed.
     - tests/cell/bench.test bench-kit-1 and 2
   * - P7
     - A combined library with a second section of the same name was
       merged, where ngspice's ``.lib`` loads the first only.
     - low
     - A second section of the same name fails naming the file and line.
     - tests/kit.test kit-2.10
   * - P8
     - The ``pre_osdi`` path of the OSDI decks was unquoted, so a project
       folder with a space could not run the bench.
     - low
     - The path is quoted. A folder with a brace, single quote, ``$`` or
       backquote, which ngspice loses even in quotes, fails at the start
       naming the folder.
     - tests/device/veriloga.test veriloga-5.4 and 5.5, tests/runner.test
       runner-6.9

Short-channel terms
-------------------

nfet_01v8 at L = 0.15 um missed its held-out limit at all three widths
(13.46 to 14.61 %), so no cell could be built with the ACM device. The
LACET architecture (section "ACM evaluator") names four terms for it: the
logarithmic length modulation with V_E, a DIBL part that grows with V_DS
and with the lower end's voltage (sigma_d, k_d), the depletion charge in
the mobility through a softplus (eta), and a series resistance R_S at each
end. The review of that plan is the LACET design review, cases U1 to U5;
the plan itself was not changed here, so no new review of it was run. U4
belongs to the model library of build step 5 and is not built yet. The rows
below say what covers each case in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The depletion rise gamma (sqrt(psi) - sqrt(phi)) is negative below
       threshold, so a plain difference puts a pole into the mobility.
     - high
     - psi is the mean surface potential phi + V_P - phi_t (q_s + q_d)/2
       kept positive by a softplus of width phi_t, and the depletion rise
       goes through a softplus too, so the denominator never falls below 1.
     - tests/device/acm.test acm-mobility-box: the factor stays in (0, 1] at
       all 512 corners of the fit's box for vt0, gamma, phi, sigma, theta,
       m, eta, sigma_d and k_d, V_G from 0 to 1.8 V at V_S = 0 and 0.8 V
       (38912 points).
   * - U2
     - The steps of R_S run in every OSDI evaluation of the ACM
       characterisation, not only in the fits.
     - high
     - The slope and the count were chosen by their residual and by their
       OSDI cost (next section): secant steps whose first slope is that of
       a linear channel, five of them, one channel evaluation each. The
       budget report measures the inverter with R_S on and with R_S set to
       zero, and estimates the ACM characterisation from the measured cost.
     - doc/reports/budget.md, section "ACM device against BSIM4", and its
       estimate in "CI on two cores".
   * - U3
     - A rule that rejects a term on one DEVICE's figure rejects it for the
       whole set, and with it every cell.
     - high
     - Each term is judged from the set without it to the set with it added
       last, on every DEVICE whose flavour keeps it; a flavour whose
       DEVICEs a term raises by more than a point holds it off. The passes
       below decided which flavour keeps which term.
     - doc/reports/terms.md (make terms), and the passes below.
   * - U5
     - Charges at the inner voltages would lower C_gg in saturation by about
       R_S g_m (C_gs - C_gd).
     - medium
     - The charges stay at the terminal voltages in all three copies; R_S
       enters the current only.
     - tests/device/acm.test acm-charges-series (the charges at one bias are
       equal to the bit with R_S = 0 and 900 ohm), and the charge agreement
       rows of the devices bench with R_S on.

The steps of R_S
~~~~~~~~~~~~~~~~

The current solves g(I) = I - f(V_D - I R_S, V_S + I R_S) = 0, f the
channel's current, from I_0 = f(V_D, V_S). A slope by a difference costs a
second channel evaluation a step; a secant (the chord through the last two
iterates) costs none and negates exactly under a swap of drain and source,
so the current stays exactly odd. The first step needs a slope of its own.
With the fixed-point step (slope 1) and four steps in all, the largest
residual g(I)/I over a grid of 147 biases (V_G from 0.3 to 1.8 V, V_D from
0.01 to 1.8 V, V_S = 0, 0.4 and 0.8 V) was 1.8e-11 on the nfet_01v8
W = 0.42 um set of the model without terms with R_S set to 530 ohm, but
3.7e-4 on a four-term nfet_01v8 W = 1 um set of an earlier study run at
400 ohm, its bound, in the linear region, where the fixed point
overshoots when 2 G R_S exceeds 1. With the slope of a
linear channel, 1 + 2 R_S I_0 V_DS / (V_DS^2 + phi_t^2), which is even in
V_DS, the same grid gave 3.6e-7 with four steps and 5.2e-12 with five, and
1.8e-8 with five at twice the bound. Five steps were kept. On OSDI the
inverter of the budget report cost 64.6 us a transient point with R_S set
to zero and 82.1, 84.8 and 86.8 us with four, five and six steps (median
of three runs each, taken while seven fits ran on the other cores, so only
the ratios mean anything): the steps added about 31 % to a transient point there. The budget report
(doc/reports/budget.md, run of commit 4fac172 at 15:36 UTC, while CI ran
on two other cores) measured 28.7 us with the five steps against 17.6 us
with R_S set to zero and 18.0 us for the kit's BSIM4 devices: the steps
cost 1.63 times a transient point and the ACM device 1.59 times BSIM4
(an earlier run at 15:31 gave 25.2, 15.4 and 13.6 us, 1.64 and 1.85
times), against the 2.7 times with three steps of a difference slope that
the probe of the issue measured. From that ratio the budget report
estimates the ACM characterisation at about 10 minutes on two cores. Only the two fitted
sets of that inverter were timed, and only the current's cost differs
between the rows; nfet_01v8 keeps R_S there and pfet_01v8_hvt holds it off,
so the R_S row sets one device's resistance to zero.

R_S is bounded by 400 ohm um over W, where the steps settle far below the
devices bench's residual bound of 1e-6 on the fitted sets; a set far past
its bound fails that row (tests/device/acm.test acm-series-unsettled,
tests/device/devreport.test devreport-series-1).

Which flavour keeps which term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fit with a term starts from the fitted set without it: the staged and
minimax fit of today's model, then a joint and a minimax stage for each
term in the order clm, dibl_vds, depletion, series. ``make terms`` fits
each DEVICE without any term, and for each kept term T with the other kept
terms and then with T added last, each on the training points (held-out
and off-sweep figures) and again for the V_S split. Three passes were run.

1. Every flavour with all four terms (doc/reports/terms-pass1.md). Every
   term raised some DEVICE by more than a point: clm the off-sweep figure
   of nfet_01v8_lvt at L = 4 um (4.59 to 7.22 %), pfet_01v8 at
   L = 0.15 um (7.51 to 12.24 %) and both nfet_g5v0d10v5 DEVICEs; dibl_vds
   the held-out figure of pfet_01v8_hvt at W = 0.64 um (4.96 to 6.86 %)
   and the off-sweep figure of nfet_01v8 at W = 0.65 um (10.04 to
   11.09 %, 0.05 point past the rule); depletion the V_S split of two
   pfet_01v8_hvt DEVICEs and both nfet_g5v0d10v5; series the off-sweep
   figure of nfet_01v8_lvt at L = 0.15 um (15.67 to 16.97 %). Each
   flavour then held off the terms that raised one of its DEVICEs.
2. nfet_01v8 {clm, depletion, series}, nfet_01v8_lvt {dibl_vds,
   depletion}, nfet_g5v0d10v5 {dibl_vds, series}, pfet_01v8 {dibl_vds,
   depletion, series}, pfet_01v8_hvt {clm, series}
   (doc/reports/terms-pass2.md). Rejected again: depletion on nfet_01v8
   (V_S split at W = 0.65 um 11.46 to 12.56 %), series on pfet_01v8_hvt
   (off-sweep at W = 0.64 um 4.97 to 6.28 %), and both terms on
   nfet_g5v0d10v5 (held-out at L = 4 um 6.19 to 11.51 %, off-sweep at
   L = 0.5 um 23.58 to 32.07 %).
3. nfet_01v8 {clm, series}, nfet_01v8_lvt {dibl_vds, depletion},
   nfet_g5v0d10v5 without any term, pfet_01v8 {dibl_vds, depletion,
   series}, pfet_01v8_hvt {clm} (doc/reports/terms.md). Every kept term
   passes: no DEVICE rises by more than a point and the median held-out
   figure falls for each term. These are the sets of the fit
   (``::lacet::fit::kept``); the production fit follows the same chain as
   the study's last fit, so its figures are the study's.

The passes show how much a fit's path moves the figures: in the first
pass the same four-term set of nfet_01v8 at W = 0.65 um, reached by adding
each term last in turn, ended at 7.62 to 8.15 % held out and 10.69 to
12.21 % off the sweep. Several verdicts above sit within that spread of the
one-point rule, so a fit started elsewhere could decide them the other
way; the rule was applied as it stands, and the four-term set of pass 1,
which gave nfet_01v8 at L = 0.15 um 6.97 to 7.96 % held out against 9.59
to 9.87 % now, was given up for it. Against the probe of the issue:

* nfet_01v8 at L = 0.15 um with the four current terms, W = 0.42, 0.65,
  1 um: probe 7.52, 10.12, 10.03 %; here (pass 1, set without series)
  7.40, 10.01, 10.17 %. With R_S: probe 6.98, 8.12, 8.11 %; here 6.97,
  7.62, 7.96 %, V_S split 7.41, 8.13, 8.74 % (probe 8.8 to 9.0 %).
* Off the sweep, W = 0.42 um: probe 17.8 % with four terms, under 10 %
  with R_S; here 24.45 % and 12.53 %.
* pfet_01v8 at L = 0.15 um: probe 6.18 % with four terms; here 6.69 %
  without series and 5.54 % with it (pass 1).
* nfet_g5v0d10v5 at L = 4 um, V_S split with five terms: probe 7.3 to
  14.1 %; here 7.31 to 14.97 % (pass 1).
* The fitted R_S and the bounds: see the parameters of the device fit
  report, which name every parameter on a bound.

The tables of the three passes follow as ``make terms`` and ``lacet report
terms`` wrote them; each gives every DEVICE's held-out, V_S-split and
off-sweep worst error without and with each term tried, and the verdict of
each term.

Pass 1, every term on every flavour:

.. include:: reports/terms-pass1.md
   :literal:

Pass 2:

.. include:: reports/terms-pass2.md
   :literal:

Pass 3, the kept sets:

.. include:: reports/terms.md
   :literal:


The cell views
--------------

The Verilog, SDF and mapping views of build step 5 follow the LACET
architecture, sections "Views" and "Proof of the cell views"; the plan was
not changed, so no new review of it was run. Building them found these
cases, each with what now covers it.

* OpenSTA's violator list (``report_check_types -violators``) left out a
  load 0.7 fF past a 10 fF max_capacitance, although its full report marked
  it violated, and listed one 1 fF past it; a slew 1 ps past max_transition
  was listed. The limit test therefore steps by a thousandth of the
  library's unit (tests/views/liberty.test liberty-2.4). With the side
  inputs of nor3_1 floating, even 1 fF past the limit went unlisted, so the
  test ties them.
* At the largest load of inv_1 the output slew (1.91 ns) passes the
  library's default_max_transition of 1.5 ns, which OpenSTA applies to the
  output pin, so a load at max_capacitance is also a slew violation at the
  output; the shipped library has the same grid and the same default.
* Icarus ignores the polarity of ``+=>`` and ``-=>`` and silently drops an
  SDF ``COND``, so a non-unate input (mux2i_1 S, xnor2_1 A and B) gets one
  edge-sensitive path a input edge, each edge taking its rise and fall from
  the Liberty group that the output edge selects. OpenSTA maps the
  ``(posedge S)`` IOPATH onto the right arcs.
* OpenSTA's write_sdf gives a non-unate input two IOPATH lines with no
  edge, and Icarus keeps the last; the chain passes today because OpenSTA
  writes the negative group last and the chain ties xnor2_1 B to 0, which
  selects it. The stage-by-stage comparison with OpenSTA would catch a
  change, but the chain SDF is fragile there.
* Yosys's SAT has no model of ``$tribuf``, so equiv_induct cannot prove a
  three-state output; the mapping is proved by Icarus on all 32 input
  vectors of small.v with ``!==``, Z included, and the run must report
  exactly 2^N vectors.
* ABC cannot map small.v onto the kit library without buf_8 (and not
  without inv_1 or nand2_1), so the mapping check names inv_1, nand2_1,
  buf_8 and ebufn_2 as the cells it needs (tests/views/mapping.test).
* The reference point takes the third slew of each arc's cell_rise index,
  where the architecture says the cell's index; the two agree for every
  kit cell today (0.0531329 ns, and 0.0793701 ns for buf_8, which has a
  grid of its own).

The ACM substitution study
--------------------------

The capacitance set of each DEVICE is now fitted twice: to the 30 AC points
alone, and with the three charge swings of a switching gate beside them at
a weight of 2, the largest weight that left the worst AC error over the
device set at the AC-only fit's 94.9 % (weights of 1, 2, 2.5, 3, 4 and 8
gave worst swing errors of 73.2, 44.7, 38.4, 33.9, 27.8 and 16.9 % and
worst AC errors of 94.9, 94.9, 97.6, 102.7, 109.9 and 138.4 %). The fit kept
is chosen by the device figures, the worst charge-swing error over the
device set (44.7 % against 73.2 %), not by the cell study, and the device
fit report fails when the kept setting disagrees with that choice. No
capacitance set reaches the swings within 5 %; no charge-side term was
tried. The substitution study (doc/reports/acm.md) ran with the kept fit
only; its run under the AC-only fit is not built and stands on
signoff/pending. buf_8's ACM arc deck fails its delay measurement, and the
cause was not found.
