.. ----------------------------------------------------------------------------
.. datasheet.rst  clockpipe 8-bit 10 MS/s pipelined ADC
.. ----------------------------------------------------------------------------

====================================================
clockpipe: 8-bit, 10 MS/s pipelined ADC on SKY130
====================================================

1 Description
=============

clockpipe is an 8-bit, 10 MS/s pipelined analog-to-digital converter for a
SKY130 microcontroller, built on the kit's 1.8 V devices only. Six 1.5-bit
stages and a 2-bit flash resolve 14 raw bits, and a correction logic adds
them into the 8-bit output word. There is no front-end sample-and-hold. The
stage-1 MDAC samples the input on its capacitors by bottom-plate sampling,
and its two comparators are strobed by the complement of the same early
phase (P1E) that opens the bottom-plate switch, so the sub-ADC and the MDAC
take the sample together. The 1.5-bit redundancy of +-200 mV at each
threshold absorbs the remaining skew, the comparator offsets and the
threshold errors.

Each stage is a flip-around MDAC (Cs = Cf) around a fully differential
folded-cascode OTA with switched-capacitor common-mode feedback. Stages 2 to
6 are one half-scaled stage used five times. The stage-1 MDAC is drawn and
its extraction is simulated in every converter figure below.

Every figure in this datasheet names the run that made it and its source:
the model (m), the schematic (s), or the extracted stage-1 layout inside
schematic blocks (x).

2 Ports
=======

The analog top level (cells/clockpipe.spice) and the correction logic
(rtl/clockpipe_correction.sv) have the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, one supply
   * - INP, INN
     - input
     - differential input, 1.6 Vpp full scale around 0.85 V
   * - VREFP, VREFN, VCM
     - input
     - 1.25 V, 0.45 V and 0.85 V references
   * - IBIAS
     - input
     - 10 uA at 10 MS/s, 20 uA at 20 MS/s
   * - CLK
     - input
     - sample clock; stage 1 samples while it is high
   * - H1..H6, L1..L6
     - output
     - stage decisions, code b = H + L
   * - F1..F3
     - output
     - flash thermometer code
   * - CLKD
     - output
     - buffered phase 1, clock of the correction logic
   * - clkd, rst_n
     - logic input
     - correction logic clock and asynchronous reset, active low
   * - h[5:0], l[5:0], f[2:0]
     - logic input
     - stage and flash decisions
   * - dout[7:0]
     - logic output
     - output word, offset binary

3 Operating conditions
======================

The converter is specified over the conditions below. The four sign-off
corners and the six crossings of section 8 cover their ends.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - -40 to 85 C
   * - full scale
     - 1.6 Vpp differential (+-0.4 V per side), LSB 6.25 mV
   * - references
     - VREFP 1.25 V, VREFN 0.45 V (Vref 0.8 V differential), VCM 0.85 V, each through 20 Ohm
   * - bias current
     - 10 uA at 10 MS/s; every OTA current scales with it
   * - sample rate
     - 10 MS/s (20 MS/s at 20 uA, stretch)

4 Normal operation
==================

4.1 Transfer
------------

The word is offset binary, DOUT = sum of b_k 2^(7-k) over k = 1..6, plus
the flash code f, with b_k = H_k + L_k. With ideal stages it equals
floor(128 (Vin/Vref + 1)), clipped to 0..255, which the self-checking bench
of section 9 compares word by word.

4.2 Timing and latency
----------------------

Stage 1 samples at the fall of P1E in cycle n, where cycle n starts at the
n-th rise of CLKD. Odd stages and the flash decide just after a CLKD fall,
even stages just before a CLKD rise. The correction logic captures odd
stages and the flash on the rise of CLKD and even stages on its fall, and
holds the word of the sample of cycle n on DOUT from CLKD rise n + 5 to rise
n + 6. The decision times measured on the transistors set the logic's input
delays (section 9).

