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

The suspected cause of the rise, a slower fall of P1E that lets the input
switches open before the summing node is isolated, did not hold when the
edges were saved at the switch gates (tt, 10 MS/s, a private copy with the
24/48 gate). P1E's 10 to 90 % fall went from 45 to 57 ps, its lead over P1
from 0.421 to 0.410 ns, and the summing switch was cut off within 0.05 ns of
P1E's mid-fall in both sizes, 0.37 ns before P1's. The added error was zero
at D = 0 and grew as D (|Vin| - Vref/4) at D = +-1, up to 0.8 mV at full
scale, and the summing-node common mode in amplification sat 15.7 mV below
VCMX against 8.7 mV with the 12/24 gate. Decision kickback of the two
comparators, which cancels at D = 0 and adds at D = +-1, fits these figures
but is not shown. One attempt to strobe the comparators through a
quarter-scale replica of the sampling path (a 3/6 gate held on and one MIM
unit, in stage_full) toggled normally at tt, but at ss_cold the aperture
bench's operating point failed gmin stepping and both comparators stayed
in one state. It was not applied, and aperture_skew stays open.

With stage 1 extracted the skew reads 0.713 ns at ss_cold, 0.649 ns at
ss_hot and 0.629 ns at ss with 1.7 V, -40 C and low R and C (the crossing
run of 2026-12-23). The aperture bench puts the parts apart: at that
crossing the comparators sample 0.12 ns after the midpoint of P1E's fall and
the MDAC 0.51 ns before it. The summing-node gate stops conducting while
P1E is still near VCMX plus a threshold, well above half the supply, and the
slower the edge the earlier that is. A strobe for the two stage-1
comparators taken from P1E through an inverter whose threshold sits near
that level, rather than from the clock generator's P1EB, would move the
comparators' instant towards the MDAC's.

That strobe was run as the fourth attempt of the aperture row. An
inverter of lvt 16/0.35 over a 0.42/0.5 NMOS, with its threshold at 1.31 V at
tt and 1.08 V at ss_cold, fed the two comparators from SE. The aperture deck
read a skew of 0.717 ns at ss_cold, 0.601 ns at ss_hot, 0.425 ns at tt and
0.310 ns at ff_hot, against 0.709, 0.635 and 0.415 ns before on the same
path. The comparators stayed within one 0.05 ns search step of their old
instant. A strobe from P1E cannot reach the budget. P1E falls from 90 % to 10 % in 86 ps at
ss_cold, and its local inverse rose 32 ps after P1EB. A strobe taken from P1E
can therefore gain at most about 55 ps. The MDAC's lead of 0.24 to 0.59 ns is
not where on the edge its switch opens. It is the sampling network's lag
behind the input: the summing-node switch alone is 553 Ohm at VCMX at
ss_cold on 400 fF, which gives 0.22 ns. With the inverter on SE the stage-1
residue error at tt rose from 0.082 to 0.235 %, with the shape seen in the
24/48 run. It still read 0.197 % with the comparators put back on SEB.
Attempt 1 also added gate load to SE, so the SE line, more than decision
kickback, is the suspect for that rise. This was not run further, and the
change was not applied.

1.3 OTA left open-loop in the non-overlap gap
---------------------------------------------

The output reset opened with S and the flip switch closed only with A, so
for the 2.6 ns gap between them the stage-1 OTA had no feedback. As S fell,
the 48/120 input switches put about 280 fC (PMOS) against 24 fC (NMOS) on
the floating bottom plates, the open-loop OTA drove its outputs towards a
rail, and the folding nodes and boosters had to recover from there in the
amplify phase. The output reset is now gated by A, so it holds the outputs
at VCM whenever A is low, through both gaps. At 2/4 the reset could not hold
the OTA's open-loop fold current, about 40 uA, and is now 12/24 in stage 1
and 6/12 in the half stage. The input switch is sized from the bandwidth
that it needs rather than for the lowest resistance: 300 Ohm on each 200 fF
keeps the tracking lag of a full-scale 5 MHz input within a quarter LSB, and
the low-threshold 24/56 gate reads 270 Ohm at ss_cold (switches), with less
than half the channel charge of the 48/120 gate. A transient of the gate
alone at tt (a private deck, not a bench of the project: 50 Ohm source,
200 fF plate to ground, 50 ps gate edges) gave -32, -6 and +36 fC on the
plate at 0.45, 0.85 and 1.25 V against -58, -8 and +69 fC for 48/120.

The table gives the differential stage-1 output through the gap at ss_cold
with +0.75 V in, whose residue settles at +0.70 V (signoff sim residue at
ss_cold, stage 1 extracted, the input edge at 1377.35 ns).

.. list-table::
   :header-rows: 1

   * - time after the fall of P1E
     - 1.0 ns
     - 2.0 ns
     - 2.5 ns
     - most negative, to 1 ns after P2E rises
   * - reset with S, 48/120 input switch (commit e4e6431)
     - -0.081 V
     - -0.478 V
     - -0.703 V
     - -0.930 V
   * - reset gated by A at 2/4, 24/56 input switch (commit a4130a9)
     - -0.085 V
     - -0.298 V
     - -0.356 V
     - -0.421 V
   * - reset gated by A at 12/24 (commit a5642b4)
     - -0.037 V
     - -0.069 V
     - -0.073 V
     - -0.110 V

With the 12/24 reset the stage-1 output moved 0.0045 % of full scale from
the middle of the amplify phase to 3 ns before its end at ss_cold, against
0.0070 % with the 2/4 reset, and 0.039 % against 0.095 % at 20 MS/s (same
runs). The residue errors stayed within 0.001 % of full scale.

The comparators' kick-cancelling devices of section 2.2 load each strobe
with 29 fC more, and the stage-1 comparators now sample 0.17 to 0.22 ns
after P1E's mid-fall, against about 0.12 ns before. The skew reads 0.808 ns
at ss_cold and 0.674 ns at ss_hot (model bench, sign-off run of
2026-12-24). Attempts 1, 2 and 4 were rerun on this comparator at both
corners (their records give the runs): 0.627, 0.530 and 0.778 ns at
ss_cold, and none meets the budget. The row stays open for the reason above.

2 Comparator
============

2.1 Hysteresis from the SR latch load
-------------------------------------

The first comparator drove the NAND SR latch straight from the StrongARM
output nodes. A NAND input loads its node by a gate capacitance that depends
on the held state, so the trip point moved by 7 mV with the previous
decision (comparator_offset, tt). Two inverters now sit between each output
node and the latch, and the load is the same in either state.

2.2 Kick into the stage outputs
-------------------------------

Between strobes a StrongARM's tail rests near its highest input less a
threshold, about 0.5 V, and at the strobe it falls to ground, so each
input device takes its channel charge from the node on its gate. The
threshold pairs sit on ladder taps held by 10 pF. The signal pair sits on
an OTA output whose loop (85 to 120 MHz) is far slower than the decision,
which is made 0.1 to 0.3 ns after the strobe, so only the signal moved. The
most inverted device is on the highest input and pulls its gate down
most, so the kick both lowered the common mode of the driving outputs and
shrank their difference, and the signal and threshold pairs compared
differences taken at different common modes. The first trip-point bench
drove the half stage and the flash from 50 Ohm sources and read 8 to
11 mV.

