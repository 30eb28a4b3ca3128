# LACET

LACET characterises sky130_fd_sc_hd cells with ngspice 45 and writes Liberty that OpenSTA and Yosys read. It is written in Tcl 8.6. Its goal is the short-channel ACM MOSFET model fitted to every sky130_fd_pr flavour, proven by timing real cells with the fitted devices in place of the kit transistors. The requirements are in the LACET specification, and the plan is the LACET architecture.

This release holds the first four build steps: the deck runner with its cache and the kit-model views of sky130_fd_sc_hd__inv_1, nand2_1, a21oi_2, nor3_1, mux2i_1, xnor2_1, ebufn_2 and buf_8 at tt, 1.8 V and 25 C, with the three-state arcs of ebufn_2, the device sweeps with the ACM model fitted to every device of the device set, its capacitances fitted to the kit's, the ACM device in Verilog-A with its current and charge agreement figures, and one datasheet per flavour. Everything that is not built yet, and every device whose fit misses its limit, is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the flow on the built-in cell and device sets, writes build/lib/kit/tt.lib, the sweeps and kit capacitances in build/sweeps/, the fitted parameter and capacitance sets in build/fits/, the datasheets in build/datasheets/ and build/osdi/acm.osdi |
| `make check` | runs the unit tests, `signoff run signoff/lacet_kit.toml` and `signoff run signoff/lacet_devices.toml` |

Both commands first install any missing Debian package that the flow uses (tcllib, tcl-dev, libeigen3-dev, g++, libxml2-utils, librsvg2-bin). Other targets are `make views`, which copies the built library into views/kit_tt.lib and the nfet_01v8 datasheet into views/datasheets/, and `make reports`, which runs the V_S-split fits and the kit signoff (for the median against the shipped tables) and regenerates doc/reports/.

`make check` is the test command. Its unit-test runner runs every .test file under tests/, prints how many files it ran and then `N passed, N failed` as its last line, and a test that is known to fail is listed in tests/misses.txt with its reason. `tclsh tests/all.tcl NAME` runs the test files called NAME.test wherever they are in the tree.

## Tools

The flow needs these tools on the PATH: tclsh 8.6 with tcllib, ngspice 45, OpenVAF (`openvaf`), OpenSTA (`sta`), Yosys, xmllint, rsvg-convert and `signoff`. The kit must be in `$PDK_ROOT/sky130A`.

`signoff` is the project's sign-off. It reads signoff/lacet_kit.toml, simulates the Liberty again with ngspice, compares the tables with the kit's own, and plants the faults that the configuration lists. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

## Flow

Each cell netlist is read from the kit's sky130_fd_sc_hd.spice and copied to build/netlists/. A switch-level evaluation of the copy gives the function, the timing senses and the side states that sensitise each arc. The units, thresholds, slew derate, operating conditions and index grids come from the header of the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. No table value of that file is read. Cell areas come from the kit's LEF.

One deck covers one arc, one output edge and one side state, and runs every grid point in one `.control` loop. Decks are filled from the templates in decks/ and begin with the SHA-256 of every file that they load and the ngspice version line. A deck holds the parameter and include lines of the tt section of the kit's combined library itself, because ngspice takes about 10 s to read the section through `.lib` and 0.4 s to read the same lines directly.

A cell's timing senses come from the switch-level table. An input that moves the output both ways, depending on the side inputs (the select input of mux2i_1 and both inputs of xnor2_1), gets one non_unate timing group, whose tables hold the slowest of every side state that sensitises it, whichever input edge that state needs. The shipped library writes such an input as one positive_unate and one negative_unate group on the same grid, and that grid is used.

The three-state output of ebufn_2 is characterised in three parts. Its capacitance is the charge over the swing of a ramp on Z with the driver off (TE_B high, both levels of A, both edges), and the Liberty gives it on the Z pin. Because OpenSTA adds that capacitance to the net, every ebufn_2 deck loads Z with the index value less it. The three_state_enable arcs (TE_B falling) start Z at the opposite rail by an initial condition and are measured like any other arc. The released output of a three_state_disable arc floats and never crosses 50 %, so Z is held at mid-rail by a source and the delay runs from the TE_B crossing to the point where the driver current into that source has fallen to 20 % of its value before the edge. At 10 % the pull-up current crosses the slow tail of an internal node's discharge and the delay steps by 4.5 ps between two neighbouring slews, which no table can hold. The disable arcs carry scalar zero transitions, as in the shipped library.