The decision times below are the latest settling of any stage or flash bit
after the CLKD fall that starts its decision, over the 16 judged samples of
the convert bench (x, the `.ci/run` of section 4.3). Even stages are
counted from the CLKD fall half a cycle before the rise that they precede.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - odd stages and flash, after the CLKD fall (ns)
     - 0.613
     - 0.935
     - 0.825
     - 0.453
   * - even stages, after the CLKD fall before (ns)
     - 50.190
     - 50.331
     - 50.283
     - 50.126
   * - latency, sample to word (CLKD cycles)
     - 5
     - 5
     - 5
     - 5

4.3 Performance at typical
--------------------------

The table gives the converter at tt (1.8 V, 25 C, 10 MS/s) in the
`.ci/run` on a clean clone of 2026-12-24 (commit ca8afea).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Source
   * - stage-1 residue error at 10 MS/s (% of full scale)
     - at most 0.3
     - 0.089
     - x
   * - stage-1 residue error at 20 MS/s (% of full scale, stretch)
     - at most 0.3
     - 0.091
     - x
   * - stage-1 OTA DC gain over +-0.4 V per side (dB)
     - at least 63
     - 84.2
     - x
   * - stage-1 loop phase margin (degrees)
     - at least 60
     - 84.1
     - x
   * - largest code error over 16 DC inputs (LSB)
     - at most 1
     - 0.000
     - x
   * - power from supply, references and bias (mW)
     - at most 5
     - 4.12
     - x
   * - DNL (LSB)
     - within 0.5
     - 0.200
     - m
   * - INL (LSB)
     - within 1
     - 0.180
     - m
   * - SNDR at 4.978 MHz (dB)
     - at least 46
     - 49.68
     - m
   * - SFDR at 4.978 MHz (dB, stretch)
     - at least 58
     - 68.5
     - m
   * - sampled noise at the input, estimate from .noise (uV rms)
     -
     - 376
     - m
   * - model against the extracted stage-1 residue, 33 inputs (mV)
     - at most 2
     - 0.061
     - m, x

5 Corners
=========