The trip-point decks now drive each comparator as the converter does
(benches/trip_points.sp for stage 1 on the input and stage 2 behind stage
1, benches/trip_points_half.sp for stage 3 behind stage 2, which stands for
stages 3 to 6, and for the flash behind stage 6 with its dummy network),
and the model bench runs both at every corner. The table gives the largest
error of each position, before (the comparator of commit 710fbd4, the two
decks run as the model bench runs them, stage 1 extracted, 2026-12-24) and
after the change (the model bench of the sign-off run of 2026-12-24). The
flash, which has no redundancy, had lost 0.3 LSB of DNL at each of its
outer thresholds.

.. list-table::
   :header-rows: 1

   * - Position, largest error (mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stage 1 on the input, before
     - 0.3
     - 0.9
     - 0.3
     - 0.3
   * - stage 2 behind stage 1, before
     - 30.1
     - 46.6
     - 27.8
     - 24.8
   * - stage 3 behind stage 2, before
     - 41.9
     - 60.1
     - 37.7
     - 36.6
   * - flash behind stage 6, before
     - 126.2
     - 129.1
     - 116.1
     - 123.9
   * - stage 1 on the input, after
     - 1.5
     - 0.9
     - 1.5
     - 2.0
   * - stage 2 behind stage 1, after
     - 4.5
     - 3.2
     - 5.0
     - 8.1
   * - stage 3 behind stage 2, after
     - 2.1
     - 7.6
     - 2.7
     - 6.2
   * - flash behind stage 6, after
     - 3.9
     - 11.9
     - 5.8
     - 14.3

Before the change every position behind an OTA had its thresholds pushed
outward, H and F3 high, L and F1 low, as a compressed input makes them.

The kick deck (benches/kick.sp, ``signoff sim long/kick.toml kick``) holds
stage 6 at +0.6 V, so it decides D = +1 and puts +0.4 V, F3's threshold, on
the flash. The table gives the stage-6 output and F3's inner nodes at
ss_cold, after the fifth strobe's midpoint, before and after the change
(the deck at ss_cold, 2026-12-24, on the comparator of commit 710fbd4 and
on the present one).

.. list-table::
   :header-rows: 1

   * - after the strobe
     - 0 ps
     - 50 ps
     - 100 ps
     - 150 ps
     - 200 ps
   * - output common mode, before (V)
     - 0.846
     - 0.844
     - 0.805
     - 0.806
     - 0.806
   * - output difference, before (V)
     - 0.405
     - 0.404
     - 0.362
     - 0.365
     - 0.367
   * - tail, XA, XB of F3, before (V)
     - 0.48, 1.70, 1.70
     - 0.50, 1.74, 1.74
     - 0.06, 1.78, 1.71
     - 0.04, 1.26, 0.96
     - 0.04, 0.73, 0.51
   * - output common mode, after (V)
     - 0.855
     - 0.890
     - 0.866
     - 0.852
     - 0.849
   * - output difference, after (V)
     - 0.407
     - 0.443
     - 0.398
     - 0.385
     - 0.385
   * - tail, XA, XB of F3, after (V)
     - 0.48, 1.70, 1.70
     - 0.51, 1.73, 1.72
     - 0.22, 1.82, 1.83
     - 0.05, 1.35, 1.36
     - 0.05, 0.69, 0.68

Before, the outputs lost 44 mV of common mode and 10 % of their difference
within 0.1 ns while the taps moved by 2 mV, and XB fell well ahead of XA:
F3 read 0 at an input 1.6 mV above its threshold, and tripped 129 mV high.
Each signal input of the comparator now also carries an NMOS of 3.8/0.5
with its source and drain on the strobe. As the strobe rises it gives up a
channel charge of the same gate overdrive as the input device's and
pushes the gate back up. After the change XA and XB fall together at the
same input, and the remaining swing of the output is the timing of the two
charges: the cancelling device follows the strobe edge, while the input
device's charge follows the tail, which at ss_cold reaches ground 0.1 ns
later. The cold corner is therefore left slightly under-compensated, and
the fast hot corner slightly over.

Three sizes were run in the two decks at the four corners. Devices of 4/0.5
on all four inputs left the flash within -10.9 to +13.7 mV, but widened the
stage-1 thresholds from 0.3 to 3.8 mV, because those on the threshold
inputs kick the taps up before the input devices pull them down, and the
strobe drew 85 fC. On the signal inputs alone, 4/0.5 reached
-20.2 mV at ff_hot. 3.8/0.5 on the signal inputs alone is the design. Its
strobe draws 52 fC a rising edge against 23 fC before (a transient of one
comparator at tt), so the clock bench's estimate of each strobe line grew
from 1.2 to 1.35 pF.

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
network. ota_loop, half_loop and cm_loop then copied the switch devices of
mdac_full and mdac_half, so a change in those cells escaped the loop rows.
Each MDAC is now split into its OTA, its CMFB and a network cell with the
summing nodes and OTA outputs as ports, and the loop benches instantiate
those three cells with real stage_half and flash loads. ota_loop at tt read
91.606 dB and 76.117 degrees before and after the split.

3.4 Gain-boost doublet inside the loop bandwidth
------------------------------------------------

The 300 fF capacitors of section 3.2 put the PMOS booster's crossover near
22 MHz, far inside the stage's closed-loop bandwidth near 175 MHz at tt.
After the main loop had settled, the boosters kept moving with a time
constant near 9 ns, and the half-stage output still moved 0.036 % of full
scale between the middle of the amplify phase and 3 ns before its end at
ss_cold (signoff sim residue at ss_cold, commit e4e6431). The capacitors
were removed and each booster is now compensated by its own output node.
The cascodes are L 0.25 so that their gates load it little, the PMOS
booster pairs are low-threshold 4/0.5 with mirrors of a quarter of the gate
for a mirror pole near 1 GHz, and MIM capacitors across the level-shift
followers (XF1, XF2) cancel the followers' pole. On the schematic the
boosters then crossed over at 228 to 295 MHz at tt, and the same half-stage
move fell to 0.0027 % (commit a4130a9). The drawn stage 1 needed more
(section 6.6). The rows residue_settling and half_residue_settling now hold
that move within 0.02 % of full scale at every corner, and the booster bench
holds every booster's crossover above the closed-loop bandwidth.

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

4.2 Summing-node level following the bias current
-------------------------------------------------

At ff, 1.9 V, 85 C with high R and C the stage-1 residue error at 20 MS/s
read 0.48 % of full scale (0.08 % at ff_hot). VCMX came from a replica of the
input device over a 12 kOhm poly resistor, which carried 40 uA at 20 MS/s
and set VCMX to 1.37 V. When the input switches opened, the high-side top
plate rose to 1.90 V, the P1E edge kicked VCMX to 1.72 V, and the
low-threshold PMOS of the summing-node switch leaked about 0.9 uA. The
resistor is replaced by a follower matched to the NMOS cascode unit, which
holds the replica's source at the OTA sink level, so VCMX no longer depends
on IBIAS times a resistor or on the resistor corner. It adds 10 uA. VCMX at
20 MS/s is now 1.07 V at tt and 1.04 V at that crossing, where the residue
error at 20 MS/s fell to 0.048 % (residue, private runs of the schematic).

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

5.5 Convert input read inside the kick
--------------------------------------

With the kick-cancelling devices on the comparators, the first sign-off run
read a code error of 0.61 LSB at tt and 0.68 LSB at ss_cold in convert,
against 0.03 and 0.11 LSB before, growing in proportion to the input with
every code one below its ideal at positive inputs and one above at
negative ones. The codes were right. convert read the input at the
midpoint of P1E's fall, where the cancelling devices of the stage-1
comparators already lift the higher input node more than the lower one
through the 50 Ohm source, and the reading overstated the input by 0.47 %.
The residue and tracking benches, which read the input 0.5 ns before the
edge (section 8.2), showed no such gain: stage-1 residue error 0.07 to
0.10 % and tracking error 0.10 to 0.12 LSB in the same run. convert now
reads the input where residue does, and the same tables give every code at
its ideal centre at all four corners. The earlier 0.03 LSB was the same
reading error, from the input devices' own kick.

5.6 Vectors in the trip-point search
-----------------------------------

The first run of the two trip-point decks placed flash F2 anywhere between
-0.40 and +0.40 V. ngspice's vector(n) counts 0 to n-1 rather than
holding zeros, so the stage-6 DAC offset of F2's search was 3 V where 0 was
meant and its tests drove stage 6's input to 1.5 V, and the table of
pending stage-2 decisions started with stale entries, which could halve a
search window on a decision that belonged to no test. Every entry of those
vectors is now set in the deck.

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
at two corners. Sections 6.3 and 6.4 give the causes that were found.

6.2 Shorts and opens met while drawing
--------------------------------------

Each of these was found by signoff's LVS of the drawn cell and mended in
layout/mdac_full.py.

.. list-table::
   :header-rows: 1

   * - Cell
     - Seen
     - Cause and fix
   * - cmfb_full
     - OUTP and OUTN shorted
     - The OUTN top-plate line crossed the metal4 of the OUTP capacitor.
       Both top-plate lines now rise above the capacitors before they turn
       to their spines.
   * - mdac_full_network
     - 15 top plates on XP, dummy bottom plates open
     - A stray metal4 bridge crossed the gap of the XP line, and the dummy
       tie's metal3 stopped 0.2 um short of its plate. The bridge is gone
       and the tie overlaps the plate.
   * - ota_full
     - devices with L = 0.065 um, contacts on poly
     - Both bias rows had 13 strips for 6 gates, so contact strips fell on
       gates. Each row now has one finger a device, and every segment
       checks that it has one gate fewer than strips.
   * - ota_full
     - Magic LU.3, p-diffusion over 15 um from an n-tap
     - The 16 um PMOS source row had taps on one side. Rows taller than
       8 um get a second tap strip.
   * - mdac_full
     - AB shorted to VBN
     - A join extended the CMFB's AB spine into the OTA's column, where the
       same slot is VBN. Spine extensions now stay within their own block.

6.3 Coupling into the summing nodes and the CMFB
------------------------------------------------

The first clean drawing gave 1.33 % residue error at tt (section 6.1). Its
extraction showed 41.6 fF from XP to XN, 14.9 fF from XP to BFP against
9.7 fF to BSP, and 14.7 fF from XN to OUTP. The spines were reordered so that
quiet nets run beside XP and XN, trimmed to their reach, and the summing
switches were given rows of their own, which balanced XP to 9.16 fF on both
BSP and BFP and brought ss_cold to 0.61 %. SE and SEB then coupled 0.61 and
0.92 fF into XP against 1.18 and 0.59 fF into XN, about 1.5 fC on Cf, and
making VCMX the outer track of the summing rows balanced that to 0.001 fF
(ss_cold 0.23 %). CMC coupled 11.3 fF to OUTN against 2.6 fF to OUTP where its
spine ran beside OUTN, and moving CMC next to VSS in the OTA and the CMFB
gave 3.0 and 2.7 fF.

6.4 Input feedthrough at the stage-2 sampling edge
--------------------------------------------------

After section 6.3 the extracted MDAC read 0.50 % at tt and 0.66 % at ff_hot,
but the same waveforms read 3 ns before stage 2 sampled gave 0.03 to 0.10 %.
The residue deck stepped the input at the rise of the bench clock, 1.5 ns
before P2E fell, and the open 48/120 um input switches couple INP to BSP and
BFP by about 20 fF each in the drawing, so the full-scale step kicked the
residue by about 10 mV just as stage 2 took it. The schematic has no such
coupling. The residue and convert decks now step the input 4 ns after the
clock rise, after stage 2 has sampled and before phase 1 closes the input
switches, as the plan's benches intend. In the next run of
signoff/clockpipe.toml on the extracted block (the clean-clone run of
.ci/run), the residue error read 0.112 % at ff_hot and 0.137 % at ss_cold at
10 MS/s, and 0.070 % at tt and 0.203 % at ss_hot at 20 MS/s. A real input near Nyquist slews at
most 25 mV/ns, forty times slower than the bench's 1 ns step. A VSS shield
between the input and plate tracks removed the cross-side part (INN to BFP
from 6.9 to 0.1 fF).

6.5 Junction area of merged fingers
-----------------------------------

Magic writes the whole diffusion of a node on the terminals of one finger,
and a dummy whose drain and source share a net carried that node's area a
second time once the fingers were joined. The merged OTA had 160 um2 of
junction on each folding node against 85 um2 drawn, 83.9 against 42.6 um2
on TAIL, and 352 against 186 um2 on VDD. The joined instances also carried
m = N without mult = N, and the kit scales threshold mismatch by
1/sqrt(l w mult), so under mismatch a 16-finger pair would have drawn the
Vth sigma of a single finger. scripts/merge_fingers.py now writes mult
beside m, gives a transistor whose drain and source share a net no area,
and spreads the node's drawn total over its neighbours of the same model.
Every node of the merged OTA, the folding nodes and TAIL among them, now
matches the drawn diffusion within 5 % (tests/test_merge_fingers.py, on the
extraction of `make extract`; the figures above are that extraction merged
by the earlier and the present script). No mismatch sample of the extraction
was run against the schematic.

6.6 Booster crossover on the drawn stage 1
------------------------------------------

On the first extraction of the drawn stage-1 OTA the boosters crossed over at
57 to 64 MHz at tt (booster bench), against 125 MHz of closed-loop bandwidth,
where the schematic gave 228 to 295 MHz. The booster NMOS halves sat in the
lowest n row and the PMOS halves in the top p rows, so every booster output,
mirror diode and shifted fold node ran a metal3 spine the height of the cell
beside another such spine. Each booster output carried about 50 fF of wiring
against about 30 fF of cascode gate, and SHIFTP and SHIFTN 68 fF each.

The OTA is now drawn in two n bands with the p band between them, each
booster's halves in neighbouring rows and the shifters and the input pair
beside the feedforward capacitors, and the inner spines alternate between
the lower and the upper band. That brought the booster outputs to about
29 fF, the shifted nodes to 37 fF and the fold nodes from 130 to 96 fF, and
the crossover to 94 MHz at tt. The boosters then got twice their gm and tail
current (30 uA more in the OTA), and XF1 and XF2 were sized for the drawn
SHIFTP load. The lowest crossover is now 1.42 to 1.53 times the closed-loop
bandwidth over tt, ss_cold, ss_hot and ff_hot, with 49.4 degrees or more of
booster margin. The PMOS boosters set both figures. Their margin falls as
the crossover nears the fold pole, which lies inside every booster loop.
Both steps have their own records (Stage-1 gain boosters, attempts 1 and 2).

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
are listed in signoff/pending, and the model will take the measured effective
spread rather than the capacitor ratio alone.

Rerun after the bias and clock repairs (`signoff sim long/mismatch.toml
mismatch_mdac --corner tt --samples 30`, 2026-12-23, schematic), the sigma
is 0.228 % in stage 1 and 0.286 % in the half stage, still above 0.13 and
0.26 %. The stage-1 offset is -8.6 to +9.4 mV at mean +-3 sigma, within its
10 mV line.

Section 7.4 replaces that reading. With the decisions forced and the
residue read before the next stage's sampling edge, the capacitors alone
give the whole spread, before the settling fixes as after them. The OTA
share and the slower settling at 10 MS/s that this section suspected were
the bench's reading instants.

7.2 Half-stage offset
---------------------

The half-stage MDAC offset, referred to its input, reached +-13.2 mV at
3 sigma against the 10 mV line of the redundancy table, from 4.1 mV of
half-OTA offset sigma. A larger input pair in ota_half, or a share of the
67 mV margin, would close it. The row half_offset_mismatch is listed in
signoff/pending. The rerun of 2026-12-23 read -11.4 to +13.3 mV, with a
sigma of 4.1 mV at the input.

A standard-VT input pair with longer CMC sinks in ota_half (private copy,
2026-12-23, doc/attempts/half_offset_mismatch_1.rst) brought the offset to
-9.05 to +9.02 mV but raised the half-stage ratio sigma to 0.307 %, cut
the tail's headroom to about 0.15 V at tt, and raised the stage-2 residue
error at 20 MS/s and ss_hot from 0.133 % to 0.597 %. It was not applied: ss_cold,
start-up, convert and the model were not run with it.

7.3 Run time of the in-place trip points under mismatch
-------------------------------------------------------

The trip_points bench takes 13.8 minutes a sample, and a shorter search in
the bench mismatch_trips (six decisions for each stage comparator, four for
each flash comparator) still takes 7.3 minutes, 236 CPU-minutes for 30
samples. That does not fit CI, so the run is the make target mismatch
(long/mismatch.toml), together with the MDAC run, whose samples cost three
times as much once stage 1 is extracted. Its last run, on the schematic at tt, gave a worst
comparator error per sample of 16.5 mV mean and 5.4 mV sigma, 32.7 mV at
mean plus 3 sigma against the 80 mV budget. The worst single comparator was
flash F1, at -10.7 mV mean and 8.7 mV sigma. That run was made before the
bias and clock repairs and was not repeated after them: the comparators
draw no bias current, but their strobes now come from the repaired clock
generator.

7.4 Ratio spread by part
------------------------

The bench mismatch_mdac now forces the decisions and takes the effective
ratio g r from the difference Vout(Vin, 0) - Vout(Vin, +-1) at ten symmetric
inputs (+-0.04 to +-0.36 V) in shuffled order, each difference divided by
VREFP - VREFN read at the same instant. The residue is read 3 ns before the
next stage's sampling edge and again at the edge's midpoint. The held input
is read 0.5 ns before its own sampling edge, because the input switches'
injection moves the input port at the edge by 0.6 mV through the 50 Ohm
source and by 2.3 mV through the half stage's 1 kOhm, which read the
closed-loop gain 0.2 % and 0.9 % low at tt before the settling fixes.

The comparators and the stage_half loads of the deck are fixed capacitors of
the same load (394 fF a side at a stage_half input), which cut a sample of
the design before the settling fixes at tt from 139 s to 52 s. The next
stage's disturbance at its sampling edge goes with them. On that design
without mismatch the stage-1 ratio read 3 ns before the edge was -0.004 % on
the whole deck and -0.005 % on the trimmed one, while the ratio read at the
edge moved from +0.383 % to -0.007 %.

The command bench mismatch_split (long/mismatch_split.toml) runs the same
deck and measurement with the mismatch of one part alone: the MIM capacitors
of both MDAC networks, every transistor of the OTAs and CMFBs, or every
transistor of the networks. It writes mult=1e12 on every other kit device,
which removes that device's mismatch and nothing else. Without mismatch the
rewritten netlist gives the same figures to the last printed digit, and a
sample keeps the draws of the whole run. The table lists mean and sigma over
30 samples at tt on the schematic (make mismatch_split at commit a4130a9,
with the boosters moved above the loop bandwidth, the outputs held through
the gaps and the 24/56 input switches, but the 2/4 output reset and the
first booster currents, run of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Part
     - Stage-1 ratio, before the edge (%)
     - Stage-1 ratio, at the edge (%)
     - Half-stage ratio, before the edge (%)
     - Half-stage ratio, at the edge (%)
     - Stage-1 offset (mV)
     - Half-stage offset (mV)
   * - capacitors
     - -0.0120, 0.0558
     - -0.0134, 0.0558
     - -0.0268, 0.0788
     - -0.0293, 0.0788
     - +0.0007, 0.0036
     - -0.0006, 0.0049
   * - OTA
     - -0.0179, 0.0008
     - -0.0193, 0.0009
     - -0.0219, 0.0008
     - -0.0244, 0.0008
     - +0.357, 3.038
     - +0.943, 4.187
   * - switches
     - -0.0177, 0.00003
     - -0.0192, 0.00005
     - -0.0214, 0.00005
     - -0.0239, 0.00007
     - -0.072, 0.415
     - -0.062, 0.519
   * - all
     - -0.0122, 0.0556
     - -0.0134, 0.0556
     - -0.0272, 0.0785
     - -0.0299, 0.0783
     - +0.280, 3.107
     - +0.898, 4.240

The capacitors give the whole ratio spread, and the transistors move the
ratio by less than 0.001 %. The parts' variances add up to that of the whole
run, and sample by sample the whole run's ratio is the sum of the parts'
within 0.0013 %. Before the settling fixes (boosters, outputs held through
the gaps, input switches) the same run gave the same spreads (0.0558 % and
0.0787 % with all mismatch on), with the OTA's share of the ratio at
0.0002 %. The kit's MIM matching (0.47 % um over a 7.07 um unit) gives
0.067 % for each side's Cs/Cf in stage 1 and 0.094 % in the half stage, and
the differential residue averages the two sides, which predicts 0.047 % and
0.067 %. The measured 0.056 % and 0.079 % lie between the two, and thirty
samples leave about 13 % of uncertainty on a sigma. The
offsets come from the OTAs, with 0.4 to 0.5 mV from the switches.

On the design before the settling fixes, the deck with its comparators and
stage_half loads in place (12 samples with all mismatch on, run of
2026-12-23) gave a ratio sigma of 0.039 % and 0.070 % read 3 ns before the
edge, and 0.086 % and 0.115 % read at the edge's midpoint, where the next
stage's sampling moves the output. With the held input also read at its own
sampling edge and the ratio taken from the D = 0 slope, as the earlier bench
did, the sigma over ten inputs was 0.099 % and 0.181 %, so the 0.228 % and
0.286 % of 7.1 came from the earlier bench's reading instants. That check
was not repeated after the fixes.

On the present design (the 12/24 output reset and the doubled stage-1
boosters, commit cd37781) the 30-sample run of long/mismatch.toml with all
mismatch on gave 0.0556 % in stage 1 and 0.0785 % in the half stage, so
mdac_ratio_mismatch (0.13 %) and half_ratio_mismatch (0.26 %) are met and
have left signoff/pending. The same run put the stage-1 offset at -8.8 to
+9.6 mV and the half-stage offset at -11.8 to +13.6 mV at mean +-3 sigma,
which keeps half_offset_mismatch open (section 7.2).

8 Clock generator
=================

8.1 Early-phase lead over the crossings
---------------------------------------

At ff, 1.9 V, -40 C the shortest gap was 1.46 ns and the early-phase lead
0.27 ns, below the rows clock_gap (1.5 ns) and clock_lead (0.3 ns). The
minimum-width L 0.35 lead inverters spread 2.0:1 between that crossing and
ss at 1.7 V and 85 C, exactly the width of the 0.3 to 0.6 ns window. A poly
RC delay was tried and spread 2.15 to 2.3:1. The lead pair is now twice the
minimum width, the first inverter at L 0.42, which spreads about 1.8:1 and
gives a 1.575 ns gap and a 0.318 ns lead at fast and cold, and a 0.564 ns
lead at its slowest (ss, 1.7 V, 85 C, low R and C). The fast and cold
crossing is kept as rows of clock_timing and residue.

8.2 Stage-2 residue at the cold corners
---------------------------------------

With the new bias block the stage-2 residue error (half_error_pct) rose at
ss_cold from 0.208 % with the old clock generator to 0.272 % with the new
one, and at ff, 1.9 V, -40 C it reads 0.282 %, against 0.19 % before either
change, although the lead grew. The error is largest at D = +-1 just past a
threshold, about 3 mV at +-0.3 V, which points at decision timing. The cause
is not found, and the row half_residue_error_fast_cold holds it at 0.3 %.

With stage 1 extracted the row reads 0.191 % (whole run of 2026-12-23), and
at tt with the temperature at -40 C the stage-2 error is 0.249 % against
0.109 % at 25 C (signoff sim residue at tt). A read of those two tables,
with the stage-1 output taken 3, 1 and 0.3 ns before the fall of P2E
instead of at its midpoint, showed two parts. Before the edge the stage-2
error grows with its input, +1.72 mV at +0.2 V at 25 C and +2.96 mV at
-40 C, with a smaller opposite step with D, a transfer too steep by about
0.4 % and 0.7 %. At the midpoint of the edge the stage-1 output has already
moved by about 0.35 % of its value, which the measurement, reading the
input at that midpoint, counts as stage-2 error. Read 3 ns before the edge,
the worst stage-2 error is 3.5 mV (0.22 %) at 25 C and 4.3 mV (0.27 %) at
-40 C, at the ends of the range, against 1.75 and 4.0 mV read at the
midpoint, just past a threshold. Which instant the next stage really
samples lies between the two and was not found. A slope that steepens in the cold points at
charge that depends on the signal and on threshold voltage, such as the
summing-node switch of stage 2 turning off while its input switches are
still closed; this was not run apart, and the cause stays open.

The cause is the instant at which the measurement read the stage input. The
early phase falls in about 0.1 ns, and the two comparators of the sampling
stage, strobed by its complement, start to regenerate within that fall and
kick the sampled node by up to 5 mV, in proportion to their input and more in
the cold. The summing-node switch freezes the sampled charge before that
kick arrives, and the next stage's settled output shows it. Fitted as a line
in the held input and D, the 33 stage-2 outputs of the ss_cold run below
leave 0.036 mV rms (0.07 mV worst) with the input read anywhere from 3 to
0.2 ns before the midpoint of the fall, and 0.95 mV rms (1.7 mV worst) with
it read at the midpoint. Stage 1 gives 0.025 against 0.73 mV rms, and the
runs at ss_hot, ff_hot and ff_hot at -40 C agree. The transfer was never too
steep. The measurement had counted a kick that the next stage does not hold.

measure.residue now reads the input and the output of each stage 0.5 ns
before the midpoint of the fall, and fails if the early phase is already
below 90 % of the supply there. The table gives both reads of the tables
of signoff sim residue at each corner (commit a4130a9, stage 1 extracted).
The reads before the edge at tt come from a rerun at commit 5a406e8, which
differs only in the measurement.

.. list-table::
   :header-rows: 1

   * - corner
     - error_pct, at the midpoint
     - error_pct, 0.5 ns before
     - half_error_pct, at the midpoint
     - half_error_pct, 0.5 ns before
   * - tt
     - 0.082
     - 0.085
     - 0.124
     - 0.077
   * - tt at -40 C
     - 0.208
     - 0.086
     - 0.281
     - 0.085
   * - ss_cold
     - 0.166
     - 0.070
     - 0.230
     - 0.076
   * - ss_hot
     - 0.060
     - 0.066
     - 0.070
     - 0.064
   * - ff_hot
     - 0.080
     - 0.090
     - 0.040
     - 0.086
   * - ff_hot at -40 C
     - 0.151
     - 0.118
     - 0.215
     - 0.095

What remains is mostly a DAC step smaller than its ideal 0.8 V. The line fit
gives 0.7984 to 0.7991 V over the corners, 0.9 to 1.6 mV short, with gains
within 0.03 % of two. At ss_hot and ff_hot the kick had partly cancelled
that step, so the earlier read gave less there.


9 Run time
==========

9.1 Extracted benches too slow for CI
-------------------------------------

The first whole `.ci/run` on a clean clone with stage 1 extracted took
7141 s on 8 cores, against about 30 minutes wanted. One extracted residue
run (36 cycles) took about 19 CPU-minutes at tt, against about 10 on the
schematic: Magic writes each gate finger as its own transistor, 358 in the
stage-1 MDAC where the schematic has about 90 instances with m = N, and
ngspice ran its default sparse solver.

Fix: the netlist that the benches simulate is Magic's extraction with the
fingers of each transistor that share all four nodes, width and length
joined as one instance with m = N and their diffusion areas averaged
(scripts/merge_fingers.py, `make extract`): 386 instances become 138 in
mdac_full, every one of the 3.23 pF of wire capacitance kept, and LVS still
matches. ngspice is told to use KLU (`.option klu`). At tt the three residue
runs (10 MS/s, 20 MS/s, -40 C) took 7.2 minutes side by side against 20.2
before, one CPU each, and read 0.0930, 0.0707 and 0.1697 % against 0.0955,
0.0697 and 0.1704 % (signoff sim residue at tt, before and after). A looser
reltol (3e-4) moved the figure by 0.017 % and 1e-3 by 4 %, so reltol stays
at 1e-4.

The start-up deck ran with a 0.1 ns step limit, 25,000 steps at least for
25 cycles. At tt a 0.5 ns limit, as in the residue deck, gave the same
settle cycles (2 and 2), common-mode offsets within 0.1 mV and residue
errors within 0.06 mV of the 0.1 ns run, in about a quarter of its
8.2 minutes, so the deck now steps at 0.5 ns.

9.2 Repeated time stamps in the transient tables
------------------------------------------------

In the first whole run with KLU, the residue deck at ff_hot wrote three rows
at 1675.50000 ns in both configurations, and the measurement refused the
table ("time does not increase"). ngspice had taken steps of less than
10 fs at a clock edge, and wrdata prints eight decimals by default. Every
transient deck now sets numdgt to 12, so such steps keep distinct times;
the reader still refuses a table whose time does not increase.

With both fixes the whole `make signoff` took 60.5 minutes and 356
CPU-minutes on 8 cores, and the `.ci/run` on a clean clone of 2026-12-23,
which shared the machine with the crossings run, 101 minutes and 421
CPU-minutes: still about twice the planned 30 minutes. The residue deck is
the largest part (14 runs of about 9 CPU-minutes with the planted DAC-sign
fault), then convert (4 of about 12), aperture (4 of about 10), the 120
comparator-offset samples (about 40 in all) and trip_points (4 of about 7).
The tail of the run is the single residue run of the DAC-sign fault, which
signoff starts after every bench. What would shorten it further without
losing a case was not tried: a leaner residue deck for signoff/mdac_full.toml,
whose four runs repeat those of the converter's configuration, and a
shorter bench for that fault.

9.3 Benches and faults that leaned on the schematic of a drawn cell
-------------------------------------------------------------------

The switch bench pulled the stage-1 gate subcircuits in through an idle
mdac_full. Once mdac_full was simulated from its flat extraction those
subcircuits were no longer defined, and in the whole run of 2026-12-23 the
bench stopped at every corner ("unknown subckt: mdac_full_tg_input"). It now
reads cells/mdac_full_network.spice for the gate definitions; at tt it
reads 65.7 and 645 Ohm, as on the first cut. In the same run the planted
layout fault failed to build, because its build re-ran the extraction, which
refuses a layout that does not match. Its build is `make layout` again, and
LVS of the patched layout catches it (clean-clone run of 2026-12-23).


10 Model
========

10.1 Parameters from the block decks
------------------------------------

The model bench (measure/model.py) runs six decks at its corner, three at a
time: aperture and trip_points as they stand, the residue deck with eight
inputs off the 50 mV grid (two at D = -1 and +1 and four at D = 0 for both
stage 1 and stage 2), ota_loop, half_loop and sampling_noise. Each stage's
residue is fitted as a (1 + r) Vin - b D + offset, with a = g (1 + r) and
b = g r Vref, which gives the capacitor ratio r and the closed-loop gain
factor g apart. The settling error is what g leaves after the OTA's own DC
gain, 1 - g (1 + (1 + r)/A), so it also holds the charge that the switches
leave on the capacitors. At tt (signoff sim of the model bench, 2026-12-23)
stage 1 read r = 1.0003 and g = 1.0019, so its settling error is negative:
the extracted stage gains slightly more than 2. The summing-node parasitic
is entered as zero, because with A near 91 dB it moves the gain by less
than 1e-5, which the fitted g already holds.

The model bench also prints the trip_error and aperture_skew figures of its
own runs, so the separate trip_points and aperture benches were dropped
from CI and those two rows read the model bench.

The first whole run placed the model header ahead of each deck, as a
title-line include. The decks' own default `.param vdd = 1.8` then came
last and won, so every block deck of the model bench ran at 1.8 V at every
corner: the aperture skew read 0.533 ns at ss_cold against 0.713 ns from
the same deck run by signoff, and model_match 1.79 mV. The header and cells
now go just ahead of each deck's control block, after its defaults, and
the model bench refuses a run whose supply is not the corner's. The reruns
at ss_cold, ss_hot and ff_hot (signoff sim of model and model_match,
2026-12-23) gave the aperture figures of the aperture deck run by signoff
and a model match of 1.36 mV at ss_cold.

10.2 Noise analysis in ngspice
------------------------------

Three things stopped the first noise runs. KLU has no noise analysis, so
the loop decks switch to Sparse for that analysis and back, and the
sampling_noise deck runs with KLU taken out of the header's options. A
noise analysis whose input source has no AC value stops with "Too many
iterations without convergence", which reads like an operating-point
failure; the loop decks take the loop-break source with an AC magnitude of
1 and the sampling deck a source of its own. With a save list in force the
analysis keeps no data, so the loop decks save every vector before it.

The sampled noise of each network is read across Cs and Cf of both sides
by a noiseless bench probe, (vBSP + vBFP - vBSN - vBFN)/2 - (vXP - vXN),
which is the held charge over Cs + Cf referred to the stage input. The
amplify-phase noise is the closed-loop output noise of the loop decks at
the balanced point, from 1 MHz (above the corner of the bench's 1 GOhm DC
paths) to 10 GHz, referred to the input through the gain of 2 of each
stage. A kit high-resistance poly resistor on 1 pF in the same deck must
hold sqrt(kT/C) within 10 %, or the bench fails. At tt it held 64.10 uV
against 64.16 uV, and the estimate of the sampled noise was 288 uV rms at
the input: 117 uV held on the stage-1 capacitors, 433 uV at the stage-1
output in amplification, 177 and 489 uV for the half stage (whole run of
2026-12-23).

10.3 Threshold sweep at the full-scale input
--------------------------------------------

With the corner's parameters the first threshold sweep gave no step that
held (threshold_limit_mv = -5 at tt), although every code was present up
to 205 mV. With g = 1.0019 the residue of a full-scale input is 1.0019
Vref at every threshold error, so the test against Vref failed at 0 mV.
The sweep now judges the residue against the larger of Vref and the peak
at zero error, and reads 195 mV at tt, failing at 200 mV with the residue
at 1.067 Vref and losing codes at 210 mV.


11 Logic
========

11.1 Reset test and logic fault
-------------------------------

Every register of the correction logic is fed forward, so known inputs
overwrite a register left out of the reset within the five CLKD rises of
the flush. A reset test that only looked after the flush could never see
such a register. logic_reset therefore checks DOUT at every CLKD edge from
each reset on, through the flush and beyond, and once right after each
assertion and each release, with every input set back to X before each
reset. On a copy of the logic patched with
tests/cases/correction_no_reset.patch, a deliberate test bug that leaves the
stage-6 delay register out of the reset, it counts 128 unknown bits; on
the product it counts none. The 16 bits given here before were not
reproduced: the earlier whole copy of the logic also gives 128 with the
present reset test (vvp, 2026-12-24).

Capturing the even stages on the wrong edge was considered as the logic
fault and not used. The model's even-stage bits change 1 ns before the CLKD
rise, as on the transistors, so a rising-edge capture takes the same bits
with the same alignment and the self-checking bench passes. That slip is a
timing fault, which the flow's input delays judge. The planted logic fault
reads stage 2's code from the second tap of its delay line, so every word
takes the stage-2 bits of the next sample (2711 of 4098 words fail).

11.2 Flow constraints
---------------------

The input delays of the flow count from the CLKD fall that starts each
decision, as measured on the transistors by the convert bench
(decision_odd_ns and decision_even_ns): 0.966 and 50.281 ns at ss_cold,
0.454 and 50.084 ns at ff_hot (signoff sim convert at both corners,
2026-12-23). The SDC adds 4 ns, of which 3 ns is the longest non-overlap
gap. The clock is entered with an even split although CLKD is low for
51.8 to 52.4 ns, which leaves the odd-stage captures less time than they
have. The reset input is bounded at 20 ns from the pin, which sets the
worst setup path. With the kick-cancelling comparators the same figures
read 0.935 and 50.331 ns at ss_cold and 0.453 and 50.126 ns at ff_hot (the
clean-clone `.ci/run` of commit ca8afea), inside the same rounded bounds of
5.0 and 54.5 ns, so the SDC was left as it is.

12 Run time after the model
===========================

With the model bench running the aperture and trip-point decks for its own
parameters, and those two benches gone from CI, the whole `make signoff` of
2026-12-23 took 38.1 minutes and 207 CPU-minutes on 8 cores: 25.6 minutes
for every row and 12.5 for the three planted faults, which signoff runs
after the rows. The model bench runs its six decks three at a time and
took 11 to 12 minutes a corner under load, set by the aperture deck; the
model fault reruns it at tt, and that run is the tail of the whole run.

The `.ci/run` on a clean clone of 2026-12-23 (commit ac546e4), on an idle
machine, took 30.6 minutes and 195 CPU-minutes: 24.1 minutes for the rows
and 5.7 for the faults of signoff/clockpipe.toml, with signoff/mdac_full.toml
beside it.

10.4 Longer model records
-------------------------

The make target model_long (long/model.toml, outside CI) runs the model
bench with a 2^16-sample coherent sine histogram, every comparator at its
in-place error plus 3 sigma and the measured ratios without draws, and a
2^14-point spectrum. Its run of 2026-12-23 took 11.1 minutes for the four
corners side by side and met every row of the configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - DNL of the sine histogram (LSB)
     - 0.182
     - 0.201
     - 0.189
     - 0.170
   * - INL of the sine histogram (LSB)
     - 0.138
     - 0.201
     - 0.127
     - 0.154
   * - SNDR, 2^14 points (dB)
     - 49.82
     - 49.73
     - 49.79
     - 49.76
   * - SFDR, 2^14 points (dB)
     - 68.1
     - 68.3
     - 67.5
     - 68.1

The sine histogram reads lower DNL than the CI ramp, which takes the worst
of eight draws of the capacitor ratios.

10.5 Linearity with the in-place thresholds
-------------------------------------------

With the trip points measured in place, the stage-1 comparators sit 1 to
2 mV inside their ideal thresholds at every corner, where the stiff bench
had put them 0.3 to 0.9 mV outside. The model moves each comparator 3
sigma further along its own error, so stage 1's thresholds moved from
about +-220 mV to about +-180 mV. With the ratio spreads then typed in
(0.228 % and 0.286 %), one of the eight seeded ratio draws, a stage-1 ratio
2.1 sigma high, put a code at +0.56 LSB of DNL, and the dnl row read 0.56
to 0.59 LSB at the four corners (sign-off run of 2026-12-24). Those spreads
came from the old ratio bench's reading instants and are four times the
forced-decision bench's 0.0556 % and 0.0785 % (section 7.4). The model bench
now takes the forced-decision spreads and the comparator sigma of the same
sign-off run, 6.40 mV. With them the same eight seeded draws read DNL
0.200 to 0.264 LSB and INL 0.179 to 0.234 LSB over the four corners (the
clean-clone `.ci/run` of commit ca8afea). The spreads are still typed in, and DNL and INL are still the
worst of eight draws rather than the 3-sigma corners of spreads drawn in
the same run (signoff/pending, model_spreads_same_run).

10.6 Spreads drawn in the same run, and the rows at 3 sigma
-----------------------------------------------------------

The model bench now draws its own mismatch at every corner, with fixed
seeds (measure/model.py). The forced-decision deck (benches/forced_pairs.sp)
holds stage 1 extracted, driven through 50 Ohm with its two comparators on
the input, and the half stage driven by stage 1 and loaded by stage 3, with
both stages' decisions forced. It runs once at nominal, for the model's
terms, and once for each of 20 seeds (bench seed + 1 to + 20), each about
43 s on one thread at tt. One deck of 24 comparators (benches/comparator_draws.sp,
seeded with the bench seed) bisects all 24 trip points at once, 11 halvings
of 0.1 to 0.3 V, in about 3 minutes. The ratio is the forced-decision step
over the VREFP - VREFN that the same conversions read, so a reference error
is not taken for a ratio error (finding R17); the model takes that
reference as its Vref.

The comparator deck failed twice before it ran. Its block is repeated by
renaming the nodes that end in _0, and the first names (inn_0_b) kept their
_0 in the middle, so every copy shared one node and the matrix was
singular; the nodes are now named inna_0, innb_0 and so on, with _0 last.
Then 13 halvings of 30 comparators at a 20 ps step took more than 12
CPU-minutes; at a 0.1 ns step and 11 halvings (0.1 mV) 24 comparators take
3 minutes. At tt (signoff sim of the model bench, 2026-12-24) their sigma
read 6.57 mV, against 6.15 mV from another seed of the same deck and
6.40 mV from the 30 samples of the comparator_offset bench. The deck's own
mean, -12 mV, is that of its 150 Ohm drive and preset, and the model takes
only its sigma: the systematic error is the in-place trip point.

The model bench's tt run read, over the 20 draws:

.. list-table::
   :header-rows: 1

   * - Figure
     - stage 1
     - half stage
   * - effective Cs/Cf sigma (%)
     - 0.0447
     - 0.0715
   * - offset at the input, mean (mV)
     - +0.618
     - -0.929
   * - offset at the input, sigma (mV)
     - 4.604
     - 3.715
   * - offset, mean +-3 sigma further from zero (mV)
     - +14.43
     - -12.07

The ratio sigmas agree with the 30 samples of the schematic run outside CI
(0.0556 and 0.0785 %). The stage-1 offset sigma does not: 4.60 mV against
3.07 mV there. Four runs of the same 20 seeds at tt (signoff sim of scratch
copies, 2026-12-24) scaled the kit's mismatch of one group of devices down
through its mult factor, which the kit's models use only in the mismatch
term, so that every other device kept its draw:

.. list-table::
   :header-rows: 1

   * - Mismatch scaled down
     - stage-1 offset sigma (mV)
   * - none (the model bench's draws)
     - 4.604
   * - the 31 devices of every comparator, by 100
     - 4.604
   * - the stage-1 OTA input pair, by 2
     - 3.566
   * - the other 48 devices of the stage-1 OTA, by 10
     - 2.931
   * - the 60 devices outside the OTA (switches, decode), by 10
     - 4.536

The comparators add nothing, the input pair about 3.4 mV and the rest of
the OTA about as much, and the switches under 1 mV. A control run without
the comparators on other draws read 3.11 mV, so the gap to the 30-sample
run is between sets of draws, which 20 draws resolve to about 16 %. Even a
matched pair would leave about 3 mV from the rest of the OTA, and 3 sigma
of that is 9 to 10 mV: the row needs the pair and the OTA's other devices
enlarged together, in the drawn core. The row mdac_offset_mismatch reads
the bench's figure and is listed in signoff/pending.

DNL, INL, SNDR and SFDR are judged at the 32 corners of five factors at
+-3 sigma: the stage-1 ratio, the stage-2 ratio, the ratios of stages 3 to
6 together, the stage-1 offset and the offsets of stages 2 to 6 together,
with every comparator at its in-place error and 3 sigma further along it.
DNL and INL come from the exact code widths of the model's static transfer
(tb/model_widths_tb.sv), SNDR and SFDR from the 4096-point sine at 0.99 of
full scale. At tt the worst DNL was 0.280 LSB, INL 0.202 LSB, SNDR
42.39 dB and SFDR 51.05 dB. Every corner whose two offset factors share a
sign read SNDR 42.4 to 42.9 dB and SFDR 51.0 to 52.8 dB, and every corner
whose offsets have opposite signs 49.4 to 49.6 dB and 67.5 to 69.9 dB; the
other three sign-off corners read alike (42.0 to 43.2 dB and 49.3 to
49.6 dB).
The offsets add at the input: 3 x 4.60 mV of stage 1 and 3 x 3.72 mV of
each later stage at half the weight of the one before make about 25 mV,
four LSB, and the sine at 0.99 of full scale (792 mV) then clips. The sndr
row is listed in signoff/pending with that figure. A seeded Monte Carlo of
1000 draws from the same spreads gave DNL 0.053 +- 0.023 LSB and INL
0.052 +- 0.018 LSB, mean + 3 sigma 0.122 and 0.105 LSB.

The model bench at each corner (signoff sim, 2026-12-24, one corner at a
time or three side by side) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stage-1 Cs/Cf sigma (%)
     - 0.0447
     - 0.0430
     - 0.0445
     - 0.0452
   * - half-stage Cs/Cf sigma (%)
     - 0.0715
     - 0.0703
     - 0.0710
     - 0.0723
   * - stage-1 offset, mean +-3 sigma (mV)
     - +14.43
     - +14.30
     - +13.81
     - +15.10
   * - half-stage offset, mean +-3 sigma (mV)
     - -12.07
     - -12.63
     - -11.66
     - -12.16
   * - comparator offset sigma, 24 comparators (mV)
     - 6.57
     - 6.84
     - 6.85
     - 6.33
   * - DNL, worst 3-sigma corner (LSB)
     - 0.280
     - 0.300
     - 0.285
     - 0.300
   * - INL, worst 3-sigma corner (LSB)
     - 0.202
     - 0.232
     - 0.208
     - 0.233
   * - SNDR, worst 3-sigma corner (dB)
     - 42.39
     - 42.20
     - 42.85
     - 42.03
   * - SFDR, worst 3-sigma corner (dB)
     - 51.05
     - 50.67
     - 51.91
     - 50.34
   * - DNL, Monte Carlo mean + 3 sigma (LSB)
     - 0.122
     - 0.135
     - 0.125
     - 0.138
   * - INL, Monte Carlo mean + 3 sigma (LSB)
     - 0.105
     - 0.133
     - 0.108
     - 0.126

Each corner's run took 13 to 16 minutes of wall time, three decks at a
time with other runs on the machine, and 39 to 46 CPU-minutes; the 21
forced-decision runs take about 15 of them (43 s each at tt) and the
comparator deck 3. A try at eight decks at a time, so that the model fault,
which reruns the bench alone at tt after the rows, would take the free
cores, was stopped in its clean-clone run: with the four corners and the
other benches beside them about 40 runs shared the 8 cores, 21 of the
machine's 23 GB were in use, and after 32 minutes the aperture and
trip-point decks, the bench's longest path at about 5 minutes alone, had
not finished. The bench runs three at a time again.

The first whole run stopped at the code widths: the width bench returns
one row a set, and the model passed it one row at a time to a reader that
wants all rows. It now passes all rows, and a test runs three sets through
the bench.

10.7 The model follows a resized capacitor
------------------------------------------

A copy of the sources with tests/faults/half_feedback_size.patch applied
(the Cf unit of each side of the half stage drawn 5.92 um long instead of
6.92 um) ran the whole model bench at tt (signoff sim, 2026-12-24). Against
the unpatched run of the same day, with the same seeds:

.. list-table::
   :header-rows: 1

   * - Figure
     - as designed
     - Cf resized
   * - half-stage Cs/Cf at nominal
     - 1.00017
     - 1.16495
   * - half-stage effective Cs/Cf sigma (%)
     - 0.0715
     - 0.0758
   * - half-stage offset sigma at the input (mV)
     - 3.715
     - 3.775
   * - stage-1 effective Cs/Cf sigma (%)
     - 0.0447
     - 0.0447
   * - DNL, worst 3-sigma corner (LSB)
     - 0.280
     - 1.044
   * - INL, worst 3-sigma corner (LSB)
     - 0.202
     - 3.298
   * - DNL, Monte Carlo mean + 3 sigma (LSB)
     - 0.122
     - 1.937

The smaller Cf draws a larger mismatch, as the kit scales it with one over
the square root of the area, and the printed spread rose by 6 %; the ratio
itself moved by 16.5 %, and DNL and INL with it. The same patch is the
planted fault of the dnl_typical row in CI.

10.8 The model match on the model's own terms
---------------------------------------------

model_match used to fit its own stage-1 terms to eight residue inputs,
taking the nominal 0.8 V for Vref; the model bench no longer runs that fit.
It now runs the forced-decision deck once and gives the model the model
bench's own stage-1 terms, Vref included, so that the row judges the
parameters that the linearity rows use. Over the 33 inputs and the six
inputs at and next to +-Vref/4 (+-0.199, +-0.200 and +-0.201 V, finding
R3) the largest difference read 0.292, 0.200, 0.257 and 0.109 mV at tt,
ss_cold, ss_hot and ff_hot (signoff sim of model_match, 2026-12-24),
against 0.054 to 0.091 mV with the old fit; at every corner the
transistors' D and the model's own D agreed at all six threshold inputs.

The bench also reads the settle and the memory of the previous residue
over the amplify phases of its 33-input run (measure/settling.py). At tt
the stage-1 settle read -9.7e-6 +- 3.1e-6 and the memory -2.4e-6 +-
1.3e-5, where the term that the model takes, the rest of the gain factor
after the OTA gain, reads +1.23e-4; at ss_cold and ff_hot the settle read
-4.9e-6 and -2.2e-5 against -2.75e-4 and -4.8e-5. The model's settle term
is therefore not settling, and it stays in signoff/pending. At ss_hot one
stage-1 tail still creeps 0.045 mV over the last 23 ns of its phase with a
51 ns time constant; the reader cannot fit it, and the bench prints that
instead of the two terms. The first run stopped the whole bench on it; no
figure takes the two terms, so the bench now prints the reason.
