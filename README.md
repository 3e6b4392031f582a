# ZIRAD

ZIRAD is an adiabatic standard-cell library for SKY130, and the 4-bit adder datapath that will be built from it. The cells take their energy from two complementary sinusoidal power clocks, VPHI and VPHIB, at 1.8 V peak to peak, and give part of it back as the clocks fall. The logic cells are MQSERL gates after Performance Analysis of Modified QSERL Circuit (Section 2), with static P and N networks between a charging pfet gated by VPHIB and a discharging nfet gated by VPHI. The carry gate is a dual-rail differential cascode with cross-coupled pfet loads on VPHI, as in ECRL. The nominal workload runs the power clock at 200 MHz and the data at 50 MHz.

Every cell is 5.44 um high on its own double-height site, zi_dbl, with ground on both outer met1 rails, VPWR on the middle rail and each power clock on its own met1 track. Our rows sit on the sky130_fd_sc_hd rows, so kit cells and ours share one floorplan. Each layout is drawn by a Magic Tcl generator and checked against a schematic written as CDL, which is never derived from the layout. Liberty comes from our own ngspice runs on the extracted netlist (char/, described in doc/characterisation.rst), because the kit's characterisation assumes a DC supply. In Liberty, VPHI is the enable of a latch for MQSERL cells and of a three-state driver for DC cells, and internal power is the energy drawn from VPHI, VPHIB and VPWR less the energy returned to them.

## Building and checking

| Command | What it does |
|---|---|
| `make` | Builds the library and the routed block (once there is one), then runs the sign-off |
| `make lib` | Extracts the cells with `signoff extract` and characterises them at the three CI corners into build/lib and build/verilog (part of the build) |
| `make check` | Runs the tests (`tclsh tests/all.tcl`) and the sign-off on a fresh build. CI runs this through `.ci/run`, one timed stage at a time |
| `make corners` | Runs the sign-off at all fifteen corners (signoff/zirad_corners.toml), outside CI |
| `make char-walk` | Characterises every timing point at the CI corners and writes the slowest-state tables cells/CELL/CELL.slowest that `make lib` follows (doc/characterisation.rst), outside CI. Run it after a change to a cell, its levels or the decks |
| `make char-compare` | Characterises with `char/` of `COMPARE_REF` (default e01bf2c) on the current netlists and holds its Liberty to that of `make lib` (doc/characterisation.rst), outside CI |
| `make views` | Copies the rebuilt LEF, Liberty and Verilog over the committed ones after a change, which the rebuilt check then holds |
| `make max-capacitance` | Sweeps the load of the full-sine bench at the CI corners for every characterised cell, or for one with `CELL=NAME`, the study that sets max_capacitance |
| `make sizing` | Runs the sizing study of the MQSERL cells on their schematics over all fifteen corners (doc/sizing_study.rst), outside CI |
| `make mismatch` | Runs the mismatch bench at the corner and rate that set each level of the stated swing, for every characterised cell or one with `CELL=NAME`, outside CI |
| `make plots` | Runs the energy bench at tt 27 C and draws the energy plot of the zi_mq_inv_1 datasheet with gnuplot |

Sign-off is `signoff`, the machine's sign-off command, which the project configures in signoff/zirad.toml. Its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and that file lists every figure not met yet and every cell, row and fault of the specification that is not built yet. CI prints the file at the end of every run, whether the run passed or not.

## Benches

Our own benches cover what the sign-off does not judge. Each one is a Tcl script in benches/ that builds its ngspice decks on the netlists of `signoff extract`, runs them on the run queue of char/ and prints its figures. The sign-off runs them at every corner as `[[bench]]` entries, and holds their figures to `[[spec]]` rows.

Swing, full_sine, energy, vectors, liberty_energy and liberty_timing take the cell under test with `-cell NAME`. They read its inputs, function and max_capacitance from cells/NAME/NAME.char and its levels from signoff/library.toml, so a cell needs its `[[cell]]` entry before its benches can run. Under the sign-off the cell's netlist holds that cell alone, and the zi_mq_inv_1 drivers are read from build/extracted, which `make extract` writes. The rows of zi_mq_nand2_1 and zi_mq_xor2_1 carry the suffixes `_nand2` and `_xor2`, and the unsuffixed rows are those of zi_mq_inv_1.

