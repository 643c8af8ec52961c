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

The figures below come from the schematic with estimated wire loads, not from
a drawn layout. Each names the run that made it. Section 3 tells how to repeat
them.

The table gives each figure at the four corners (tt: 1.8 V, 25 C; ss_cold:
1.7 V, -40 C; ss_hot: 1.7 V, 85 C; ff_hot: 1.9 V, 85 C). Every value comes
from one `signoff run signoff/clockpipe.toml` of the committed design and is
from the schematic. The bench named in the second column made it.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| stage-1 residue error, 10 MS/s (% FS) | residue | <= 0.3 | 0.103 | 0.117 | 0.071 | 0.106 |
| stage-1 residue error, 20 MS/s (% FS, stretch) | residue | <= 0.3 | 0.074 | 0.201 | 0.131 | 0.081 |
| OTA DC gain over +-0.4 V per side (dB) | ota_loop | >= 63 | 91.6 | 86.1 | 77.9 | 90.7 |
| stage-1 loop phase margin (degrees) | ota_loop | >= 60 | 76.1 | 76.0 | 78.0 | 75.9 |
| half-stage loop phase margin (degrees) | half_loop | >= 60 | 78.6 | 79.6 | 80.7 | 78.4 |
| common-mode loop phase margin (degrees) | cm_loop | >= 45 | 91.9 | 91.9 | 92.7 | 92.1 |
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

The aperture skew misses its 0.5 ns budget at ss_cold and ss_hot and stands
in signoff/pending, with the sizes tried in the design notes (section 1.2). The model
rows (DNL, INL, SNDR, SFDR and the model's match to the extracted residue),
the logic rows and the drawn stage-1 MDAC are not built yet and are listed
there too. The residue, gain and margin rows are specified on the extracted
stage-1 MDAC, and until it is drawn they are judged on the schematic.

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
| `make trip-mismatch` | in-place trip points with 30 mismatch samples, outside CI (about 236 CPU-minutes) |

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
| long/ | the configuration of the trip-point mismatch run, outside CI |
| tests/ | tests of the measurements, planted faults under tests/faults |
| doc/ | design review table, design notes, crossing table, layout picture |
