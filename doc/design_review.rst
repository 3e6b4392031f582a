Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding was shown with a failing case, taken from schematic ngspice runs at the starting sizes (nfet 0.42/0.15, pfet 0.84/0.15, hvt for P1 and the DC pair) or from the PDK's rules, and the plan was changed as stated below. The table keeps the result, with the test or run that covers each finding. Where that test belongs to a later part, the table says which part adds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - zi_dc_maj3_1 was modelled as X = VPHI & maj. With maj = 1, X tracks VPHI down only until its hvt load pfet turns off, and then floats at 0.90 V (tt, 27 C), 1.09 V (ss, -40 C) or 0.64 V (ff, 125 C). The model expects 0, so signoff logic fails, and the falling arc never reaches 10 percent.
     - blocker
     - DC outputs are three-state, driven while VPHI is high and z otherwise. VPHI has three_state_enable and three_state_disable arcs, the input arcs hold while VPHI is high, and the output capacitance is measured with the driver off.
     - signoff logic and arcs on zi_dc_maj3_1 at every CI corner, added with that cell
   * - DR-2
     - The stated swing of 1.5 / 0.4 V came from a single 200 MHz run. With a 4 MHz power clock the held levels close in to 1.33 / 0.52 V (tt, 27 C) and 1.18 / 0.59 V (ff, 125 C), so the plan's own 1 MHz data bench would fail.
     - major
     - The datasheet swing is the envelope over the corners and 4 to 400 MHz, and every input is characterised at it. R2-1 widens the envelope to every make-corners point.
     - swing bench (rows swing_high and swing_low) at every corner, 4 to 400 MHz, behind an MQSERL driver, and the signoff levels 0.65 / 1.13 V taken from it
   * - DR-3
     - At ff and 125 C the first stage of zi_rs_buf_1 draws 5.1 uA with its input at 1.18 V and 2.7 uA at 0.59 V. That is about 4.6 pJ for each buffer and operation at 1 MHz data, where the plan assumed that the hvt pull-up prevents crowbar current.
     - major
     - Static current at the envelope levels is a specification row, the buffer is sized to it, and its energy counts in the energy per operation.
     - restore bench at ff, 125 C, 4 MHz, added with zi_rs_buf_1
   * - DR-4
     - At 200 MHz an MQSERL chain settles 3 stages in one E at tt, 27 C and only 2 at ss, -40 C, and the later stages are left between 0.78 and 1.25 V. STA sees the A to Y arc as if VPHI were a DC supply and would pass chains of tens of stages.
     - major
     - The maximum MQSERL depth in one E is a stated library figure, set by a chain bench, and every block keeps within it.
     - chain bench (rows chain_200, chain_400, chain_200_max and chain_400_max) at every corner. At ss, -40 C it settles 4 stages at 200 MHz and 2 at 400 MHz with 5 fF on each, and 2 and 1 at max_capacitance, which is the stated depth rule
   * - DR-5
     - At ss and -40 C the starting inverter reaches only 0.41 V at the VPHI peak with 100 fF at 200 MHz, and 1.15 to 1.25 V with 20 fF at 400 MHz. Under the sign-off half-cosine edge, with VPHI then held high, the same case gives a finite 1.84 ns arc, so no check would catch the miss.
     - major
     - A full-sine bench runs every table point. max_capacitance is the largest load that passes at the worst CI corner, and the load index stops there. The full 10 to 100 fF and 1 to 100 MHz sweeps stay as benches with their misses listed, and larger loads go to higher drives.
     - full-sine bench (rows full_sine_high and full_sine_low) at every corner, which sets max_capacitance of zi_mq_inv_1 to 13 fF, and the energy bench, whose misses at 70 and 100 fF stay in signoff/pending
   * - DR-6
     - On the same sine as its MQSERL drivers, zi_dc_maj3_1 starts from the stranded level of its rails before the drivers open at about 1.2 V, so it first resolves on the old inputs. Each carry change then costs 33 to 91 fJ from VPHI and flips only at the peak.
     - major
     - Composition rule 2 requires DC inputs to stay steady through E. The cost of a change is measured with MQSERL drivers on the same sine and carried into the comparison.
     - dc same sine bench, added with zi_dc_maj3_1
   * - DR-7
     - With A = 0001, B = 1111, SUB = 0 and CI = 0, the operand stage (B ^ SUB and the complement rails) takes the first E and the carry then moves one slice in each E. The carry out arrives in the fifth E of a four-period operation.
     - major, next release
     - Rule 5 counts the operand stage. How the macro holds the carry, and on which phase, is decided with the next release against this vector at 200 and 400 MHz (see R2-2).
     - carry bench on the macro, next release
   * - DR-8
     - A tests/all.tcl that ends in runAllTests exits 0 under Tcl 8.6.16 when a test fails or a test file cannot load, so CI would pass with failing tests.
     - major
     - The driver counts failed tests, files that cannot load and files that end without reporting their counts. It prints the totals as its last line and exits non-zero on any failure. The return value of runAllTests alone is not used, because it misses a file that ends without reporting.
     - tests/all_driver.test, in CI
   * - DR-9
     - Characterisation at 7 slews by 6 loads, with 20 constraint tables found by bisection, is about 24,700 runs over three corners. That takes 33 minutes on 2 cores and brings CI to 68 minutes.
     - blocker for CI
     - Delay tables of 5 by 5, constraint tables of 3 by 3 with each search seeded from its neighbour, and both edges in one run. CI time is budgeted as runs times the measured seconds for each run.
     - CI stage times printed by .ci/run, and runs and seconds for each corner printed by char/characterise.tcl, entered in CI time budget (section Measured)
   * - DR-10
     - The nfet bands ended 0.105 um from the n-well, where diff/tap.9 requires 0.34 um, and 0.17 um power-clock tracks cannot take an mcon or a via1.
     - major
     - Nfet diffusion stays within y 0.3 to 0.965 um and 4.475 to 5.14 um. Tracks are at least 0.23 um wide and widened where a via lands.
     - signoff drc and abutment on every cell
   * - DR-11
     - The hand estimate (pi^2/8)(RC/T)CV^2 gives 5.8 to 11 fJ for zi_mq_inv_1 at 20 fF and 200 MHz, against 46.5 fJ simulated, because the loss comes from the step from the held level when P1 or N1 opens. A check against the estimate would let a factor of 2 through.
     - minor
     - The RC formula only checks the energy integrator, on a plain RC bench. The Liberty energy of each cell is compared at one point with a second, full-sine simulation. The plan no longer says that the clocks return most of the energy (35 percent is returned at 20 fF and 200 MHz).
     - tests/char_energy.test holds the integrator to the RC formula (7.99 fJ simulated, 7.99 fJ from the formula). The Liberty energy bench (rows liberty_energy_least and liberty_energy_greatest) holds every entry of the 1.48 ns row of zi_mq_inv_1 within 10 percent of a full-sine run, and they agree within 0.4 percent at the CI corners

