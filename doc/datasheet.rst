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
`.ci/run` on a clean clone of 2026-12-24 (commit ca8afea), except the
model's rows (m), which come from the model bench at tt with its spreads
drawn in its own run, in the `.ci/run` on a clean clone of commit 181acc3
(section 6).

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
   * - DNL, worst 3-sigma corner of the spreads (LSB)
     - within 0.5
     - 0.280
     - m
   * - INL, worst 3-sigma corner of the spreads (LSB)
     - within 1
     - 0.202
     - m
   * - SNDR at 4.978 MHz, 0.99 of full scale, worst 3-sigma corner (dB)
     - at least 46
     - 42.39, unmet
     - m
   * - SFDR at 4.978 MHz, worst 3-sigma corner (dB, stretch)
     - at least 58
     - 51.05, unmet
     - m
   * - SNDR and SFDR at 4.978 MHz at the measured terms (dB)
     -
     - 49.69, 68.4
     - m
   * - sampled noise at the input, estimate from .noise (uV rms)
     -
     - 376
     - m
   * - model against the extracted stage-1 residue, 33 inputs (mV)
     - at most 2
     - 0.292
     - m, x

5 Corners
=========

Every row is judged at the four sign-off corners: tt (1.8 V, 25 C), ss_cold
(ss, 1.7 V, -40 C, high R and C), ss_hot (ss, 1.7 V, 85 C, high R and C) and
ff_hot (ff, 1.9 V, 85 C, low R and C). The table gives each figure of
the `.ci/run` on a clean clone of 2026-12-24 (commit ca8afea), except the
rows of the model bench (m, its mismatch rows and its trip-point and
aperture rows) and the model match, which come from the `.ci/run` on a
clean clone of commit 181acc3 (2026-12-24), in which the model bench draws
its spreads in its own run. Residue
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
   * - DNL, worst 3-sigma corner of the spreads (LSB), m
     - within 0.5
     - 0.280
     - 0.300
     - 0.285
     - 0.300
   * - INL, worst 3-sigma corner of the spreads (LSB), m
     - within 1
     - 0.202
     - 0.232
     - 0.208
     - 0.233
   * - SNDR near Nyquist, worst 3-sigma corner (dB), m
     - at least 46
     - 42.39
     - 42.20
     - 42.85
     - 42.03
   * - SFDR near Nyquist, worst 3-sigma corner (dB, stretch), m
     - at least 58
     - 51.05
     - 50.67
     - 51.91
     - 50.34
   * - SNDR at the measured terms (dB), m
     -
     - 49.69
     - 49.67
     - 49.67
     - 49.57
   * - SNDR without the noise estimate (dB), m
     -
     - 49.88
     - 49.85
     - 49.89
     - 49.81
   * - DNL, Monte Carlo of 1000 draws, mean + 3 sigma (LSB), m
     -
     - 0.122
     - 0.135
     - 0.125
     - 0.138
   * - INL, Monte Carlo of 1000 draws, mean + 3 sigma (LSB), m
     -
     - 0.105
     - 0.133
     - 0.108
     - 0.126
   * - stage-1 effective Cs/Cf sigma, 20 draws (%), x
     - at most 0.13
     - 0.0447
     - 0.0430
     - 0.0445
     - 0.0452
   * - half-stage effective Cs/Cf sigma, 20 draws (%), s
     - at most 0.26
     - 0.0715
     - 0.0703
     - 0.0710
     - 0.0723
   * - stage-1 MDAC offset at its input, mean +-3 sigma (mV), x
     - within 10
     - +14.43
     - +14.30
     - +13.81
     - +15.10
   * - half-stage MDAC offset at its input, mean +-3 sigma (mV), s
     - within 10
     - -12.07
     - -12.63
     - -11.66
     - -12.16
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
     - 190
     - 190
   * - model against the extracted stage-1 residue, 33 inputs and six at the thresholds (mV), m and x
     - at most 2
     - 0.292
     - 0.200
     - 0.257
     - 0.109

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
parameter (design notes 10.1 and 10.6): the forced-decision deck with
stage 1 extracted and driving the half stage (r, the closed-loop gain, Vos
and the VREFP - VREFN that the stages see, which the model takes as its
Vref), the two OTA loops (A and the amplify-phase noise), the sampling
networks (sampled noise), the in-place trip points (eH, eL and the flash
errors) and the aperture bench (t_a). The trip points come from four
positions, each driven as in the converter: stage 1 on the input, stage 2
behind stage 1, stage 3 behind stage 2, whose errors stand for stages 3 to
6, and the flash behind stage 6. The settling error e_s is the rest of the
closed-loop gain after A, not a reading of the settling (section 10).