| Bench | What its rows hold |
|---|---|
| swing | held levels behind zi_mq_inv_1 drivers, 4 to 400 MHz, with 1 fF, 5 fF, max_capacitance, 20 fF or one zi_mq_inv_1 (itself loaded with 5 fF) on Y, inside the stated swing. The inputs walk through every change of input vector, those that leave Y unchanged included, so that each held value meets the data edges of every next vector |
| full_sine | every Liberty grid point reaches the stated swing under a continuous sine before P1 and N1 close, from the slowest input state of each output edge |
| chain | the MQSERL depth that settles in one E, the library's depth rule. With `-lead zi_mq_nand2_1` (rows `_nand2`) the path starts with the NAND, driven on A or B with the other input high, and goes on in zi_mq_inv_1 stages |
| energy | energy per data cycle against data rate and load beside the kit's cell of the same function, and the swing at each point. The two-input cells run the paper's strings, and their ratio at 200/50 MHz and 20 fF is held to the one of Table 1 |
| vectors | the paper's strings behind zi_mq_inv_1 drivers at 200/50 and 400/100 MHz and max_capacitance, each bit against the function of the .char file |
| liberty_energy | the Liberty energy of the 1.48 ns row within 10 percent of a full-sine run of every transition pair that the characteriser takes, each entry against the worst of its pairs (CI corners only) |
| liberty_timing | the Liberty setup of every input at 1.48 ns on both axes against fresh searches with 1 fF and with max_capacitance on Y, and the VPHI-to-Y transitions at 1.48 and 14.8 ns, 1 fF and max_capacitance, against a run whose cell closes 2.5 ns earlier, each within 5 percent or 2 ps (CI corners only) |

The strings come from Performance Analysis of Modified QSERL Circuit, Sections 3.3 and 3.4: A = 100100... and B = 110110... for the NAND, A = 110110... and B = 100100... for the XOR. The inverter takes A = 100100... in the vectors bench. Each bit lasts two power-clock periods, as each value of the inverter's energy bench does, so a data cycle is two bits. Energy per data cycle is the energy of the DUT's own VPHI, VPHIB and VPWR sources, drawn less returned, over whole data cycles (three for the strings, after one repeat of warm-up) and divided by their number. A bit of the vectors bench is wrong when its held level is nearer the other value's stated level than its own, and its margin is how far it lies beyond its own.

The slowest input states of the full-sine bench are a table in benches/full_sine.tcl. The NAND falls from A1B0 to A1B1 through the series stack and rises back through one pfet, and the XOR falls from A0B1 to A0B0 and rises from A1B1 to A1B0. With `-walk` the bench runs every change of vector that moves Y instead, and after any change of sizes it must give the same margins as the table. On the schematics the two agree within 2 mV at tt 27 C and ss -40 C, and on the extracted XOR at its present sizes within 0.2 mV.

The stated swing of every MQSERL pin is 0.65 / 1.11 V. It was set as the swing bench's envelope over all fifteen corners with 5 fF up to max_capacitance, rounded outward, when the bench walked only the changes of vector that move Y. The cells as now drawn also hold it with 1 fF or one zi_mq_inv_1 on Y and over every change of input vector, because the inverter and the NAND carry a MOS load capacitor on Y and every cell has stronger clock devices (datasheets, Devices). The mismatch bench (`make mismatch`, outside CI) runs 30 seeded samples of the kit's mismatch models at 4 MHz and 5 fF at the corners that set each level. Every sample holds the stated swing there, but the bench has not been run at lighter loads (doc/sizing_study.rst). The sizing study (`make sizing`) sizes each cell against the stated swing at all fifteen corners, with the logic check's settling time, the present max_capacitance and, for the inverter, the depth rule. It offers no load capacitor or second clock finger, so the drawn cells now differ from its choices.

A bench runs by hand as, for example, `tclsh benches/swing.tcl -cell zi_mq_nand2_1 -corner ss_n40C_1v80`, with its runs under build/benches/swing/zi_mq_nand2_1/ss_n40C_1v80. `-workers N` sets the number of ngspice runs at once, which is otherwise one for each core.

The chain bench sets the library's depth rule. A path of MQSERL cells that must settle in one E may hold at most 4 cells at a 200 MHz power clock and 2 at 400 MHz when each stage's output net holds 5 fF in all, the next cell's input included, and 2 and 1 when it holds max_capacitance in all (ss -40 C, datasheet of zi_mq_inv_1). The bench measured these counts on a chain fed by a rail-to-rail edge at a VPHI trough, with 5 fF, or max_capacitance, beside each next stage's input. The row chain_nand2_400 holds a path led by zi_mq_nand2_1 to the same count of 2 at 400 MHz, on the same loads and edges. zi_mq_xor2_1 counts as two cells, because it makes the complements of its inputs in a first stage of its own.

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
| block/ | OpenROAD scripts for the routed block and the power-clock straps (not yet in the repository) |
| macro/ | datapath macro generator, CDL and Verilog (next release) |
| rtl/ | adder RTL (next release) |
| flow/ | ORFS configuration for the synthesised adder (next release) |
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
| zi_mq_nand2_1 | Y = !(A & B), MQSERL | drawn, characterised at the CI corners, benches and datasheet |
| zi_mq_xor2_1 | Y = A ^ B, MQSERL, complements made inside, two stages deep | drawn, characterised at the CI corners, benches and datasheet |
| zi_dc_maj3_1 | X = maj(A, B, C) and X_N, dual-rail cascode | not yet |
| zi_rs_buf_1 | X = A, static restoring buffer on VPWR | not yet |