The review found these parts of the plan sound: the VPHI slew index (10 to 90 percent of a sine is 0.295 of its period), the 5.44 um height and the rail positions, the mirrored power-clock tracks on the met1 grid, the n-well extent and pfet enclosure, the leakage droop over a 125 ns hold (under 10 mV at ff and 125 C), R0-only stacking of the slices, and the gates named for the three planted faults.

Second review
-------------

A second reading of the changed plan and the specification raised three more cases, found on paper with no simulation. We ran the shortest simulation that could show R2-1, and it holds (Held-level swing of zi_mq_inv_1). The other two concern parts that are not built yet, so their rules are written into those parts' rows of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - The datasheet swing was to be the envelope over the CI corners only, but the stated swing must hold at every make-corners point. Our schematic run of zi_mq_inv_1 at a 4 MHz power clock and 5 fF holds 1.164 / 0.611 V over the fifteen corners (fs 125 C and sf 125 C set the bounds) against 1.218 / 0.557 V over the CI corners, so every cell would miss its stated swing at four corners. The restore bench of zi_rs_buf_1 would also drive levels that never arrive, and would under-report the static current.
     - major
     - The stated swing, the signoff levels and the restore bench inputs come from the envelope over all fifteen make-corners points and 4 to 400 MHz, committed as figures that CI uses.
     - benches/swing_study.tcl (Held-level swing of zi_mq_inv_1) shows the case. The swing bench on the extracted cell behind an MQSERL driver gives a fifteen-corner envelope of 1.135 / 0.642 V, so the signoff levels of zi_mq_inv_1 are 0.65 / 1.13 V, and the bench and signoff logic hold them at every corner. The restore bench follows with zi_rs_buf_1, listed in signoff/pending
   * - R2-2
     - Under composition rules 1, 2, 3 and 5 the 4-bit carry cannot finish in four power-clock periods. At ss, -40 C and 200 MHz, with A = 0001 and B changing to 1111, B' is ready after E1, C1 is captured in E2, C2 in E3, C3 in E4 and C4 in E5, and the XOR and register of S3 still follow.
     - major
     - Decided with the datapath macro in the next release. Alternate slices run on opposite power clocks, so each held carry is steady through the E of the next slice. Every half period is budgeted through to the register, and DC inputs are characterised at held levels.
     - carry bench on the macro (next release), listed in signoff/pending
   * - R2-3
     - zi_dc_maj3_1 would have no setup or hold in Liberty, although rule 2 needs its inputs steady through E. An operand that changes in the middle of E passes both STA and signoff.
     - major
     - Setup of every DC input rail to VPHI rising and hold to VPHI falling, as non-sequential constraints in Liberty and in the specify block, reported in the STA of the block.
     - added with zi_dc_maj3_1, listed in signoff/pending