The spreads are drawn in the same run with fixed seeds: 20 draws of the
forced-decision deck give the sigma of r and of Vos, referred to the stage
input, for stage 1 and for the half stage, and one deck of 24 comparators
gives the comparator offset sigma. DNL, INL, SNDR and SFDR are judged at
the 32 corners of five factors at +-3 sigma (stage-1 ratio, stage-2 ratio,
ratios of stages 3 to 6, stage-1 offset, offsets of stages 2 to 6), with
every comparator at its in-place error and 3 sigma further along it; each
row takes its worst corner. DNL and INL come from the exact code widths of
the model's static transfer, SNDR and SFDR from a coherent 4096-point sine
of 2039 cycles (4.978 MHz) at 0.99 of full scale. Beside them the bench
prints mean + 3 sigma of DNL and INL over a seeded Monte Carlo of 1000
draws from the same spreads, a figure and not a row.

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
195 mV at tt and ss_cold and 190 mV at ss_hot and ff_hot (the model
bench's runs of 2026-12-24; the sweep steps by 5 mV). At 200 mV the residue leaves that range, and at
210 mV codes go missing, as the 1.5-bit redundancy of Vref/4 (200 mV)
predicts.

A sine on transistors
---------------------

The make target sine (long/sine.toml, outside CI) converts a coherent sine
of 31 cycles in 64 samples (4.844 MHz) at -0.5 dBFS through the whole
converter, stage 1 extracted, as four ngspice runs of 16 samples side by
side that join into one record, and fits a sine to the codes. The ideal
8-bit quantiser is given the sampled inputs of the same record, and the
model the same inputs with the parameters of its own bench at that corner.
A 64-sample record of 31 cycles holds only 32 levels, so its quantisation
error is not white and the ideal quantiser reads 48 to 51 dB, against
49.9 dB for a long record at this amplitude: the three figures are read
against one another, not against 6.02 N + 1.76 dB. Runs: signoff sim of
long/sine.toml at tt and at ss_hot, 2026-12-24 (x), and the model bench at
the same corners on the same day (m).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - SINAD, transistors (dB), x
     - 50.56
     - 50.55
   * - SFDR, transistors (dB), x
     - 58.06
     - 56.55
   * - ENOB, transistors (bits), x
     - 8.107
     - 8.104
   * - SINAD, ideal 8-bit quantiser on the same inputs (dB)
     - 50.21
     - 49.95
   * - SFDR, ideal 8-bit quantiser (dB)
     - 54.66
     - 57.21
   * - SINAD, model on the same inputs (dB), m
     - 49.90
     - 49.64
   * - SFDR, model (dB), m
     - 58.85
     - 57.18
   * - power over the record (mW), x
     - 4.117
     - 3.858
   * - figure of merit P / (2^ENOB fs) (pJ per step), x
     - 1.49
     - 1.40

The transistors read 0.35 and 0.60 dB above the ideal quantiser. The
inputs are read at the fall of P1E, and a sine fit puts the converter's
codes 261 ps (tt) and 95 ps (ss_hot) later, about one LSB of the sine's
slope at tt: its codes differ from the ideal quantiser's by one LSB at 31
(tt) and 12 (ss_hot) of the 64 samples. The converter therefore quantises
the same sine at another phase, and on a record of 32 levels the
quantisation error depends on the phase by more than these differences.
Within that resolution the converter on transistors is an ideal 8-bit
quantiser at tt and ss_hot, and the model reads 0.66 and 0.91 dB below it.

7 Mismatch
==========

The MDAC and comparator spreads are drawn by the model bench in its own run
at every corner, with fixed seeds: 20 draws of the forced-decision deck,
with stage 1 extracted and in place, and one deck of 24 comparators. The
mismatch rows read them in CI (section 5 gives every corner). The
comparator offset row runs its own 30 samples at tt, and the in-place
trip-point run under mismatch and a 30-sample MDAC run on the schematic,
each MDAC alone, are the make target mismatch, outside CI.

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
   * - comparator offset sigma, 24 comparators (mV)
     -
     - 6.33 to 6.85
     - model bench at the four corners, `.ci/run` of commit 181acc3
   * - stage-1 effective Cs/Cf sigma (%)
     - at most 0.13
     - 0.0430 to 0.0452
     - model bench, 20 draws at each corner, `.ci/run` of commit 181acc3
   * - half-stage effective Cs/Cf sigma (%)
     - at most 0.26
     - 0.0703 to 0.0723
     - model bench, as above
   * - stage-1 MDAC offset at its input, mean +-3 sigma (mV)
     - within 10
     - +13.81 to +15.10, unmet
     - model bench, as above
   * - half-stage MDAC offset at its input, mean +-3 sigma (mV)
     - within 10
     - -11.66 to -12.63, unmet
     - model bench, as above
   * - stage-1 and half-stage Cs/Cf sigma, each MDAC alone (%)
     - at most 0.13 and 0.26
     - 0.0556 and 0.0785
     - mismatch_mdac, 30 samples at tt on the schematic, commit cd37781
   * - stage-1 and half-stage offset, each MDAC alone, mean +-3 sigma (mV)
     - within 10
     - -8.8 to +9.6 and -11.8 to +13.6
     - mismatch_mdac, as above
   * - worst in-place trip-point error, mean + 3 sigma (mV)
     - at most 80
     - 32.7
     - mismatch_trips, before the bias and clock repairs, not repeated

The capacitor-ratio rows were set so that 3 sigma of the ratio error moves
a stage-1 transition by at most 0.25 LSB. The ratio is the forced-decision
step over the VREFP - VREFN read by the same conversions, so that the
reference's own error is kept apart, and the capacitors alone give its
spread (clockpipe design notes, section 7.4). The stage-1 offset sigma
read 4.4 to 4.8 mV, against 3.07 mV for 30 other draws of the MDAC alone.
Runs of the same 20 draws with one group's mismatch scaled down put about
3.4 mV on the OTA's input pair, as much on its other devices, under 1 mV
on the switches and nothing on the comparators (design notes 10.6).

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
       instant 0.05 to 0.1 ns later. The model takes the measured skew, and
       at the measured terms its SNDR reads 49.57 to 49.69 dB with it.
   * - sndr (m)
     - at least 46 dB
     - 42.03 dB at ff_hot to 42.85 dB at ss_hot, worst 3-sigma corner
       (section 5)
     - no attempt yet. Where the stage-1 offset and the offsets of stages
       2 to 6 sit at 3 sigma with one sign they add to about 25 mV at the
       input, and the sine at 0.99 of full scale clips; with opposite signs
       the corners read 49.3 to 49.6 dB. It follows the two offset rows
       below (design notes 10.6). The stretch row sfdr reads 50.3 to
       51.9 dB by the same clipping.
   * - stage-1 MDAC offset (x)
     - within 10 mV
     - +13.81 to +15.10 mV at mean +-3 sigma (section 5)
     - no design attempt yet; 4.4 to 4.8 mV sigma at the input, about
       3.4 mV from the OTA's input pair and as much from its other devices
       (design notes 10.6). Next: the pair and the OTA's other devices
       enlarged together in the drawn core.
   * - half-stage MDAC offset (s)
     - within 10 mV
     - -11.66 to -12.63 mV at mean +-3 sigma (section 5)
     - 3.6 to 3.9 mV sigma of half-OTA offset at its input, one attempt
       recorded (design notes 7.2)
   * - model terms of settling, memory and swing (m)
     - not built
     - settle term back-solved, +1.23e-4 at tt
     - the settle read over the amplify phase (-9.7e-6 at tt) and the
       memory of the previous residue are printed by model_match; the model
       takes neither and holds one OTA gain (design review, finding R17)

The offset rows are the project's own budget under the specification's rows.
CI also takes longer than the 30 minutes it aims at (README, section 2).

11 Curves
=========

The curves below are drawn by scripts/plots.py (`make plots`) from the
typical-corner run folders of the `.ci/run` on a clean clone of 2026-12-24
(commit 181acc3).

.. figure:: residue_transfer.png

   Stage-1 residue and its error at the 33 inputs of the residue bench,
   extracted, tt, 10 MS/s (x).

.. figure:: ota_loop_gain.png

   Stage-1 OTA loop gain and phase in its feedback network with the next
   stage as load, balanced output, extracted, tt (x).

.. figure:: linearity.png

   DNL and INL of the model's exact code widths at tt, at the 3-sigma
   corner of the measured spreads with the worst DNL (m).

.. figure:: spectrum.png

   Output spectrum of the model at tt for a 4.978 MHz input at 0.99 of full
   scale, with the sampled-noise estimate from .noise (m).

.. figure:: mdac_full_layout.png

   Drawn stage-1 MDAC (layout/mdac_full.py, picture by
   layout/mdac_full_picture.py).
