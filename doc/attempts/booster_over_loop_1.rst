.. ----------------------------------------------------------------------------
.. booster_over_loop_1.rst  stage-1 booster attempt: compact booster rows
.. ----------------------------------------------------------------------------

Stage-1 gain boosters, attempt 1: booster rows side by side
===========================================================

1 Change
--------

The stage-1 OTA drawing (layout/mdac_full.py) was rearranged without any
change of device size. The NMOS half of each booster was split into its own
n row and placed next to the PMOS half, with the cascodes it drives one row
further on, so the OTA now has two n bands with the p band between them. The
input pair and the level shifters moved to the upper n band, next to the
feedforward capacitors. The inner metal3 spines alternate between nets of the
lower band and nets of the upper band, so no booster output, shifted node or
fold node runs beside a spine that shares its height.

The extracted wiring on each net changed as follows (Magic, summed over
every capacitor on the net).

==========================  ==============  ==============
Net                         Before (fF)     Attempt 1 (fF)
==========================  ==============  ==============
PGATEP, PGATEN              50, 51          29, 30
NGATEP, NGATEN              52, 54          29, 28
SHIFTP, SHIFTN              68, 70          38, 36
FOLDP, FOLDN                125, 135        96, 96
==========================  ==============  ==============

2 Runs
------

Commit 7ccff2b, after ``make extract``. ``signoff run signoff/mdac_full.toml
--only drawn`` passed DRC, LVS and extraction. The booster bench ran as
``signoff sim signoff/clockpipe.toml booster --corner C`` at tt, ss_cold,
ss_hot and ff_hot. The figures before the change come from the same bench
at tt on commit c2b29bd.

3 Result
--------

The table gives the lowest stage-1 booster crossover and margin over the
four boosters and the three output points, the highest closed-loop
bandwidth, and their ratio.

============  ===========  ===========  ===============  =========
Corner        UGF (MHz)    Margin (°)   Closed loop      Ratio
                                        (MHz)
============  ===========  ===========  ===============  =========
tt, before    56.6         57.1         125.2            0.452
tt            94.4         59.6         133.0            0.710
ss_cold       105.7        58.5         161.1            0.656
ss_hot        66.7         61.0         101.1            0.660
ff_hot        86.1         60.5         120.0            0.717
============  ===========  ===========  ===============  =========

The shorter fold nodes raised the fold pole, so the closed-loop bandwidth
rose with the booster crossover. The PMOS boosters on PGATEN were the lowest
at every corner. The half-stage rows did not change. Residue at tt on this
drawing was run later, after attempt 2 (Stage-1 gain boosters, attempt 2,
section 3): the error was unchanged at 0.0826 % and the settling drift rose
from 0.003 % to 0.0046 %.

4 Outcome
---------

Kept as the base of attempt 2. The wiring on each booster output is now
about as large as the cascode gate it drives, and the layout cannot shrink
it much further, so the crossover is still a third below the closed-loop
bandwidth and more booster gm is needed.
