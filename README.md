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
switches and decode are drawn leaves, and mdac_full joins them. The drawn
block is clean in KLayout and Magic DRC and matches its schematic in netgen
LVS (113 devices, 25 ports, 45,916 um2, 3.23 pF of extracted wiring), in the
last whole run of `signoff run signoff/mdac_full.toml`, which also caught the
planted layout fault. Every bench of signoff/clockpipe.toml simulates the
extracted stage-1 cells.

The first table gives the figures of the run of `.ci/run` on a clean clone
of this design (corners tt: 1.8 V, 25 C; ss_cold: 1.7 V, -40 C; ss_hot:
1.7 V, 85 C; ff_hot: 1.9 V, 85 C). That run shared the machine with other
simulations, and its tt and ss_hot residue runs at 10 MS/s ran out of the
30 minute limit, which is now 60 minutes, so those two cells are empty. A
figure marked x comes from the extracted stage-1 cells, s from the
schematic.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| stage-1 residue error, 10 MS/s (% FS), x | residue | <= 0.3 | | 0.137 | | 0.112 |
| stage-1 residue error, 20 MS/s (% FS, stretch), x | residue | <= 0.3 | 0.070 | 0.122 | 0.203 | 0.090 |
| OTA DC gain over +-0.4 V per side (dB), x | ota_loop | >= 63 | 91.5 | 85.9 | 77.8 | 90.7 |
| stage-1 loop phase margin (degrees), x | ota_loop | >= 60 | 73.0 | 72.3 | 74.1 | 73.1 |
| half-stage loop phase margin (degrees), s | half_loop | >= 60 | 78.6 | 80.3 | 80.7 | 78.4 |
| common-mode loop phase margin (degrees), x and s | cm_loop | >= 45 | 94.4 | 95.4 | 95.3 | 93.8 |

The mismatch rows ran at tt with 30 fixed-seed samples on the schematic,
before the bias and clock repairs (`signoff sim signoff/clockpipe.toml
mismatch_mdac --samples 30`, and the trip-point run now in `make mismatch`).
With stage 1 extracted the MDAC run costs about three times its schematic
CPU time, so both runs now stand outside CI in long/mismatch.toml, and their
three unmet rows are listed in signoff/pending under keys of their own.

| figure | limit | result |
|---|---|---|
| stage-1 effective Cs/Cf sigma (%) | <= 0.13 | 0.27, unmet |
| half-stage effective Cs/Cf sigma (%) | <= 0.26 | 0.34, unmet |
| stage-1 MDAC offset at its input, mean +-3 sigma (mV) | +-10 | -8.6 to +9.3 |
| half-stage MDAC offset at its input, mean +-3 sigma (mV) | +-10 | -11.3 to +13.2, unmet |
| worst in-place trip-point error, mean + 3 sigma (mV), outside CI | <= 80 | 32.7 |

The figures below come from the whole `signoff run signoff/clockpipe.toml`
of the first cut, on the schematic, before the stage-1 cells were drawn and
before the bias and clock repairs. They were not repeated in the run above.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| start-up from a supply ramp (cycles) | startup | <= 20 | 2 | 2 | 2 | 2 |
| comparator offset sigma, 30 samples (mV) | comparator_offset | <= 20 | 6.45 | | | |
| largest code error, 16 inputs (LSB) | convert | <= 1 | 0.059 | 0.056 | 0.050 | 0.012 |
| power (mW) | convert | <= 5 at tt | 4.03 | | | |
| stage and flash codes never seen | convert | 0 | 0 | 0 | 0 | 0 |
| in-place trip-point error (mV) | trip_points | <= 20 | 10.4 | 9.2 | 7.6 | 10.7 |
| comparator to MDAC aperture skew (ns) | aperture | <= 0.5 | 0.35 | 0.58 | 0.58 | 0.30 |
| input switch resistance (Ohm) | switches | <= 150 | 66 | 128 | 94 | 52 |
| stage-to-stage switch resistance (Ohm) | switches | <= 1500 | 645 | 1244 | 928 | 504 |
| shortest non-overlap gap (ns) | clock_timing | 1.5 to 3 | 2.02 | 2.56 | 2.72 | 1.71 |
| early-phase lead (ns) | clock_timing | 0.3 to 0.6 | 0.39 | 0.44 | 0.53 | 0.34 |

The aperture skew missed its 0.5 ns budget there (0.58 ns at
ss_cold and ss_hot) and stands in signoff/pending. The clock timing at the corner crossings, and the rows of the
fast and cold crossing, are in the crossing table (doc/) and the design notes
(section 8.1). The model rows (DNL, INL, SNDR, SFDR and the model's match to
the extracted residue) and the logic rows are not built yet and are listed in
signoff/pending.

The extracted residue runs are the longest of CI, about 20 CPU-minutes each,
and the trip-point and aperture runs take 14 and 20 minutes a corner. CI
takes more than the planned 30 minutes on 8 cores.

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
    make check      # tables, tests, layout, then signoff run on every configuration

`make check` is what CI runs (.ci/run installs the Python packages first).
It runs two configurations: signoff/clockpipe.toml (kind models, every
converter row, with the drawn stage-1 cells simulated from their extraction)
and signoff/mdac_full.toml (kind analog, DRC, LVS and extraction of the drawn
stage-1 MDAC and its residue row). `make convert` takes 6 to 8 minutes at any
corner on one core with the schematic stage 1. Other targets are listed
below.

| target | what it does |
|---|---|
| `make layout` | draws build/gds/ota_full, cmfb_full, mdac_full_network and mdac_full.gds |
| `make layout_picture` | doc/mdac_full_layout.png from the drawn mdac_full |
| `make tables` | gm/ID, fT and inverter delay tables in build/tables |
| `make rtl`, `make test` | the correction logic for d_cosim, and the tests of the measurements |
| `make crossings` | the block benches at the six corner crossings, outside CI, into doc/crossings_table.rst |
| `make mismatch` | the MDAC ratio and offset and the in-place trip points with 30 mismatch samples, outside CI (about 290 CPU-minutes) |

## 4 Repository

| path | contents |
|---|---|
| cells/ | one SPICE file a block, sizes explained beside the devices |
| layout/ | the gdstk script that draws the stage-1 MDAC, and its picture script |
| benches/ | ngspice decks, one a bench of signoff/clockpipe.toml, and sources.inc, the bench sources |
| measure/ | Python measurements that the decks' post scripts run |
| rtl/ | correction logic and its d_cosim wrapper |
| scripts/ | gm/ID and delay table generators, the crossings run |
| signoff/ | configurations, the copies of the locked limits, pending list |
| long/ | the configuration of the mismatch runs, outside CI |
| tests/ | tests of the measurements, planted faults under tests/faults |
| doc/ | design review table, design notes, crossing table, layout picture |