Every row is judged at the four sign-off corners: tt (1.8 V, 25 C), ss_cold
(ss, 1.7 V, -40 C, high R and C), ss_hot (ss, 1.7 V, 85 C, high R and C) and
ff_hot (ff, 1.9 V, 85 C, low R and C). The table gives each figure of
the `.ci/run` on a clean clone of 2026-12-24 (commit ca8afea). Residue
figures are read 0.5 ns before the next stage samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stage-1 residue error, 10 MS/s (% FS), x
     - at most 0.3
     - 0.089
     - 0.069
     - 0.075
     - 0.101
   * - stage-1 residue error, 20 MS/s (% FS, stretch), x
     - at most 0.3
     - 0.091
     - 0.067
     - 0.095
     - 0.108
   * - stage-1 output move, mid-phase to 3 ns before the end (% FS), x
     - at most 0.02
     - 0.0058
     - 0.0061
     - 0.0054
     - 0.0055
   * - stage-2 output move, mid-phase to 3 ns before the end (% FS), s
     - at most 0.02
     - 0.0036
     - 0.0032
     - 0.0031
     - 0.0040
   * - OTA DC gain over +-0.4 V per side (dB), x
     - at least 63
     - 84.2
     - 83.0
     - 73.7
     - 83.0
   * - stage-1 loop phase margin (degrees), x
     - at least 60
     - 84.1
     - 84.6
     - 85.0
     - 83.7
   * - half-stage loop phase margin, stage and flash load (degrees), s
     - at least 60
     - 85.6
     - 87.7
     - 86.8
     - 85.1
   * - common-mode loop phase margin, full and half (degrees), x and s
     - at least 45
     - 97.4
     - 99.0
     - 97.8
     - 96.9
   * - stage-1 booster crossover over closed-loop bandwidth, x
     - at least 1
     - 1.59
     - 1.62
     - 1.47
     - 1.54
   * - stage-1 booster phase margin (degrees), x
     - at least 45
     - 51.1
     - 49.3
     - 52.2
     - 52.5
   * - half-stage booster crossover over closed-loop bandwidth, s
     - at least 1
     - 2.20
     - 2.31
     - 1.92
     - 2.19
   * - half-stage booster phase margin (degrees), s
     - at least 45
     - 54.3
     - 51.8
     - 54.5
     - 56.5
   * - start-up from a supply ramp (cycles), x
     - at most 20
     - 2
     - 3
     - 2
     - 2
   * - comparator offset sigma, 30 samples (mV), s
     - at most 20
     - 6.40
     -
     -
     -
   * - largest code error, 16 inputs (LSB), x
     - at most 1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - power (mW), x
     - at most 5 at tt
     - 4.12
     -
     -
     -
   * - stage and flash codes never seen, x
     - 0
     - 0
     - 0
     - 0
     - 0
   * - in-place trip-point error, four positions (mV), x
     - at most 20
     - 4.5
     - 11.9
     - 5.8
     - 14.3
   * - comparator to MDAC aperture skew (ns), x
     - at most 0.5
     - 0.465
     - 0.807
     - 0.674
     - 0.399
   * - input switch resistance (Ohm), s
     - at most 300
     - 139.5
     - 270.4
     - 200.3
     - 109.6
   * - stage-1 tracking error, 4.375 MHz full-scale sine (LSB at the input), x
     - at most 0.25
     - 0.104
     - 0.118
     - 0.104
     - 0.107
   * - stage-to-stage switch resistance (Ohm), s
     - at most 1500
     - 645
     - 1244
     - 928
     - 504
   * - shortest non-overlap gap (ns), s
     - 1.5 to 3
     - 2.16
     - 2.66
     - 2.87
     - 1.86
   * - early-phase lead (ns), s
     - 0.3 to 0.6
     - 0.433
     - 0.468
     - 0.563
     - 0.396
   * - DNL, comparators at 3 sigma (LSB), m
     - within 0.5
     - 0.200
     - 0.240
     - 0.264
     - 0.226
   * - INL (LSB), m
     - within 1
     - 0.180
     - 0.234
     - 0.179
     - 0.228
   * - SNDR near Nyquist, sampled noise estimated from .noise (dB), m
     - at least 46
     - 49.68
     - 49.67
     - 49.66
     - 49.57
   * - SFDR near Nyquist (dB, stretch), m
     - at least 58
     - 68.5
     - 69.2
     - 68.8
     - 68.1
   * - SNDR without the noise estimate (dB), m
     -
     - 49.86
     - 49.85
     - 49.89
     - 49.82
   * - sampled noise at the input, estimate from .noise (uV rms), m
     -
     - 376
     - 365
     - 402
     - 423
   * - largest threshold error that keeps every code (mV), m
     - 180 to 220
     - 195
     - 195
     - 195
     - 190
   * - model against the extracted stage-1 residue, 33 inputs (mV), m and x
     - at most 2
     - 0.061
     - 0.054
     - 0.091
     - 0.080

The fast and cold crossing (ff, 1.9 V, -40 C, low R and C) is held by four
rows at ff_hot with the temperature at -40 C: non-overlap gap 1.575 ns,
early-phase lead 0.318 ns, stage-1 residue error 0.116 % and stage-2
residue error 0.095 % (x). Read before the next stage samples, the extracted
stage-1 transfer is a straight line to about 0.03 mV rms at every corner, and
the model, which holds one gain for the whole swing, meets it within
0.1 mV.

The in-place trip-point row judges every comparator where the converter
uses it. The table gives the largest error of each position over its
comparators, from the model bench of the same run (x). Stage 3's errors
stand for stages 3 to 6 in the model.

