Held-level swing of zi_mq_inv_1
===============================

An MQSERL output holds its value through H on the load capacitance alone, and
the level it holds is not a full rail. A high Y gives charge back through P1 as
VPHI falls, until P1 cuts off, and a low Y follows VPHIB up until N1 cuts off.
The datasheet swing of an MQSERL cell is the envelope of these held levels.
ZIRAD architecture (section "Clocking and signal levels") takes that envelope
over the CI corners (tt 27 C, ss -40 C and tt 125 C) and the 4 to 400 MHz
power-clock range. The specification asks for the stated swing at every one of
the fifteen corners of ``make corners`` (tt, ff, ss, sf and fs at -40, 27 and
125 C, all at 1.8 V). The first schematic runs already put ff 125 C at a 4 MHz
power clock at 1.18 / 0.59 V, narrower than any CI corner (Design review of the
ZIRAD plan, finding DR-2). We ran zi_mq_inv_1 at all fifteen corners to see
whether the CI envelope covers them.

Method
------

The testbench (``benches/swing_study.sp``) drives the cell with
VPHI = 0.9 V - 0.9 V cos(2 pi f t), so VPHI starts at its trough, and with
VPHIB = 1.8 V - VPHI, VPWR at 1.8 V and VGND at 0 V. Input A comes from an
ideal 0 / 1.8 V source whose edges (period/20 long) start an eighth of a
period after a VPHI trough, so they fall in H. A holds each value for two
power-clock periods, which gives Y the sequence low, high, low, high, low over
ten periods, and Y is loaded with 5 fF (the load of the first runs) or 20 fF
to VGND. The held level is Y at the VPHI trough after the second E of a value,
read for the last two values of each kind. The tables give the lower of the
two highs and the higher of the two lows, and the two readings agree within
1 mV in every run. Note that a full-swing A is the cleanest input the cell can
get. Behind a real MQSERL driver, A sits at that driver's own held levels,
which was not run, so these figures bound the held swing for an ideal input
only.

Run
---

The figures below come from ``tclsh benches/swing_study.tcl`` with
``PDK_ROOT`` set, run on the schematic netlist of zi_mq_inv_1 and not on the
extracted layout. The driver writes one folder per run under
``build/swing_study``, runs ``ngspice -b`` with one thread per run and four
runs at a time, and exits non-zero when any measurement is missing. The 90
runs take about 8 s. Each run includes the model files of the characteriser's
deck header (``deck::model_paths`` in ``char/decks.tcl``), which are the part
of the kit's ``.lib`` corner section that the cell uses. A one-off run at ff
125 C, 4 MHz and 5 fF with the full ``.lib ff`` section gave the same levels to
six digits. The transient uses a maximum step of period/400, and one-off reruns at
period/1600 at three points moved no level by more than 0.1 mV.

Results
-------

Held levels in volts with 5 fF on Y:

=============  =====  =====  =====  =====  =====  =====
Corner         4 MHz         200 MHz       400 MHz
-------------  ------------  ------------  ------------
\              High   Low    High   Low    High   Low
=============  =====  =====  =====  =====  =====  =====
tt -40 C       1.400  0.483  1.544  0.381  1.595  0.347
tt 27 C (CI)   1.323  0.515  1.493  0.398  1.551  0.359
tt 125 C (CI)  1.218  0.557  1.419  0.420  1.487  0.374
ff -40 C       1.362  0.510  1.507  0.410  1.558  0.378
ff 27 C        1.282  0.542  1.451  0.429  1.510  0.392
ff 125 C       1.173  0.587  1.373  0.453  1.441  0.410
ss -40 C (CI)  1.437  0.448  1.580  0.342  1.630  0.307
ss 27 C        1.362  0.479  1.533  0.358  1.590  0.316
ss 125 C       1.261  0.519  1.463  0.378  1.531  0.328
sf -40 C       1.449  0.537  1.591  0.434  1.639  0.401
sf 27 C        1.371  0.569  1.538  0.453  1.593  0.413
sf 125 C       1.266  0.611  1.462  0.475  1.528  0.430
fs -40 C       1.344  0.430  1.491  0.327  1.545  0.293
fs 27 C        1.267  0.461  1.442  0.344  1.502  0.305
fs 125 C       1.164  0.503  1.370  0.365  1.441  0.319
=============  =====  =====  =====  =====  =====  =====

