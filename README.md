# clockpipe

clockpipe is an 8-bit, 10 MS/s pipelined ADC for SKY130, built on 1.8 V
devices only. Six 1.5-bit stages and a 2-bit flash resolve 14 raw bits, and
the correction logic adds them into an 8-bit word five clock cycles after the
sample. There is no front-end sample-and-hold. Stage 1 samples the input on
its MDAC capacitors with bottom-plate sampling, and its two comparators are
strobed by the complement of the same early phase (P1E) that opens the
bottom-plate switch, so sub-ADC and MDAC take the sample together. The 1.5-bit
redundancy of ±200 mV absorbs the remaining skew, offsets and threshold
errors.

Each stage is a flip-around MDAC (Cs = Cf) around a fully differential
folded-cascode OTA with switched-capacitor common-mode feedback, plus two
StrongARM comparators with SR latches. Stages 2 to 6 are one half-scaled stage
used five times. A non-overlapping clock generator drives the
transmission-gate switches, a resistor ladder gives the comparator
thresholds, and one bias block mirrors IBIAS into every OTA, so every OTA
current scales with the sample rate.

## 1 Block diagram

```
            VREFP VREFN VCM           IBIAS            CLK
                 |                      |               |
          reference_ladder            bias       clock_generator
           taps 0.65..1.05 V      VBN VBP VCMX    P1 P1E P2 P2E  CLKD
                 |                      |               |         |
  INP/INN --> stage 1 --> stage 2 --> ... --> stage 6 --> flash   |
             (stage_full) (stage_half x5)          (3 comparators |
                 |           |                  |   + dummy load) |
                H1 L1       H2 L2   ...        H6 L6    F1..F3    |
                 +-----------+------------------+---------+-------+
                                      |
                     clockpipe_correction (SystemVerilog)
                     delay alignment, adder, reset -> DOUT[7:0]
```

The analog top level is cells/clockpipe.spice with these ports.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, 1.6 Vpp full scale around 0.85 V |
| VREFP, VREFN, VCM | input | 1.25 V, 0.45 V and 0.85 V references |
| IBIAS | input | 10 uA at 10 MS/s, 20 uA at 20 MS/s |
| CLK | input | sample clock, stage 1 samples while it is high |
| H1..H6, L1..L6 | output | stage decisions, b = H + L |
| F1..F3 | output | flash thermometer code |
| CLKD | output | buffered copy of phase 1 for the correction logic |

The correction logic (rtl/clockpipe_correction.sv) captures odd-stage and
flash bits on the rise of CLKD and even-stage bits on its fall, half a cycle
after each settles, and forms DOUT = sum of b_k 2^(7-k) over k = 1..6, plus f.

## 2 Results

The stage-1 MDAC is drawn (layout/mdac_full.py, picture in
doc/mdac_full_layout.png). Its OTA, its CMFB and its network of capacitors,
switches and decode are drawn leaves, and mdac_full joins them. In the
`.ci/run` on a clean clone of 2026-12-24 (commit ca8afea),
signoff/mdac_full.toml ended in SIGNOFF PASS: the drawn block was clean in
KLayout and Magic DRC, matched its schematic in netgen LVS (113 devices, 25
ports, 38,596 um2, 2.48 pF of extracted wiring), met its residue row at the
four corners, and the planted layout fault was caught by LVS. Every bench
simulates the extracted stage-1 cells: Magic's extraction, with the
parallel fingers of each transistor joined as one instance
(scripts/merge_fingers.py) and every wire capacitance kept. A figure marked
x comes from a bench with the extracted stage-1 cells, s from the schematic
alone, and m from the model.