Fourth review
-------------

A review after the fourth landing ran ``make corners``, probes held out from the project's benches, and STA on the three MQSERL cells after extraction. The two findings below are the ones this release works on. The others are taken up by their own repairs and by the parts they concern.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4-2
     - The sizing study chose widths at the three CI corners only and judged a variant by Y's held levels behind 200 MHz drivers, whose lows sit near 0.3 to 0.5 V. zi_mq_xor2_1 then failed signoff logic at sf -40 C (23 of 96 steps) and sf 27 C (16 of 96). With A and B at the stated low and VPHI high, its complement inverters (0.42 um hvt pfets) gave AN and BN of only 0.5 to 0.6 V, and Y stayed at 1.75 V where the function says 0.
     - major
     - Fixed. The stated swing is set first (0.65 / 1.11 V, the swing bench's envelope over all fifteen corners). The sizing study runs all fifteen corners and passes a variant only if the DC operating point of every input vector, with the inputs at the stated levels and VPHI held at 1.8 V, puts Y (and AN and BN in the XOR) beyond the level of its value. It also holds the logic check's settling time, the present max_capacitance in the full-sine bench at ss -40 C, the depth rule for the inverter, and the swing from 4 to 400 MHz and 5 fF to max_capacitance. It chose hvt complement pull-ups of 0.65 um and stage nfets of 0.42 um for the XOR, and for the inverter an hvt P1 with a standard MP, all 0.65 um, and both are drawn at those sizes (Sizing of the MQSERL cells).
     - tests/bench_sizing.test; ``make corners`` logic, where all three MQSERL cells pass at all fifteen corners
   * - R4-5
     - The stated swing was the corner envelope with no margin for mismatch. Our mismatch bench (30 samples, seeds 1 to 30, driver and cell both varied, 4 MHz and 5 fF) on the extracted cells holds lows up to 0.704 V at sf 125 C (zi_mq_nand2_1, 6 of 30 above 0.65 V; zi_mq_inv_1 9 of 30, up to 0.694 V) and highs down to 1.111 V at fs 125 C (zi_mq_xor2_1).
     - major
     - Open. We ran the sizing study at a swing widened to 0.71 / 1.11 V. With inputs at 0.71 V at sf -40 C only a standard-threshold data pfet wins the DC case, and then no NAND variant holds Y low with both inputs at 1.11 V at fs 125 C (the best leaves 0.776 V). The inverter does pass there (Sizing of the MQSERL cells). The stated swing therefore stays the corner envelope of 0.65 / 1.11 V, and the row release1:swing:mismatch in signoff/pending keeps the figures. At its present sizes zi_mq_xor2_1 holds 3 of 30 highs below 1.11 V at fs 125 C (down to 1.106 V) and 6 of 30 lows above 0.65 V at sf 125 C (up to 0.685 V).
     - ``make mismatch``, outside CI, with its figures in each datasheet

Later findings
--------------

Faults found in the built cells after the fourth review, with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L-1
     - Setup taken at 1 fF: zi_mq_inv_1 at 14 fF needs 3.35 against 1.58 ns (tt 27 C). Slews timed creep past 0.18 V.
     - major
     - Constraints at both loads, worse kept. Slew threshold 90 mV past the start.
     - liberty_timing rows, tests/char_slew.test
   * - L-2
     - 4 MHz, 125 C, 1 fF or one receiver: highs to 1.067 V, lows to 0.736 V (NAND).
     - major
     - Swing held: capacitor on Y, two P1 fingers, wider N1.
     - datasheets, Devices
   * - L-3
     - The depth rule did not say that its load is the whole output net, the next input included. No power-up order was given.
     - minor
     - Both stated. VPWR comes up before, or with, the power clocks.
     - datasheets, README
   * - L-4
     - After L-2 the NAND's rise missed logic at sf -40 C, and a 400 MHz path it led settled one cell.
     - major
     - Shorter CY, wider P1, MNA and MNB. max_capacitance 9.5 to 14.5 fF.
     - logic check, row chain_nand2_400
