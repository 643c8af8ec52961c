.. ----------------------------------------------------------------------------
.. booster_over_loop_2.rst  stage-1 booster attempt: twice the booster gm
.. ----------------------------------------------------------------------------

Stage-1 gain boosters, attempt 2: twice the booster gm, larger feedforward
==========================================================================

1 Change
--------

On the drawing of attempt 1, every stage-1 booster was doubled: the PMOS
boosters' tails went from 10 to 20 uA (XB1, XB6 two PMOS units), the NMOS
boosters' tails from 5 to 10 uA (XB11, XB16 one PMOS unit), and every pair
and mirror device (XB2 to XB5, XB7 to XB10, XB12 to XB15, XB17 to XB20) got
a second finger of the same size, so the gm doubled at the same gm/ID and
the mirror pole stayed where it was. The feedforward capacitors XF1 and XF2
went from 5.5 to 7.5 um square, for the drawn load of SHIFTP and SHIFTN and
the larger booster gates. The OTA current rose by 30 uA to 405 uA, about
54 uW more.

The capacitor size came from a sizing sweep at tt on the extracted netlist
of attempt 1 with the booster devices doubled in the netlist: 5.5, 7.5 and
9.5 um gave 49.2, 51.7 and 51.6 degrees of booster margin. The sweep ran
the stage-1 deck of the booster bench only and is not a recorded figure.

2 Runs
------

Commit 1e6f074, after ``make extract``. ``signoff run
signoff/mdac_full.toml --only drawn`` passed DRC, LVS and extraction. The
booster bench ran as ``signoff sim signoff/clockpipe.toml booster --corner C``
at tt, ss_cold, ss_hot and ff_hot, then ``ota_loop --corner ss_hot``,
``residue --corner tt`` (which also runs 20 MS/s and -40 C) and
``convert --corner tt``.

3 Result
--------

The table gives the lowest stage-1 booster crossover and margin over the
four boosters and the three output points, the highest closed-loop
bandwidth, and their ratio.

========  ===========  ===========  ===============  =========
Corner    UGF (MHz)    Margin (°)   Closed loop      Ratio
                                    (MHz)
========  ===========  ===========  ===============  =========
tt        163.2        51.2         108.1            1.511
ss_cold   183.0        49.4         119.9            1.527
ss_hot    120.6        52.2         85.2             1.416
ff_hot    148.2        52.5         101.3            1.463
========  ===========  ===========  ===============  =========

The PMOS boosters are the lowest in both figures at every corner (PGATEN
for the crossover, PGATEP for the margin). The NMOS boosters cross at 140
to 204 MHz with 52.3 degrees or more. The closed-loop bandwidth was 16 to
26 % lower than in attempt 1 at every corner, so the ratio gained from both
sides.

The next table compares the other benches with the figures read on commit
c2b29bd before the drawing changed, which were not rerun here, and with
residue at tt on the drawing of attempt 1 (commit 7ccff2b, run after this
attempt from a checkout of its two files).

==============================  ============  ============  ============
Figure                          Before        Attempt 1     Attempt 2
==============================  ============  ============  ============
ota_loop dc_gain, ss_hot        73.7 dB       not run       73.67 dB
ota_loop margin, ss_hot         75.1 degrees  not run       84.82 degrees
residue error_pct, tt           0.085 %       0.0826 %      0.0826 %
residue half_error_pct, tt      0.077 %       0.0766 %      0.0768 %
residue settle_drift_pct, tt    0.003 %       0.0046 %      0.0057 %
residue error_pct, 20 MS/s      not known     0.0747 %      0.0744 %
residue settle_drift, 20 MS/s   not known     0.0206 %      0.0193 %
residue error_pct, tt -40 C     not known     0.0825 %      0.0825 %
convert power_mw, tt            4.06 mW       not run       4.107 mW
convert code_error_lsb, tt      not known     not run       0.03 LSB
==============================  ============  ============  ============

The settling drift at tt and 10 MS/s rose from 0.003 % to 0.0057 %, within
its 0.02 % row. About half of the rise came with the drawing of attempt 1
and half with the doubled boosters. The largest drift is at the top of the
range (Vin +0.8 V, D = +1), where the output moves by 0.09 mV between the
middle of the amplify phase and 3 ns before its end.

A whole run of ``signoff run signoff/mdac_full.toml`` on the same commit
ended in SIGNOFF PASS (DRC, LVS, extraction, the residue row and its planted
fault). Its residue figures over the four corners are given below.

=========  =============  ==================  ================
Corner     error_pct (%)  settle_drift (%)    half_error (%)
=========  =============  ==================  ================
tt         0.0826         0.0057              0.0768
ss_cold    0.0678         0.0061              0.0766
ss_hot     0.0676         0.0058              0.0635
ff_hot     0.0878         0.0054              0.0857
=========  =============  ==================  ================

The OTA measures 14836 um2, against 14670 um2 in attempt 1.

4 Outcome
---------

Applied. booster_over_loop holds at 1.42 or more and booster_margin at
49.4 degrees or more at the four corners. The main-loop gain, the residue
error and the converter codes are unchanged, the main-loop margin rose, and
power rose by 0.05 mW. The settling drift is the one figure that got worse,
still under a third of its row. The lowest margin is the PMOS booster at
ss_cold, where the crossover is closest to the fold pole.