The table gives the figures of that `.ci/run` (corners tt: 1.8 V, 25 C;
ss_cold: 1.7 V, -40 C; ss_hot: 1.7 V, 85 C; ff_hot: 1.9 V, 85 C). Its
signoff/clockpipe.toml ended in SIGNOFF OPEN with only the aperture skew
row of signoff/pending open, and its three planted circuit and logic
faults were caught. The rows of the model bench (the m rows, the mismatch
rows, the trip-point and aperture rows) and the model match come instead
from the `.ci/run` on a clean clone of 2026-12-24 (commit 181acc3), in
which the model bench draws its spreads in its own run; its
signoff/clockpipe.toml ended in SIGNOFF OPEN with the sndr row and the two
MDAC offset rows open beside the aperture skew, all in signoff/pending, and
its three planted faults were caught. Residue figures are read 0.5 ns before the next stage
samples (design notes 8.2), and so is convert's input. convert's 16
inputs sit at code centres, so a right code reads an error of 0.000 and a
wrong one at least 1 LSB (design notes 5.5).

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| stage-1 residue error, 10 MS/s (% FS), x | residue | <= 0.3 | 0.089 | 0.069 | 0.075 | 0.101 |
| stage-1 residue error, 20 MS/s (% FS, stretch), x | residue | <= 0.3 | 0.091 | 0.067 | 0.095 | 0.108 |
| stage-1 output move, mid-phase to 3 ns before the end (% FS), x | residue | <= 0.02 | 0.0058 | 0.0061 | 0.0054 | 0.0055 |
| stage-2 output move, mid-phase to 3 ns before the end (% FS), s | residue | <= 0.02 | 0.0036 | 0.0032 | 0.0031 | 0.0040 |
| OTA DC gain over +-0.4 V per side (dB), x | ota_loop | >= 63 | 84.2 | 83.0 | 73.7 | 83.0 |
| stage-1 loop phase margin (degrees), x | ota_loop | >= 60 | 84.1 | 84.6 | 85.0 | 83.7 |
| half-stage loop phase margin, stage and flash load (degrees), s | half_loop | >= 60 | 85.6 | 87.7 | 86.8 | 85.1 |
| common-mode loop phase margin, full and half (degrees), x and s | cm_loop | >= 45 | 97.4 | 99.0 | 97.8 | 96.9 |
| stage-1 booster crossover over closed-loop bandwidth, x | booster | >= 1 | 1.59 | 1.62 | 1.47 | 1.54 |
| stage-1 booster phase margin (degrees), x | booster | >= 45 | 51.1 | 49.3 | 52.2 | 52.5 |
| half-stage booster crossover over closed-loop bandwidth, s | booster | >= 1 | 2.20 | 2.31 | 1.92 | 2.19 |
| half-stage booster phase margin (degrees), s | booster | >= 45 | 54.3 | 51.8 | 54.5 | 56.5 |
| start-up from a supply ramp (cycles), x | startup | <= 20 | 2 | 3 | 2 | 2 |
| comparator offset sigma, 30 samples (mV), s | comparator_offset | <= 20 | 6.40 |  |  |  |
| largest code error, 16 inputs (LSB), x | convert | <= 1 | 0.000 | 0.000 | 0.000 | 0.000 |
| power (mW), x | convert | <= 5 at tt | 4.12 |  |  |  |
| stage and flash codes never seen, x | convert | 0 | 0 | 0 | 0 | 0 |
| in-place trip-point error, four positions (mV), x | model | <= 20 | 4.5 | 11.9 | 5.8 | 14.3 |
| comparator to MDAC aperture skew (ns), x | model | <= 0.5 | 0.465 | 0.807 | 0.674 | 0.399 |
| input switch resistance (Ohm), s | switches | <= 300 | 139.5 | 270.4 | 200.3 | 109.6 |
| stage-1 tracking error, 4.375 MHz full-scale sine (LSB at the input), x | tracking | <= 0.25 | 0.104 | 0.118 | 0.104 | 0.107 |
| stage-to-stage switch resistance (Ohm), s | switches | <= 1500 | 645 | 1244 | 928 | 504 |
| shortest non-overlap gap (ns), s | clock_timing | 1.5 to 3 | 2.16 | 2.66 | 2.87 | 1.86 |
| early-phase lead (ns), s | clock_timing | 0.3 to 0.6 | 0.433 | 0.468 | 0.563 | 0.396 |
| DNL, worst 3-sigma corner of the spreads (LSB), m | model | within 0.5 | 0.280 | 0.300 | 0.285 | 0.300 |
| INL, worst 3-sigma corner of the spreads (LSB), m | model | within 1 | 0.202 | 0.232 | 0.208 | 0.233 |
| SNDR near Nyquist, worst 3-sigma corner (dB), m | model | >= 46 | 42.39 | 42.20 | 42.85 | 42.03 |
| SFDR near Nyquist, worst 3-sigma corner (dB, stretch), m | model | >= 58 | 51.05 | 50.67 | 51.91 | 50.34 |
| SNDR at the measured terms, sampled noise estimated from .noise (dB), m | model | | 49.69 | 49.67 | 49.67 | 49.57 |
| DNL and INL, Monte Carlo of 1000 draws, mean + 3 sigma (LSB), m | model | | 0.122, 0.105 | 0.135, 0.133 | 0.125, 0.108 | 0.138, 0.126 |
| stage-1 effective Cs/Cf sigma, 20 draws (%), x | model | <= 0.13 | 0.0447 | 0.0430 | 0.0445 | 0.0452 |
| half-stage effective Cs/Cf sigma, 20 draws (%), s | model | <= 0.26 | 0.0715 | 0.0703 | 0.0710 | 0.0723 |
| stage-1 MDAC offset at its input, mean +-3 sigma (mV), x | model | +-10 | +14.43 | +14.30 | +13.81 | +15.10 |
| half-stage MDAC offset at its input, mean +-3 sigma (mV), s | model | +-10 | -12.07 | -12.63 | -11.66 | -12.16 |
| largest threshold error that keeps every code (mV), m | model | 180 to 220 | 195 | 195 | 190 | 190 |
| model against the extracted stage-1 residue, 33 inputs (mV), m and x | model_match | <= 2 | 0.292 | 0.200 | 0.257 | 0.109 |
| logic: words that differ from the ideal quantiser (of 4098) | logic_bench | 0 | 0 | | | |
| logic: unknown output bits after reset | logic_reset | 0 | 0 | | | |
| logic: worst setup and hold slack, slow and fast (ns) | flow | >= 0 | 18.60, 0.144 | | | |
| logic: detailed-routing violations | flow | 0 | 0 | | | |