.. list-table::
   :header-rows: 1

   * - Position, largest error (mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stage 1 on the input
     - 1.5
     - 0.9
     - 1.5
     - 2.0
   * - stage 2 behind stage 1
     - 4.5
     - 3.2
     - 5.0
     - 8.1
   * - stage 3 behind stage 2
     - 2.1
     - 7.6
     - 2.7
     - 6.2
   * - flash behind stage 6
     - 3.9
     - 11.9
     - 5.8
     - 14.3

6 Model
=======

The real-number model (rtl/clockpipe_model.sv) is written as the stage
equations. Each stage decides H = Vin > Vref/4 + eH and L = Vin > -Vref/4 +
eL, D = H + L - 1, and its residue is

    Vout = (1 - e_s) ((1 + r) Vin - D r Vref) / (1 + (1 + r + p)/A) + Vos

with r = Cs/Cf, p the summing-node parasitic over Cf, A the OTA DC gain,
e_s the settling error and Vos the output offset. The stage-1 comparators
see Vin + t_a dVin/dt, t_a being the aperture skew. The sampled noise is an
estimate from .noise, added at the input as a seeded normal draw.

At each corner the model bench runs its own block decks for every
parameter (design notes 10.1): the residue at eight inputs (r, the
closed-loop gain and Vos of stage 1 and the half stage), the two OTA loops
(A and the amplify-phase noise), the sampling networks (sampled noise), the
in-place trip points (eH, eL and the flash errors) and the aperture bench
(t_a). The trip points come from four positions, each driven as in the
converter: stage 1 on the input, stage 2 behind stage 1, stage 3 behind
stage 2, whose errors stand for stages 3 to 6, and the flash behind stage 6.
The spreads are typed in from the mismatch runs: comparator offset sigma
6.40 mV (comparator_offset in CI) and effective Cs/Cf sigma 0.0556 % (stage
1) and 0.0785 % (half stage) from the forced-decision bench of section 7,
which runs outside CI. For DNL and INL every comparator sits at its in-place error plus
3 sigma on the side of that error, and the ratios of the six stages are
drawn eight times from their measured spreads with fixed seeds, the worst
draw being reported. DNL and INL come from a slow ramp of 80 samples a
code, SNDR and SFDR from a coherent 4096-point sine of 2039 cycles
(4.978 MHz) at 0.99 of full scale.

Longer records run outside CI as the make target model_long (run of
2026-12-23, m): a 2^16-sample sine histogram with the comparators at 3
sigma gives DNL of at most 0.201 LSB and INL of at most 0.201 LSB over the
four corners, and a 2^14-point spectrum gives SNDR of at least 49.73 dB and
SFDR of at least 67.5 dB (design notes 10.4). That run came before the
trip points were measured in place and before the model's spreads were
corrected, and was not repeated.

The model's threshold-error sweep moves both thresholds of stages 1 and 2
by the same error and runs a ramp at 16 points a code. With the corner's
parameters every code holds and every residue stays within +-Vref (or
within the peak that a full-scale input reaches at zero error) up to
195 mV at every corner. At 200 mV the residue leaves that range, and at
210 mV codes go missing, as the 1.5-bit redundancy of Vref/4 (200 mV)
predicts.

7 Mismatch
==========

The mismatch rows run on the schematic at tt with 30 fixed-seed samples.
The comparator offset runs in CI; the MDAC and in-place trip-point runs are
the make target mismatch, outside CI, because of their run time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - comparator offset sigma at +Vref/4 (mV)
     - at most 20
     - 6.40
     - comparator_offset, 30 samples at tt, in CI
   * - stage-1 effective Cs/Cf sigma (%)
     - at most 0.13
     - 0.0556
     - mismatch_mdac, 30 samples at tt, commit cd37781
   * - half-stage effective Cs/Cf sigma (%)
     - at most 0.26
     - 0.0785
     - mismatch_mdac, 30 samples at tt, commit cd37781
   * - stage-1 MDAC offset at its input, mean +-3 sigma (mV)
     - within 10
     - -8.8 to +9.6
     - mismatch_mdac, 30 samples at tt, commit cd37781
   * - half-stage MDAC offset at its input, mean +-3 sigma (mV)
     - within 10
     - -11.8 to +13.6, unmet
     - mismatch_mdac, 30 samples at tt, commit cd37781
   * - worst in-place trip-point error, mean + 3 sigma (mV)
     - at most 80
     - 32.7
     - mismatch_trips, before the bias and clock repairs, not repeated

The capacitor-ratio rows were set so that 3 sigma of the ratio error moves
a stage-1 transition by at most 0.25 LSB. The ratio is taken from the
difference of the residues at D = 0 and D = +-1 at one input, read before
the next stage samples, and the capacitors alone give its spread (clockpipe
design notes, section 7.4). The model takes these spreads as typed-in
constants. The earlier 0.228 and 0.286 %, read at the next stage's
sampling edge, overstated the ratio error four times.

The worst in-place trip-point run under mismatch drives each comparator
from a 50 Ohm source, as the first trip-point bench did, so it gives the
spread of the thresholds but not their place behind an OTA (section 5).

8 Crossings
===========

Every block bench ran once at the six crossings that the specification's
ranges allow (ff at 1.7 V and 85 C; ff at 1.9 V and -40 C; ss at 1.7 V and
-40 C with low R and C; ff at 1.9 V and 85 C with high R and C; tt with high
and with low R and C). doc/crossings_table.rst holds every figure. Every
figure met its row except the aperture skew, 0.629 ns at ss, 1.7 V, -40 C
with low R and C. Those runs were made on commit ac546e4 (2026-12-23),
before the settling repairs and the comparators' kick cancellation, and
were not repeated. The fast and cold crossing is held in CI by four rows
at ff_hot with the temperature at -40 C.

9 Correction logic
==================

The correction logic is checked around the model and goes through the
kit's stock OpenROAD flow (sky130hd, slow and fast corners with a 5 %
derate, clock at 100 ns).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - words that differ from the ideal quantiser, self-checking bench
     - 0
     - 0
   * - words compared
     - at least 1000
     - 4098
   * - unknown output bits after reset, Icarus
     - 0
     - 0
   * - worst setup slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 18.60
   * - worst hold slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.144
   * - detailed-routing violations
     - 0
     - 0