After the shipped grid is filled, the centre and the edge midpoints of every grid cell are simulated and compared with OpenSTA's bilinear interpolation. An interval whose midpoints miss half the bound (2.5 % or 1 ps) is bisected in its own axis, at most three times. The centres of the final grid are the unseen points that the accuracy figures judge.

## Runner and cache

The runner runs `ngspice -b` on a pool of `LACET_JOBS` workers (the default is the number of cores), each with one thread. Each process runs its workers in folders of its own, build/run/PID/wN/, so two builds in one checkout never share one, and the folders are removed when all runs have succeeded. A failed run keeps its folder, and the message names its log. ngspice runs each deck under the title `* lacet deck HASH`, so the log names the deck that it ran.

A run fails, and nothing of it is cached, when ngspice exits with an error or is killed (the message names the signal), when its log has an error line, a failed measurement, a missing vector or a singular matrix, when the log does not name the deck's hash, or when a result line is unparsable, printed twice, missing or not a finite decimal number (Inf, NaN, 1e999 and 0x10 all fail). The first failure ends the runs still going and stops the flow. A file that cannot be written, on a full disk for example, fails with its path and leaves no temporary file or folder.

A good run is stored in build/cache/HASH/ with its deck, log, results and run time, and a sha256 file with the checksum of each. The hash and the stored deck write the build folder and the project root as the tokens {build} and {root}, so a copy of the project in another folder (a signoff fault run) finds the entries of the original. Every project file that a deck loads is hashed in its header, so a changed netlist copy still changes the hash; the kit's own files outside the project are hashed at the top level only. Each read of an entry parses its stored log again with the current parser and fails when the stored results differ. Every read of an entry checks the four checksums, that the deck hashes to the entry name and that the log names it. An entry that fails any check stops the flow with its name and is never run again over, so you remove it by hand. Entries written before these checks have no sha256 file and fail the same way, so remove build/cache/ once after an update. Two processes that run the same deck store the same entry, and the first one kept wins.

The cache does not check the ngspice binary itself beyond its version line, and it does not see a change to a file that a deck loads without naming it in its header.

## Devices

A DEVICE is one flavour at one length, width and temperature, named like `nfet_01v8_l0p15_w0p65_t25`. The datasheet group holds the five flavours at their minimum length and at 4 um with W = 1 um and 27 C, and the cell group holds every width and length that the eight cells use, at 25 C. Each DEVICE gets one deck that loads the kit library once and runs 1810 operating points in four sweeps (transfer curves in the linear region and in saturation at five source voltages, and output curves forward and reverse at five gate voltages). A p-channel device is swept with every node voltage negated, and its sweep file is written in the n-channel convention.

The evaluator in lib/lacet/device/acm.tcl follows "Advanced Compact Model for Short-Channel MOS Transistors": equation 1 solved for the source and drain charges, DIBL through sigma (equation 2), velocity saturation in equation 4a with a smooth function in place of |Q'_F - Q'_R|, and the saturation charge of equation 6 applied to each end by a smooth maximum, so the current is exactly odd in V_DS. Equation 1 carries a subthreshold ideality m (1 in the paper), and the mobility falls with the mean channel charge. The fit is staged and then joint, by Levenberg-Marquardt with the step solved by the lmsolve extension (src/lmsolve/, built by `make` against Eigen), and it ends in a minimax stage, because the gated figure is the worst held-out point. That stage raises the relative errors above threshold to a power norm that grows each pass (4, 8 and so on to 256), with the points below threshold in a weighted least-squares term beside it, and it keeps the pass with the least worst error. Every third point of each curve is held out of the fit and only judges it. Below threshold a point counts only when its drain and source currents agree within 1 %, and its log error is weighted by |I|/I_threshold, at least 0.1.

The fit runs on a C++ copy of the evaluator's current in the lmsolve extension, which also holds the residual formula, the cost and the Jacobian differences, because the Tcl evaluator made one fit take minutes. At the start and after every stage the copy's current at every kept sweep point must equal the Tcl evaluator's to the bit, or the fit fails, and the parameter file gives the count compared. Every figure is taken on the Tcl evaluator.

The V_S-split figure fits each DEVICE again without the transfer curves at V_S = 0.2 and 0.6 V (scaled for 5 V) and judges it on every point above threshold of those curves. It shows how the model bends between the V_S steps, which the every-third-point hold-out cannot see, and it is reported, not gated. `tclsh bin/lacet split DEVICE` writes build/fits/DEVICE.split, and only `make reports` runs it, to keep CI inside its time budget.

