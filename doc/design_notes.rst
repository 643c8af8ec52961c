.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
clockpipe design notes
=======================

Each entry is a failure met while the first-cut transistors were designed,
with the run that showed it, its cause and its fix.

1 Switches
==========

1.1 Standard transmission gates too weak at mid-rail
----------------------------------------------------

A sweep of a standard-threshold transmission gate at ss, 1.7 V, -40 C over
0.45 to 1.25 V showed 6.8 kOhm at mid-rail, where neither device is on by
much. The input switch must stay below 150 Ohm and the stage-to-stage switch
below 1.5 kOhm. Both use low-threshold devices at L = 0.35 um. The bench
switches sweeps each gate over the input range, and gave these worst
resistances at ss_cold.

.. list-table::
   :header-rows: 1

   * - Switch
     - NMOS / PMOS (um)
     - Worst resistance at ss_cold
     - Limit
   * - stage-1 input
     - lvt 48 / 120, L 0.35
     - 128 Ohm
     - 150 Ohm
   * - stage-to-stage, flip, DAC
     - lvt 6 / 12, L 0.35
     - 1.24 kOhm
     - 1.5 kOhm
   * - standard, for comparison
     - 2 / 2, L 0.15
     - 6.8 kOhm
     -

1.2 Summing-node switch and aperture skew
-----------------------------------------

The aperture bench ramps the stage-1 input through the sampling edge at
25 mV/ns and finds the instant at which the comparators and the MDAC sample.
The comparators sampled 0.07 ns after the fall of P1E, as planned, but the
MDAC sampled 3.1 ns before it at tt, 4.8 ns at ss_hot and up to 8 ns at
ss_cold, where even a static input was held 80 to 140 mV wrong. The
summing-node switch was a standard 2/2 gate, and at VCMX (0.94 V at tt, 1.01 V
at ss_cold) neither device has much overdrive, so it measured 6.4 kOhm at tt
and 58 kOhm at ss_cold. Three sizes were then run.

.. list-table::
   :header-rows: 1

   * - Summing-node switch, early driver
     - aperture_skew_ns at ss_cold
     - residue error_pct
   * - lvt 12/24, s = 0.4
     - 0.58
     - 0.10 (tt), 0.12 (ss_cold)
   * - lvt 24/48, s = 0.4
     - 0.49
     - 0.26 (tt), 0.17 (ss_cold)
   * - lvt 24/48, s = 0.8, lead inverters L = 0.3
     - 0.41
     - 0.20 (tt), 0.44 (ss_cold)

The 24/48 gate met the 0.5 ns budget but raised the residue error by two to
three times, worst at 10 MS/s and not at 20 MS/s, and with a 2/2 gate the
error was 0.09 % at tt. The cause of that rise was not found. The stronger
early driver also stretched the early-phase lead to 0.61 ns at ss_hot. The
design keeps lvt 12/24 in stage 1 and 6/12 in the half stage and the flash's
dummy network, with the first early driver. The aperture skew of 0.58 ns at
ss_cold stays open in signoff/pending.

2 Comparator
============

2.1 Hysteresis from the SR latch load
-------------------------------------

The first comparator drove the NAND SR latch straight from the StrongARM
output nodes. A NAND input loads its node by a gate capacitance that depends
on the held state, so the trip point moved by 7 mV with the previous
decision (comparator_offset, tt). Two inverters now sit between each output
node and the latch, and the load is the same in either state.

3 OTA
=====

3.1 DC gain at the swing extremes
---------------------------------

The first folded-cascode OTA gave 64.6 dB at tt but 54.5 dB at ss_hot and
62.7 dB at ff_hot (ota_loop, lowest of the balanced output and +-0.4 V per
side). At the swing extremes the cascode on the squeezed side was left with 10
to 40 mV above saturation. Both cascodes of ota_full and ota_half are now gain
boosted. The PMOS-cascode boosters use low-threshold PMOS pairs that compare
copies of the fold nodes shifted down by matched NMOS followers, since the
fold nodes sit too close to VDD for a PMOS pair. The NMOS-cascode boosters use
standard PMOS pairs. The fold and sink reference levels come from half-unit
replicas inside each OTA. The OTA current rose from 320 to 375 uA in stage 1
and from 240 to 295 uA in each half stage, still in proportion to IBIAS.

3.2 Booster stability
---------------------

Without a capacitor on the PMOS cascode gates, the gate followed the fold node
above the booster's bandwidth and the loop margin at ss_cold fell to 47
degrees. Each PMOS cascode gate now has 300 fF of MIM to VSS, which gave 69
degrees. Booster tails of 10 uA on every side made the local loops
underdamped (40 degrees at ss_cold), so the NMOS-side boosters run at 5 uA.

3.3 Loop benches and switch sizes
---------------------------------

The first ota_loop bench had no flip switch and an idealised next-stage
load, and put the crossover at 187 MHz at tt against 107 MHz with the real
network. ota_loop, half_loop and cm_loop now copy the switch devices of
mdac_full and mdac_half and load the loop with real stage_half and flash
instances. A change of a switch size in those cells must be copied into the
three benches.

4 Bias
======

4.1 Bias lines slewing after a supply ramp
------------------------------------------