The self-checking bench drives the correction logic from the model with
ideal MDACs and seeded comparator threshold errors of up to +-150 mV, which
digital correction must remove exactly, over 4096 seeded inputs and both
ends of the range. The flow's input delays come from the decision times of
section 4.2 plus 4 ns, and the word is read on the CLKD fall with a 10 ns
budget for the receiving register. The worst setup path is the reset
release, bounded at 20 ns.

10 Rows not met
===============

The rows and parts below stand in signoff/pending with their best figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Attempts and reason
   * - aperture_skew (x)
     - at most 0.5 ns
     - 0.808 ns at ss_cold, 0.674 ns at ss_hot (model bench, section 5)
     - four switch, driver and strobe attempts (design notes 1.2), of which
       attempts 1, 2 and 4 were rerun on the present comparator (0.627,
       0.530 and 0.778 ns at ss_cold). The MDAC's lead is the sampling
       network's lag behind the input, which a strobe taken from P1E cannot
       match, and the comparators' kick-cancelling devices moved their
       instant 0.05 to 0.1 ns later. The model takes the measured skew and
       meets SNDR with it.
   * - model spreads drawn in the same run (m)
     - not built
     - typed-in spreads: comparator 6.40 mV, Cs/Cf 0.0556 and 0.0785 %
     - the next piece of work on the model (design notes 10.5)
   * - half-stage MDAC offset (s)
     - within 10 mV
     - -11.8 to +13.6 mV
     - 4.2 mV sigma of half-OTA offset at its input, one attempt recorded
       (design notes 7.2)

The offset row is the project's own budget under the specification's rows.
CI also takes longer than the 30 minutes it aims at (README, section 2).

11 Curves
=========

The curves below are drawn by scripts/plots.py (`make plots`) from the
typical-corner run folders of the `.ci/run` on a clean clone of 2026-12-23
(commit b4a7ccb).

.. figure:: residue_transfer.png

   Stage-1 residue and its error at the 33 inputs of the residue bench,
   extracted, tt, 10 MS/s (x).

.. figure:: ota_loop_gain.png

   Stage-1 OTA loop gain and phase in its feedback network with the next
   stage as load, balanced output, extracted, tt (x).

.. figure:: linearity.png

   DNL and INL of the model's histogram at tt, comparators at their
   in-place error plus 3 sigma, worst of the eight ratio draws (m).

.. figure:: spectrum.png

   Output spectrum of the model at tt for a 4.978 MHz input at 0.99 of full
   scale, with the sampled-noise estimate from .noise (m).

.. figure:: mdac_full_layout.png

   Drawn stage-1 MDAC (layout/mdac_full.py, picture by
   layout/mdac_full_picture.py).
