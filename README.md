# ZIRAD

ZIRAD is an adiabatic standard-cell library for SKY130, and the 4-bit adder datapath that will be built from it. The cells take their energy from two complementary sinusoidal power clocks, VPHI and VPHIB, at 1.8 V peak to peak, and give part of it back as the clocks fall. The logic cells are MQSERL gates after Performance Analysis of Modified QSERL Circuit (Section 2), with static P and N networks between a charging pfet gated by VPHIB and a discharging nfet gated by VPHI. The carry gate is a dual-rail differential cascode with cross-coupled pfet loads on VPHI, as in ECRL. The nominal workload runs the power clock at 200 MHz and the data at 50 MHz.

Every cell is 5.44 um high on its own double-height site, zi_dbl, with ground on both outer met1 rails, VPWR on the middle rail and each power clock on its own met1 track. Our rows sit on the sky130_fd_sc_hd rows, so kit cells and ours share one floorplan. Each layout is drawn by a Magic Tcl generator and checked against a schematic written by hand. Liberty comes from our own ngspice runs on the extracted netlist (char/, described in doc/characterisation.rst), because the kit's characterisation assumes a DC supply. In Liberty, VPHI is the enable of a latch for MQSERL cells and of a three-state driver for DC cells, and internal power is the energy drawn from VPHI, VPHIB and VPWR less the energy returned to them.

## Building and checking

| Command | What it does |
|---|---|
| `make` | Builds the library and the routed block (once there is one), then runs the sign-off |
| `make lib` | Extracts the cells with `signoff extract` and characterises them at the three CI corners into build/lib and build/verilog (part of the build) |
| `make check` | Runs the tests (`tclsh tests/all.tcl`) and the sign-off on a fresh build. CI runs this through `.ci/run`, one timed stage at a time |
| `make corners` | Runs the sign-off at all fifteen corners (signoff/zirad_corners.toml), outside CI |
| `make views` | Copies the rebuilt LEF, Liberty and Verilog over the committed ones after a change, which the rebuilt check then holds |
| `make max-capacitance` | Sweeps the load of the full-sine bench at the CI corners, the study that sets max_capacitance |
| `make plots` | Runs the energy bench at tt 27 C and draws the energy plot of the zi_mq_inv_1 datasheet with gnuplot |

Sign-off is `signoff`, the machine's sign-off command, which the project configures in signoff/zirad.toml. Its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and that file lists every figure not met yet and every cell, row and fault of the specification that is not built yet. CI prints the file at the end of every run, whether the run passed or not.

## Benches

Our own benches cover what the sign-off does not judge. Each one is a Tcl script in benches/ that builds its ngspice decks on the netlists of `signoff extract`, runs them on the run queue of char/ and prints its figures. The sign-off runs them at every corner as `[[bench]]` entries, and holds their figures to `[[spec]]` rows.

| Bench | What its rows hold |
|---|---|
| swing | held levels of zi_mq_inv_1 behind an MQSERL driver, 4 to 400 MHz, inside the stated swing |
| full_sine | every Liberty grid point reaches the stated swing under a continuous sine before P1 and N1 close |
| chain | the MQSERL depth that settles in one E, the library's depth rule |
| energy | energy per data cycle against data rate and load beside sky130_fd_sc_hd__inv_1, and the swing at each point |
| liberty_energy | the Liberty energy of the 1.48 ns row within 10 percent of a full-sine run (CI corners only) |

The chain bench sets the library's depth rule. A path of MQSERL cells that must settle in one E may hold at most 4 cells at a 200 MHz power clock and 2 at 400 MHz when each drives 5 fF, and 2 and 1 when each drives its max_capacitance (ss -40 C, datasheet of zi_mq_inv_1).

## Tools

| Tool | Used for |
|---|---|
| Magic | layout generators, GDS, LEF, extraction |
| netgen | LVS, run by `signoff` |
| ngspice | characterisation and benches |
| gnuplot | the energy plot of the datasheet, from `make plots` (Debian's gnuplot-nox, outside CI) |
| KLayout | the kit's DRC deck, run by `signoff` |
| OpenROAD | the routed block |
| Yosys | synthesis of the adder RTL |
| tclsh 8.6 with tcltest and tcllib | scripts and tests |
| SKY130 PDK under `$PDK_ROOT` | devices, models, rules, kit cells |
| ORFS under `$FLOW_HOME` | the sky130hd platform for the synthesised adder |
| `signoff` | sign-off, configured in signoff/zirad.toml |

`.ci/run` installs tclsh, tcltest and tcllib from Debian when they are missing. The other tools are not Debian packages on our machines, so CI stops with a message when one of them is not on the PATH.

## Substitutions

We know of no package named by the specification that is not served. The one departure is that the flow's `make lvs` is not used. Magic extraction and netgen LVS are run through `signoff` instead.

## Repository

| Path | Contents |
|---|---|
| cells/ | one folder for each cell: CDL schematic, layout generator, Verilog body |
| layout/ | Magic Tcl procedures for the template, devices and contacts |
| char/ | characteriser, Liberty and specify writers |
| benches/ | SPICE benches for the sign-off bench rows, and studies |
| block/ | OpenROAD scripts for the routed block and the power-clock straps |
| macro/ | datapath macro generator, CDL and Verilog |
| rtl/ | adder RTL |
| flow/ | ORFS configuration for the synthesised adder |
| lef/ | committed LEF, with the zi_dbl site |
| lib/ | committed Liberty |
| verilog/ | committed Verilog with specify blocks |
| signoff/ | sign-off configurations, locked limits, the pending list |
| tests/ | tcltest suites and their driver, tests/all.tcl |
| tests/cases/ | test inputs that we write ourselves |
| tests/fixtures/ | test inputs taken from elsewhere |
| tests/faults/ | patches that plant the specification's faults on a copy |
| doc/ | datasheets, design review, CI budget, comparison report |

Build output goes to build/ and is never committed, nor are GDS, extraction files, waveforms or routed results.

## Cells of the first release

| Cell | Function | State |
|---|---|---|
| zi_mq_inv_1 | Y = !A, MQSERL | drawn, characterised at the CI corners, benches and datasheet |
| zi_tap_1 | well and substrate tap for the zi_dbl site | drawn |
| zi_mq_nand2_1 | Y = !(A & B), MQSERL | not yet |
| zi_mq_xor2_1 | Y = A ^ B, MQSERL | not yet |
| zi_dc_maj3_1 | X = maj(A, B, C) and X_N, dual-rail cascode | not yet |
| zi_rs_buf_1 | X = A, static restoring buffer on VPWR | not yet |