The first convert run ramped the supply from zero and converted the first two
inputs 245 and 41 LSB wrong, with every OTA output common mode at a rail from
the fourth to the seventh cycle. VBN stayed near 0 V and VBP near 1.4 V for
300 ns and reached their final values only 800 ns after the ramp. The VBP and
VBN diodes each carried 10 uA into about 20 pF of top-source and sink gates
in seven OTAs, so they slewed at 0.5 V/us. Both diodes are now eight units
(80 uA), and the cascode and VCMX branches four (20 uA), which adds 0.43 mW.
In the next convert run at tt every output common mode was within 2 mV of VCM
from the second cycle after the ramp, and every code within 0.03 LSB.

5 Benches
=========

5.1 Bit order of the correction logic in d_cosim
------------------------------------------------

The first convert deck listed the logic inputs from din[0] upwards, on the
assumption that d_cosim maps the first node to bit 0. A check deck that fed a
fixed pattern worth 162 read 0 from the logic. With Icarus, d_cosim maps the
first node of a port list to the vector's most significant bit, so the deck
now lists the nodes from din[16] and dout[7] down, and the same check reads
162. Icarus also needs a timescale in every module that d_cosim runs, or its
always blocks never advance.

5.2 References ahead of the supply
----------------------------------

The convert deck first held the references at their final values while the
supply ramped from zero. At t = 0 VREFP drove 12 mA into the unpowered
circuit through drain junctions. The references now ramp with the supply.

5.3 Unknown states from the logic bridge
----------------------------------------

With the decisions correct on every stage (their words, formed from H, L and
F at the capture edges, matched the ideal codes from the third input on), the
RTL in the first convert run returned words 25 to 41 LSB low. The bridge into
d_cosim had separate low and high thresholds at 45 % and 55 % of the supply,
and drove an unknown while an edge crossed the gap. Icarus counts 0 to X and X
to 1 as two edges, so a slow edge clocked the pipeline twice. A replay of the
same decision edges, widened to 0.6 ns, reproduced the wrong words, and with
one threshold at half the supply gave the right ones. The convert deck now
uses one threshold.

5.4 Run time of the convert bench
---------------------------------

The convert bench took 11.9 minutes at ss_hot with the project's relative
tolerance of 1e-4, over the 10 minute budget. A code is judged to 1 LSB
(6.25 mV), so the deck sets the simulator's default of 1e-3, which cut the
run to 5.2 minutes with every code within 0.05 LSB of ideal.

6 Layout
========

6.1 Residue error on the extracted stage-1 MDAC
-----------------------------------------------

The first extraction of the drawn stage-1 MDAC that matched its schematic
gave a residue error of 1.33 % of full scale at tt (residue in
signoff/mdac_full.toml), against 0.10 % on the schematic. A straight-line fit
of the 33 errors against Vin and D gave a gain error of 45 mV/V, a DAC step
28 mV larger than Vref and an offset 15 mV higher at D = 0 than at D = +-1.
A gain and DAC error of this size is a Cs/Cf error of 3 to 4 %, about 8 fF
of routing coupling between a summing node and the Cs bottom plates, and the
offset that follows D points at bottom-plate lines that pass the two
summing nodes unequally. A later drawing gave 0.25 to 0.66 % over the four
corners in a whole run of signoff/mdac_full.toml, still above the 0.3 % limit
at two corners. The residue rows of the drawn block
stay in signoff/pending until the array's bottom-plate and summing-node
routes are shielded and equal for Cs and Cf.

7 Mismatch
==========

7.1 Effective capacitor ratio spread
------------------------------------

The bench mismatch_mdac takes Cs/Cf from the residue slope at D = 0, with the
decisions forced by the bench. Thirty samples at tt gave a sigma of 0.27 %
in stage 1 and 0.34 % in the half stage, four times the plan's 0.07 %. Two
seeds rerun with only the MIM mismatch on gave 0.067 % and 0.094 %, as the
kit's matching predicts, and with only the transistor mismatch on the gain
moved by 0.4 to 0.5 %. The rest of the spread therefore comes from the OTA
and not from the capacitors. At 5 MS/s the two seeds agreed within 0.01 %,
which points at settling of the gain-boosted OTA under mismatch, but two
samples cannot show it. The rows mdac_ratio_mismatch and half_ratio_mismatch
stay in signoff/pending, and the model will take the measured effective
spread rather than the capacitor ratio alone.

7.2 Half-stage offset
---------------------

The half-stage MDAC offset, referred to its input, reached +-13.2 mV at
3 sigma against the 10 mV line of the redundancy table, from 4.1 mV of
half-OTA offset sigma. A larger input pair in ota_half, or a share of the
67 mV margin, would close it. The row half_offset_mismatch stays in
signoff/pending.

7.3 Run time of the in-place trip points under mismatch
-------------------------------------------------------

The trip_points bench takes 13.8 minutes a sample, and a shorter search in
the bench mismatch_trips (six decisions for each stage comparator, four for
each flash comparator) still takes 7.3 minutes, 236 CPU-minutes for 30
samples. That does not fit CI, so the run is the make target trip-mismatch
(long/trip_mismatch.toml). Its last run, on the schematic at tt, gave a worst
comparator error per sample of 16.5 mV mean and 5.4 mV sigma, 32.7 mV at
mean plus 3 sigma against the 80 mV budget. The worst single comparator was
flash F1, at -10.7 mV mean and 8.7 mV sigma.