Held levels in volts with 20 fF on Y:

=============  =====  =====  =====  =====  =====  =====
Corner         4 MHz         200 MHz       400 MHz
-------------  ------------  ------------  ------------
\              High   Low    High   Low    High   Low
=============  =====  =====  =====  =====  =====  =====
tt -40 C       1.416  0.476  1.611  0.332  1.627  0.274
tt 27 C (CI)   1.345  0.505  1.572  0.339  1.616  0.274
tt 125 C (CI)  1.247  0.541  1.516  0.348  1.581  0.275
ff -40 C       1.379  0.504  1.577  0.365  1.625  0.309
ff 27 C        1.304  0.532  1.534  0.374  1.596  0.311
ff 125 C       1.202  0.571  1.472  0.386  1.551  0.314
ss -40 C (CI)  1.453  0.440  1.642  0.290  1.545  0.232
ss 27 C        1.385  0.468  1.608  0.293  1.593  0.230
ss 125 C       1.290  0.504  1.557  0.299  1.593  0.231
sf -40 C       1.465  0.529  1.649  0.385  1.556  0.325
sf 27 C        1.393  0.558  1.611  0.393  1.610  0.325
sf 125 C       1.293  0.595  1.553  0.402  1.600  0.326
fs -40 C       1.360  0.423  1.565  0.279  1.618  0.224
fs 27 C        1.291  0.451  1.528  0.286  1.592  0.225
fs 125 C       1.193  0.488  1.473  0.294  1.551  0.228
=============  =====  =====  =====  =====  =====  =====

In every corner and at both loads the 4 MHz point sets both the lowest high
and the highest low, so the envelopes below all come from 4 MHz runs.
Frequencies between 4, 200 and 400 MHz were not run.

================  =====  ========  ===============  =======  ===============
Envelope          Load   High (V)  Set by           Low (V)  Set by
================  =====  ========  ===============  =======  ===============
CI corners        5 fF   1.218     tt 125 C, 4 MHz  0.557    tt 125 C, 4 MHz
Fifteen corners   5 fF   1.164     fs 125 C, 4 MHz  0.611    sf 125 C, 4 MHz
CI corners        20 fF  1.247     tt 125 C, 4 MHz  0.541    tt 125 C, 4 MHz
Fifteen corners   20 fF  1.193     fs 125 C, 4 MHz  0.595    sf 125 C, 4 MHz
================  =====  ========  ===============  =======  ===============

The ff 125 C run at 4 MHz and 5 fF gives 1.173 / 0.587 V against 1.18 / 0.59 V
in ZIRAD architecture, and tt 27 C gives 1.323 / 0.515 V against 1.33 / 0.52 V,
so the bench reproduces the first runs.

At 5 fF the level after the first E of a new value is within 5 mV of the level
after the second, and Y reaches at least 1.78 V and at most 6 mV during E. At
20 fF and 400 MHz the slow corners need both E to switch. After the first E of
a new value the high is only 0.99 V at ss -40 C and 1.04 V at sf -40 C, against
about 1.55 V after the second. The tables give the settled held levels, so a
gate that must switch in one E at that load and rate is a question for the
full-sine bench of finding DR-5, not for this study.

Conclusion
----------

The case holds. At 4 MHz four corners outside the CI set fall outside the CI
envelope at both loads: ff 125 C on both levels, fs 125 C on the high level,
and sf 27 C and sf 125 C on the low level. At 5 fF the fifteen-corner envelope
is 1.164 / 0.611 V against 1.218 / 0.557 V from the CI corners, about 54 mV
narrower on each side. The worst corners are the skewed fs and sf at 125 C,
not ff.

A swing stated from the CI envelope would be missed at four corners that the
specification covers, and a CI run alone cannot show that the stated swing is
met. The stated swing, the signoff key levels and the inputs of the restore
bench must therefore be taken from the fifteen-corner envelope.

The swing bench on the extracted cells behind an MQSERL driver takes the same
fifteen-corner view (datasheets, Swing), and the stated swing is
0.65 / 1.11 V. On the inverter as now drawn, with its load capacitor, it gives
1.136 / 0.614 V with 5 fF on Y and 1.114 / 0.625 V at worst with 1 fF or one
receiver (``make corners`` on this change). The cells as first drawn fell
outside the stated swing at 125 C with 1 fF or one receiver on Y.