The fast and cold crossing (ff devices, 1.9 V, -40 C, low R and C) is held
by four rows at ff_hot with the temperature at -40 C: non-overlap gap
1.575 ns (at least 1.5), early-phase lead 0.318 ns (at least 0.3), stage-1
residue error 0.116 % and stage-2 residue error 0.095 % (each at most 0.3),
the residue figures with stage 1 extracted (the same run).

Every block bench also ran once at the six corner crossings that the
specification's ranges allow (`make crossings`, runs of 2026-12-23 with
stage 1 extracted, table in doc/crossings_table.rst). Every figure there
met its row except the aperture skew, 0.629 ns at ss, 1.7 V, -40 C with
low R and C, which the aperture_skew row of signoff/pending covers. Those
runs were made on commit ac546e4, before the boosters, the output reset,
the input switches, the residue read instant and the comparators' kick
cancellation changed, and were not repeated since.

A figure marked m comes from the real-number model (rtl/clockpipe_model.sv)
in Icarus, with every parameter taken from block decks that the model bench
runs at the same corner with stage 1 extracted (design notes 10.1); its
sampled noise is an estimate from .noise. doc/datasheet.rst gives the
model's equations, its runs and its curves.

### Comparators in place

Each sub-ADC comparator is judged where the converter uses it: stage 1 on
the input through the bench's 50 Ohm source, stage 2 behind stage 1's OTA,
stage 3 behind stage 2 (for stages 3 to 6), and the flash behind stage 6
with its dummy sampling network, all 15 comparators on the reference
ladder. The table gives the largest trip-point error of each position from
the model bench of the same `.ci/run`. The model takes each stage's errors
from its own position. Before the comparator carried its kick-cancelling
devices the same decks read up to 46.6, 60.1 and 129.1 mV behind stage 1,
behind a half stage and at the flash (design notes 2.2).