The evaluator also gives the four terminal charges: the inversion charge and its drain share of equations 9, 10 and 13, the bulk and gate charges of equations 11 and 12, a constant overlap capacitance on each side, and a drain-bulk and a source-bulk junction for the gate-edge sidewall that the kit devices keep without AD, AS, PD and PS. The charges take the whole channel length, and the fitted length term of the current stays out of them, because it stands for the output conductance: L/L_eq reaches 3.8 on nfet_01v8_l0p15_w0p42_t25 at V_DS = 1.8 V. Their saturation bound and velocity term therefore use zeta with the mobility factor only.

`tclsh bin/lacet build capacitances` runs one deck per DEVICE on the kit device at 30 bias points a switching gate passes (decks/capacitance.sp) and takes C_gg, C_gd, C_gs, C_db and C_sb from AC runs at 1 MHz, one terminal driven at a time, into build/sweeps/DEVICE.cap. The AC runs give the whole capacitance, where the BSIM4 operating point reports the intrinsic part, the constant part of the overlap and the junction apart. `tclsh bin/lacet capacitance DEVICE` then fits C'ox, the overlap per side and the junction (zero-bias capacitance, PB and MJ) to them with the current parameters held, by least squares and then by passes of a power norm that lower the worst point, and writes build/fits/DEVICE.caps with the worst error of each capacitance. The design target is 5 %, and the device fit report gives every DEVICE's figures and v_lim.

veriloga/acm.va holds the same drain current and charges in Verilog-A, one module for both channel types, with the thermal voltage taken from the model card and no internal nodes. `make` compiles it with OpenVAF into build/osdi/acm.osdi. An ACM device is an `N` instance whose model card holds the fitted set, W and L in metres and the capacitance set, and the N line carries no geometry, because the kit's `.option scale=1e-6` does not reach OSDI parameters. The devices bench runs every fitted set on that OSDI device at all 1810 sweep biases of its DEVICE in one deck (decks/agreement.sp, loaded with `pre_osdi`), and prints the largest relative difference from the Tcl evaluator over the biases with at least 1 pA, which must stay below 1e-6. A second deck per DEVICE (decks/charge.sp) reads the device's own C_gg, C_gd, C_gs, C_dd, C_dg, C_db, C_ss, C_sg and C_sb at six bias points, one of them with the drain junction forward-biased past -PB/2, and the bench prints their largest difference from the evaluator's dQ/dV (Richardson-extrapolated central differences) over the largest of the nine at each bias, which must stay below 1e-4. A p-channel DEVICE runs with type=-1 and negated biases. A unit test checks the OSDI device's AC capacitances at one point against both.

The symmetry figures are taken on the Gummel circuit (V_D and V_S at 0.3 VDD plus and minus V_X/2). Oddness is read at V_G = VDD and VDD/2. The continuity ratio is read at the gate voltages that put the midpoint at q = 10 and 30, with the step h set from delta and held below an eighth of phi_t and of the saturation voltage, because in weak inversion the ratio says nothing of the smoothing. The treetop peaks are searched from V_G = V_S to V_S + VDD, and a peak on the edge of its search fails.

`tclsh bin/lacet bench devices` prints every device figure and then the worst of each symmetry, treetop and Verilog-A agreement figure over the whole device set, and it fails without printing when any DEVICE lacks a figure, and doc/reports/device-fit.md lists the parameters, the held-out errors, the V_S-split figures, the capacitances and the fit stages of every DEVICE. signoff/lacet_devices.toml is generated with that report by `tclsh bin/lacet report devices`.

## Datasheets

`make` writes one datasheet per flavour of the datasheet group into build/datasheets/FLAVOUR.svg, and `tclsh bin/lacet datasheet FLAVOUR` writes one. The SVG is drawn by the project's own Tcl (lib/lacet/views/svg.tcl) and opens in any web browser; `rsvg-convert build/datasheets/nfet_01v8.svg -o nfet_01v8.png` gives a PNG. Each sheet is checked after it is written: it must parse with xmllint and render with rsvg-convert to a PNG of its own size.

The title block names the flavour and the sweep decks of the fits, and says for each length whether the fit passes, with the held-out worst error and its limit. Below it, each length (the minimum and 4 um, W = 1 um, 27 C) has eight panels:

