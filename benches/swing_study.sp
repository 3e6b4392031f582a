zi_mq_inv_1 held levels on the sine power clock

* The driver runs this deck from a folder under build/swing_study that holds
* conditions.spice (models, temperature, freq, cload), and points
* NGSPICE_INPUT_DIR at the repository root so the cell path below resolves.
.include conditions.spice
.include cells/zi_mq_inv_1/zi_mq_inv_1.cdl

.param period={1/freq}
.param edge={period/20}

* power clocks, VPHI starts at its trough
Vphi vphi 0 sin(0.9 0.9 {freq} 0 0 -90)
Vphib vphib 0 sin(0.9 0.9 {freq} 0 0 90)
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0

* A changes an eighth of a period after a trough, so every edge lands in H
* and Y is sampled at the trough before the next edge. Each value lasts two
* periods: 1 (Y low) until 2.125 periods, then 0, 1, 0, 1.
Va a 0 pulse(1.8 0 {2.125*period} {edge} {edge} {2*period-edge} {4*period})

Xcell a y vphi vphib vpwr vgnd zi_mq_inv_1
Cload y vgnd {cload}

.tran {period/400} {10.25*period} 0 {period/400}

* held levels after the second E of the last two values of each kind
.meas tran high_early find v(y) at={4*period}
.meas tran high_late find v(y) at={8*period}
.meas tran low_early find v(y) at={6*period}
.meas tran low_late find v(y) at={10*period}

* held levels after the first E of the last values
.meas tran high_one find v(y) at={7*period}
.meas tran low_one find v(y) at={9*period}

* extremes during the second E of the last values
.meas tran peak_high max v(y) from={7.25*period} to={7.75*period}
.meas tran peak_low min v(y) from={9.25*period} to={9.75*period}

.end