| position, largest error (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| stage 1 on the input | 1.5 | 0.9 | 1.5 | 2.0 |
| stage 2 behind stage 1 | 4.5 | 3.2 | 5.0 | 8.1 |
| stage 3 behind stage 2 | 2.1 | 7.6 | 2.7 | 6.2 |
| flash behind stage 6 | 3.9 | 11.9 | 5.8 | 14.3 |

The aperture skew misses its 0.5 ns budget at ss_cold and ss_hot and stands
in signoff/pending, with four attempts recorded in the row's out_of_reach
(design notes 1.2). The fourth, a strobe from P1E through a high-threshold
inverter, showed that the MDAC's lead is the sampling network's lag behind
the input, which no strobe taken from P1E can match. The kick-cancelling
devices load the strobes and moved the comparators' instant 0.05 to 0.1 ns
later (0.713 ns at ss_cold before). Attempts 1, 2 and 4, rerun on the
present comparator, read 0.627, 0.530 and 0.778 ns at ss_cold. The model
takes the measured skew, and at the measured terms its SNDR reads 49.57 to
49.69 dB with it.

### Mismatch

The model bench draws its own mismatch at every corner with fixed seeds:
20 runs of the forced-decision deck (benches/forced_pairs.sp, stage 1
extracted and driving the half stage, both stages' decisions forced) and
one deck of 24 comparators (benches/comparator_draws.sp). The ratio and
offset rows of both MDACs read the spreads that it prints, and the model
judges DNL, INL, SNDR and SFDR at the 32 corners of those spreads at +-3
sigma, with a seeded Monte Carlo of 1000 draws printed beside them (table
above; design notes 10.6). The ratio is the forced-decision step over the
VREFP - VREFN read by the same conversions. In place, the stage-1 offset
sigma reads 4.4 to 4.8 mV at the input, so mdac_offset_mismatch misses, and
the offsets of stage 1 and of stages 2 to 6 at 3 sigma with one sign add to
about 25 mV at the input, where the sndr row's sine at 0.99 of full scale
clips. Both, and the half-stage offset, stand in signoff/pending.

long/mismatch.toml (`make mismatch`, outside CI) keeps the 30-sample
schematic run of each MDAC alone and the in-place trip points under
mismatch:

| figure | limit | result | run |
|---|---|---|---|
| stage-1 and half-stage effective Cs/Cf sigma, each MDAC alone (%) | <= 0.13, <= 0.26 | 0.0556, 0.0785 | mismatch_mdac, commit cd37781 |
| stage-1 and half-stage offset, each MDAC alone, mean +-3 sigma (mV) | +-10 | -8.8 to +9.6, -11.8 to +13.6 | mismatch_mdac, commit cd37781 |
| worst in-place trip-point error, mean + 3 sigma (mV) | <= 80 | 32.7 | mismatch_trips, before the bias and clock repairs, not repeated |

Run with one part's mismatch at a time (`make mismatch_split`), the
capacitors give the whole ratio spread, and the transistors move it by
less than 0.001 % (design notes 7.4). mismatch_trips drives each comparator
from a 50 Ohm source, so it gives the spread of the thresholds, not their
place behind an OTA.

### Run time

Each bench runs on one core a corner, except the model bench, which runs
its 28 block decks three at a time, and model_match, which runs its four
two at a time. The `.ci/run` of
commit ca8afea took 50.8 minutes and 310 CPU-minutes on 8 cores: 42.0
minutes for the rows of signoff/clockpipe.toml and 6.7 minutes for its
three planted faults, which signoff runs after the rows. For its first 25
minutes the machine also ran the eight aperture runs of the attempt reruns
(design notes 1.2). The `.ci/run` on a clean clone of commit 81a7c9e,
which changes only documents and pending reasons, gave the same figures on
an idle machine in 44.2 minutes and 287 CPU-minutes (34.6 minutes for the
rows, 8.8 for the faults). The `.ci/run` of commit ac546e4 took 195
CPU-minutes. With the model bench drawing its own spreads (21
forced-decision runs and a 24-comparator deck a corner, about 40
CPU-minutes a corner, three decks at a time), the `.ci/run` on a clean
clone of commit 62fada8 on an idle machine took 75.2 minutes and 506
CPU-minutes: 60.5 minutes for the rows and 13.3 for the faults, of which
the model fault's rerun of the bench at tt is the tail. That is 31 minutes
more than the 44.2 minutes above, against the 5 minutes that were allowed,
and stands in signoff/pending as ci_time. The two trip-point decks and the
tracking bench are the new work since the last runs, and their shares were
not run apart. CI takes longer than the 30 minutes it aims at (design
notes 12).

## 3 Set-up and use

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp,
Icarus Verilog 13, the sky130A kit under PDK_ROOT, Magic, Netgen and KLayout
for the drawn block's checks, Python 3.11 with the packages in
requirements.txt (gdstk draws the layout), and the sign-off command
`signoff`, which runs every bench at the four corners and judges each figure
against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

Two commands cover normal use, from the repository's root:

    make convert    # the whole converter at typical, prints every code
    make check      # tables, tests, layout and extraction, then signoff run on every configuration

`make check` is what CI runs (.ci/run installs the Python packages first).
It runs two configurations: signoff/clockpipe.toml (kind models, every
converter row, with the drawn stage-1 cells simulated from their extraction)
and signoff/mdac_full.toml (kind analog, DRC, LVS and extraction of the drawn
stage-1 MDAC and its residue row). `make convert` takes about 10 minutes at
tt on one core with the extracted stage 1. Other targets are listed
below.

| target | what it does |
|---|---|
| `make layout` | draws build/gds/ota_full, cmfb_full, mdac_full_network and mdac_full.gds |
| `make extract` | Magic's extraction of the four drawn cells (`signoff extract layout/extract.toml`), fingers joined into build/merged |
| `make layout_picture` | doc/mdac_full_layout.png from the drawn mdac_full |
| `make tables` | gm/ID, fT and inverter delay tables in build/tables |
| `make rtl`, `make test` | the correction logic for d_cosim, the model and its testbenches, and the tests of the measurements |
| `make logic_bench`, `make logic_reset` | the self-checking bench of the correction logic around the model, and its Icarus reset test |
| `make flow` | the correction logic through the stock OpenROAD flow (scripts/flow.sh), with its slack and routing figures |
| `make model_long` | the model bench with a 2^16-sample sine histogram and a 2^14-point spectrum at every corner, outside CI |
| `make plots` | the datasheet's curves in doc/ from the typical-corner run folders of the last sign-off run |
| `make crossings` | the block benches at the six corner crossings, outside CI, into doc/crossings_table.rst |
| `make mismatch` | the MDAC ratio and offset and the in-place trip points with 30 mismatch samples, outside CI |
| `make mismatch_split` | the MDAC ratio and offset run once for each part's mismatch alone (capacitors, OTA, switches) and once with all of it, outside CI |
| `make sine` | a 64-sample coherent sine at -0.5 dBFS through the whole converter on transistors at tt and ss_hot, four runs of 16 samples each, with the ideal quantiser's and the model's figures on the same inputs; it needs the model bench's folders of the last `make signoff`, outside CI |
| `make kick` | the stage-6 outputs and a flash comparator's inner nodes through one strobe at ss_cold (long/kick.toml), outside CI |

## 4 Repository

| path | contents |
|---|---|
| cells/ | one SPICE file a block, sizes explained beside the devices |
| layout/ | the gdstk script that draws the stage-1 MDAC, its picture script, and the configuration that `make extract` reads |
| benches/ | ngspice decks, one a bench of signoff/clockpipe.toml, and sources.inc, the bench sources |
| measure/ | Python measurements that the decks' post scripts run, and the model and model_match command benches |
| rtl/ | correction logic, its d_cosim wrapper, and the real-number model of the pipeline |
| tb/ | the model's testbenches, the logic's self-checking bench and its reset test |
| flow/ | the flow's settings and constraints for the correction logic |
| scripts/ | gm/ID and delay table generators, the crossings run, the finger merge of the extraction, the flow script, the datasheet's plots |
| signoff/ | configurations, the copies of the locked limits, pending list |
| long/ | the configurations of the mismatch runs and of the longer model records, outside CI |
| tests/ | tests of the measurements, planted faults under tests/faults |
| doc/ | datasheet, design review table, design notes, crossing table, datasheet curves, layout picture |