| Row | Panels |
|---|---|
| first | fitted parameters and figures (n, V_P0 at V_G = VDD, I_S, sigma, zeta, v_lim, the Delta-L coefficient and L/L_eq, every other fitted parameter, the capacitance set, the held-out figures with their limit, the worst capacitance error and the symmetry and treetop figures); histogram of the held-out relative error above threshold; histogram of the held-out log10 error below threshold |
| second | g_m/I_D against i_d = I_D/I_S at V_S = 0 in saturation, kit points from each pair of neighbouring kept sweep points and the fit at the same V_G; the treetop, g_m/I_D of the fit against V_G at each V_S step with the peaks of the devices bench; dI_D/dV_X and d2I_D/dV_X2 on the Gummel circuit at V_G = VDD and VDD/2, each curve over its largest magnitude |

Every number on a sheet comes from the sweep, fit and capacitance files of the build and from the evaluator. The symmetry derivatives are central differences with a 1 mV step; in strong inversion the smoothing of |Q'_F - Q'_R| is far narrower than that, so at V_G = VDD the second derivative changes sign across V_X = 0 within one step, and only the continuity figure, with its step set from delta, resolves it. views/datasheets/nfet_01v8.svg is the committed sample, and signoff's rebuilt check holds it to the built one.

## Figures

| Figure | Limit | Where |
|---|---|---|
| kit Liberty against fresh ngspice runs | 5 % or 2 ps | signoff arcs |
| median error against the shipped tt tables | 25 % | signoff reference |
| worst unseen point per arc class, over the bound of 5 % or 2 ps | 1 | locked spec rows in signoff/lacet_kit.limits.toml |
| the chain through every cell of the library, OpenSTA against ngspice | 10 % | locked spec row path_error_pct |
| worst unseen point of the enable and disable classes | 1 | unseen_enable_* and unseen_disable_* spec rows in signoff/lacet_kit.toml |
| ebufn_2 into inv_1 at the lightest load, OpenSTA against ngspice (the load convention) | 10 % | load_convention_error_pct spec row |
| each disable table at one point against a second simulation held at 0.3 VDD | 25 % | disable_second_pct spec row |
| held-out worst current error above threshold | 5 % at 4 um, 10 % at minimum length | held_out spec rows in signoff/lacet_devices.toml |
| symmetry: oddness, continuity ratio | 1e-9, 3 to 5 | oddness and continuity spec rows, per DEVICE and as set_ rows over the device set |
| treetop: peak g_m/I_D at V_S = 0 to 1 V | rises at every step, below 1/phi_t | treetop spec rows, per DEVICE and as set_ rows |
| Verilog-A agreement, current: OSDI device against the Tcl evaluator | 1e-6 | va_current spec rows, per DEVICE and as a set_ row |
| Verilog-A agreement, charge: the OSDI device's capacitances against the evaluator's dQ/dV | 1e-4 | va_charge spec rows, per DEVICE and as a set_ row |
| capacitances against the kit's at 30 bias points | reported, design target 5 % | doc/reports/device-fit.md |
| V_S split: worst error on the curves at V_S = 0.2 and 0.6 V of a fit without them | reported, design target the held-out limit | doc/reports/device-fit.md |

The measured figures are in doc/reports/kit.md, and the unit costs of the runs are in doc/reports/budget.md. Both are generated by `lacet report`, which names the run that made them.

## Layout

| Path | Content |
|---|---|
| bin/lacet | command-line entry |
| lib/lacet/ | the Tcl package: the common helpers, kit paths, runner and reports, and one sub-package per subsystem |
| lib/lacet/device/ | the device set, sweeps, evaluator, fit, capacitances, Verilog-A agreement and device figures |
| lib/lacet/cell/ | cell netlists, logic, characterisation, tables, timed paths and the kit bench |
| lib/lacet/views/ | the Liberty reader and writer, the SVG plots and the datasheets |
| src/lmsolve/ | the C++ extension: the Levenberg-Marquardt step solved with Eigen, and the fit's copy of the ACM current with its residuals and cost |
| decks/ | SPICE deck templates |
| veriloga/ | the ACM device in Verilog-A |
| signoff/ | signoff configurations, their locked limits, and the pending list |
| tests/ | tcltest files in folders that mirror lib/lacet/, their cases, and the planted faults in tests/faults/ |
| doc/ | design review table and generated reports |
| shared/reference/ | the reference paper and its index, copied unchanged |
| views/ | the committed Liberty and datasheet samples, held to the built ones by signoff's rebuilt check |
