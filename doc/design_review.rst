.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=========================
clockpipe design review
=========================

1 Findings on the plan
======================

The plan was read against the specification before any circuit was drawn.
Each finding below was worked as a concrete case at the worst corner and is
covered by the bench or run named in its last column. A bench name refers to a
``[[bench]]`` of ``signoff/clockpipe.toml``, which ``signoff run`` executes at
tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A transient that starts from an operating point leaves every
       switched-capacitor CMFB control node where leakage puts it, and the
       first inputs are converted with the outputs near a rail.
     - blocks the convert rows
     - The CMFB sense capacitors are preset to VCM - VCMB in every sampling
       phase while the outputs are reset to VCM, so no charge is carried from
       one cycle to the next. The convert deck ramps the supply from zero,
       runs six lead-in cycles at mid-scale and judges codes and power after
       them.
     - convert prints the output common mode of all six OTAs at every
       stage-1 sampling edge; startup runs stage_full and stage_half from a
       supply ramp and prints settle_cycles and cm_settle_cycles.
   * - R2
     - Stage 6 drives only three comparators, so its loop crosses over 2.4
       times higher and loses about 20 degrees of margin.
     - blocks half_phase_margin
     - The flash carries a dummy half-stage sampling network (cells/flash).
     - half_loop prints the margin with a stage_half load and with the flash
       load.
   * - R3
     - An input at exactly +-Vref/4 may fall either way, and a residue judged
       against the ideal D differs by 800 mV.
     - blocks residue_error
     - Residue error is taken against the D that the stage's own comparators
       chose, read from H and L at the next stage's sampling instant.
     - residue (33 inputs, including +-0.2 V); tests/test_residue.py.
       model_match prints Vin, the transistor stage's D, both residues and
       their difference at the same 33 inputs, and the model takes that D.
       model_match also runs +-0.199 and +-0.201 V and prints, for these
       and for +-0.200 V, Vin, the transistors' D, the D of the model's
       own ideal thresholds and the residue difference (signoff sim at tt,
       2026-12-24: both D agree at all six, differences within 0.011 mV).
   * - R4
     - The bias current is fixed, so gm falls by about 0.7 from cold to hot,
       and settling is worst at ss, 1.7 V, 85 C with high capacitance.
     - blocks residue_error at ss_hot
     - ss_hot is a corner of every row. The half OTA keeps 0.75 of the
       stage-1 current because it drives nearly the same load.
     - residue at ss_hot prints error_pct and half_error_pct, the error of
       stage 2 at its real load.
   * - R5
     - At 60 degrees the closed loop is underdamped and the settling error
       after 35 ns is ten times the single-pole estimate.
     - blocks residue_error
     - Loop target at ss_hot: loaded crossover of at least 90 MHz with at
       least 70 degrees.
     - ota_loop prints crossover_hz beside phase_margin_deg at every corner;
       residue judges the full-scale residue at stage 2's sampling instant.
       The gain-boosted OTA crosses over at 76 MHz with 78 degrees at ss_hot,
       below the 90 MHz target, so residue at ss_hot is the deciding run.
   * - R6
     - Kind models has no DRC, LVS or extraction check, so the drawn stage-1
       MDAC would never be checked.
     - leaves a requirement unchecked
     - The drawn MDAC gets its own configuration of kind analog with one row.
     - Not built yet; listed in signoff/pending.
   * - R7
     - At 20 MS/s a loop sized for 10 MS/s leaves 0.5 to 4 % of full scale.
     - stretch row missed
     - Every OTA current scales with IBIAS through the bias block, and the
       residue deck sets IBIAS = 10 uA x fs / 10 MHz.
     - residue at fs = 20 MHz (row residue_error_20msps) at every corner.
   * - R8
     - A 150 Ohm limit on every switch adds 100 to 160 fF per side to the OTA
       load.
     - degrades margin
     - Only the stage-1 input switches are held below 150 Ohm (lvt 48/120,
       128 Ohm worst at ss_cold); stage-to-stage, flip and DAC switches are
       below 1.5 kOhm (lvt 6/12, 1.24 kOhm worst at ss_cold).
     - ota_loop, half_loop and residue use the real switch devices; the
       bench switches prints both resistances at every corner (rows
       input_switch and stage_switch).
   * - R9
     - 0.5 mV rms of sampled noise costs 0.3 dB of SNDR, not 0.1 dB.
     - minor
     - The noise budget states 0.3 dB.
     - model prints sndr_db with the sampled-noise estimate from .noise and
       sndr_noiseless_db without it, at every corner.

2 Second reading
================

A second reading worked five more cases through the plan and the
specification. Each was run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With no defined capture edge, odd-stage bits taken at the end of
       phase 1 race the latches that change just after P1E falls. Clock-tree
       delay in the routed logic would mix old and new bits.
     - wrong codes after layout
     - CLKD is a buffered copy of P1. Odd-stage and flash bits are captured
       on its rise, half a cycle after they settle, and even-stage bits on its
       fall. The flow's input delays will be set from the measured decision
       times.
     - convert runs the RTL through d_cosim with this capture. The flow's
       input delays come with the flow, which is listed in signoff/pending.
   * - C2
     - Sixteen evenly spaced inputs give every stage after the third the same
       residue, so stages 5 and 6 and the flash never change code and a
       wiring fault there passes.
     - fault escapes convert
     - The 16 inputs are the centres of codes 17 n, n = 0 to 15, in a
       shuffled order. measure/convert.py reads each stage's and the flash's
       decision on every judged sample and prints missing_decisions.
     - convert, project row convert_coverage (missing_decisions at most 0).
   * - C3
     - A systematic threshold error of up to 200 mV (wrong ladder taps, tap
       kickback, common-mode error) passes residue and convert, since both
       follow the D that was chosen.
     - hidden loss of redundancy
     - Trip points are measured in place, in stage_full, stage_half and the
       flash, on a fully loaded ladder. Their mean errors go to the model.
     - trip_points, project row trip_error (at most 20 mV, the budget for
       systematic threshold error). Stage trip points are within 2.2 mV at
       every corner; the flash's outer thresholds are 8 to 11 mV off, mostly
       from kickback into the 50 Ohm source that drives them in the bench.
   * - C4
     - Benches step the input only at the rise of phase 1, so a late
       comparator strobe is never seen, and the model would keep the budgeted
       0.5 ns of skew.
     - codes break near Nyquist
     - A bench ramps stage_full's input through the sampling edge at
       +-25 mV/ns and measures the skew between comparator and MDAC.
     - aperture, project row aperture_skew. The skew is 0.27 to 0.58 ns
       over the corners and misses the 0.5 ns budget at ss_cold; it stays in
       signoff/pending (clockpipe design notes, section 1.2).
   * - C5
     - A phase margin taken only at the balanced output can pass while the
       margin at +-0.4 V per side, where an output cascode nears triode, is
       below 60 degrees.
     - requirement missed unseen
     - ota_loop takes gain and margin at the balanced output and at +0.4 V
       and -0.4 V per side and reports the lowest of each.
     - ota_loop (rows ota_dc_gain and ota_phase_margin); half_loop the same.

3 Review of the first cut
=========================

The first cut on transistors was read cell by cell and bench by bench, CI
was run on a clean clone, and the corner crossings were run once. The tags
continue those of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - ota_loop, half_loop and cm_loop rebuilt the MDAC's capacitors and
       switches inside the bench, so a change to mdac_full was not seen by
       its own stability rows, and the stage-1 loop could never be judged
       on the drawn block.
     - leaves a requirement unchecked
     - Each MDAC is split into its OTA, its CMFB and a network cell
       (mdac_full_network, mdac_half_network) holding the capacitors,
       switches and DAC decode, with the summing nodes and OTA outputs as
       ports. mdac_full and mdac_half only join the three. The loop benches
       instantiate the three cells and break the loop between the OTA
       outputs and the network. The three stage-1 leaves and mdac_full are
       drawn, so the loop rows simulate the extracted OTA in its extracted
       network.
     - ota_loop at tt on the schematic printed 91.606 dB and 76.117 degrees
       before the split and the same after it; half_loop 78.57 degrees
       before and after. On the extracted leaves ota_loop printed 91.5 dB and
       73.0 degrees, with the crossover down from 94 to 67 MHz.
   * - R11
     - Sources with their impedances and the bench clock were written out
       in seven decks and had drifted apart (references through 20 Ohm in
       most, 50 Ohm in comparator_offset).
     - benches disagree
     - One include, benches/sources.inc, holds the supply, references,
       bias current and bench clock, each through its source impedance, with
       an optional ramp from zero.
     - residue, startup, aperture, trip_points, convert, comparator_offset,
       clock_timing, the three loop benches and the mismatch benches include
       it. clock_timing at tt gave a 2.02 ns gap and a 0.39 ns lead before
       and after.
   * - R12
     - The residue error rose two to three times with a 24/48 summing-node
       switch, and the cause was unexplained; aperture_skew read 0.58 ns at
       ss_cold and ss_hot against 0.5 ns.
     - row open
     - The edges at the switch gates were saved in that variant. They
       refute a slower P1E fall as the cause (clockpipe design notes,
       section 1.2). A strobe through a replica of the sampling path was
       tried once and failed to decide at ss_cold.
     - aperture at every corner; the row stays in signoff/pending with its
       attempts recorded. With stage 1 extracted it read 0.713 ns at
       ss_cold and 0.649 ns at ss_hot in the whole run of 2026-12-23.
   * - R13
     - At ff, 1.9 V, -40 C the gap was 1.46 ns and the lead 0.27 ns, and the
       stage-2 residue error rose to 0.19 %.
     - project rows missed at a crossing
     - The lead inverters are wider and the first one longer, which spreads
       1.8:1 over the crossings (section 8.1 of the design notes).
     - Rows clock_gap_fast_cold, clock_lead_fast_cold,
       residue_error_fast_cold and half_residue_error_fast_cold hold that
       crossing (ff_hot at -40 C) in CI. The stage-2 error there read
       0.28 % on the schematic and 0.191 % with stage 1 extracted (whole run
       of 2026-12-23); its rise at the cold corners is not explained
       (section 8.2).
   * - R14
     - At ff, 1.9 V, 85 C with high R and C the 20 MS/s residue error read
       0.48 %, because VCMX followed IBIAS through a 12 kOhm resistor and
       the summing-node switch leaked.
     - stretch row missed at a crossing
     - VCMX comes from the input-device replica over a follower at the OTA
       sink level, independent of IBIAS times a resistor and of the resistor
       corner (section 4.2 of the design notes).
     - residue at both rates at the four corners in CI. Private runs of the
       schematic gave 0.048 % at 20 MS/s at that crossing and 0.085 % at ff,
       1.7 V, 85 C. The crossing run of 2026-12-23 with stage 1 extracted
       gave 0.059 % and 0.117 % (clockpipe crossing table).

4 Review of the built specification
====================================

The built specification was read again from its cells, layout script,
extraction, model and benches, with a clean-clone CI run and converter runs
on transistors beside it. The tags continue. Rows that a later piece of
work repairs say so in their last column, with the runs of what is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - DNL and INL are the worst of eight random ratio draws seeded alike at
       every corner, the long histogram applies no ratio mismatch, and SNDR
       and SFDR run at the mean parameters. With the stage-1 ratio at +3
       sigma of the measured spread the model's ramp DNL read 0.41 to
       0.58 LSB.
     - linearity rows not shown at 3 sigma
     - Judge DNL, INL, SNDR and SFDR at the +-3 sigma corners of each spread,
       stage 1 and stage 2 apart, beside a seeded Monte Carlo.
     - Built. The model bench judges the four rows at the 32 corners of
       five factors (stage-1 ratio, stage-2 ratio, stages 3 to 6 ratio,
       stage-1 offset, offsets of stages 2 to 6) at +-3 sigma, every
       comparator at its in-place error and 3 sigma further, prints every
       corner and the worst, and prints mean + 3 sigma of DNL and INL over
       a seeded Monte Carlo of 1000 draws. Runs: signoff sim of the model
       bench at each corner, 2026-12-24 (design notes 10.6). DNL and INL
       are met; sndr misses at the corners where the offsets share a sign
       and is listed in signoff/pending.
   * - R16
     - The model's comparator and ratio spreads are constants typed in from
       runs outside CI, and the MDAC offset spread never reaches the model.
     - model blind to a resize
     - The model bench draws its own mismatch in the same run on short decks.
     - Built. 20 seeded draws of the forced-decision deck (ratio and offset
       of stage 1 and the half stage, in place) and one seeded deck of 24
       comparators at every corner; the four mismatch rows read the
       printed spreads in CI. The planted fault half_feedback_size (one Cf
       unit of each side of the half stage shortened) must fail dnl_typical
       in CI; its recorded model run at tt is in design notes 10.7.
   * - R17
     - The settling term is back-solved and reads negative at tt, the ratio
       takes a reference error for a ratio error, and the OTA gain is one
       constant.
     - model terms misnamed
     - Ratio from a forced-decision or charge measurement with the reference
       apart, settling from the time-domain residue, gain against swing.
     - Partly built. The ratio is the forced-decision step over the
       VREFP - VREFN read by the same conversions, and the model takes that
       reference. model_match judges the model bench's own stage-1 terms
       (0.292 mV at tt, signoff sim of 2026-12-24) and prints the settle
       and the memory read over the amplify phase for stages 1 and 2. The
       model's settle term is still the rest of the gain factor, and it has
       no memory term and one OTA gain: listed in signoff/pending as
       model_terms_settle_memory_swing.
   * - R18
     - The mismatch ratio was the slope of three points (two in the half
       stage) read at the midpoint of the next stage's sampling edge, where
       the output has already moved, and it read three times the
       capacitors' spread.
     - spread misread
     - mismatch_mdac forces D, takes g r from Vout(Vin, 0) - Vout(Vin, +-1)
       at ten symmetric inputs in shuffled order, read 3 ns before the edge
       and at it, each divided by the reference read in the run. The
       command bench mismatch_split runs each part's mismatch alone
       (clockpipe design notes, section 7.4).
     - make mismatch_split, 30 samples at tt, before and after the settling
       fixes: the capacitors give the whole spread (0.056 % in stage 1,
       0.079 % in the half stage), and the parts' variances add up to the
       whole. It ran at 10 MS/s only. The 2.5 MS/s run was not made.
   * - R19
     - The PMOS booster crossed over near 22 MHz inside a 175 MHz
       closed-loop bandwidth and settled with a 9 ns tail.
     - slow settling tail
     - The boosters are compensated at their own outputs, with lighter
       cascode gates and feedforward across the level shifters (clockpipe
       design notes, section 3.4). In the drawing the booster nets were
       shortened and the boosters run twice the gm (section 6.6).
     - The booster bench at every corner, with rows booster_margin and
       booster_over_loop for each OTA (the drawn stage-1 boosters cross
       at 1.42 to 1.53 times the closed-loop bandwidth, with at least 49
       degrees). residue prints the output at the middle of the amplify
       phase and 3 ns before its end, and residue_settling and
       half_residue_settling hold their difference within 0.02 % of full
       scale.
   * - R20
     - The output reset opened with S and the flip switch closed only with
       A, so the OTA ran open-loop through the gap while the 48/120 input
       switches kicked the floating bottom plates. At ss_cold with +0.75 V
       in, the outputs reached -0.93 V differential against a final
       +0.70 V.
     - slow recovery in every amplify phase
     - The output reset is gated by A and holds the outputs through both
       gaps, 12/24 in stage 1 and 6/12 in the half stage. The input switch
       is a 24/56 low-threshold gate sized from its bandwidth (300 Ohm holds
       a quarter LSB at 5 MHz) with less than half the channel charge
       (clockpipe design notes, section 1.3).
     - The input_switch row (at most 300 Ohm) in switches. residue at
       ss_cold: the outputs stay within -0.11 V in the gap, and the
       residue_settling rows hold the output still from the middle of
       the amplify phase on.
   * - R21
     - Merged fingers carried m = N without mult = N, so under mismatch a
       16-finger pair would draw a single finger's Vth sigma, and shorted
       dummies carried their node's diffusion again (+75 um2 on each
       folding node).
     - extraction heavier than drawn, mismatch wrong
     - scripts/merge_fingers.py writes mult beside m and gives shorted
       dummies no area (clockpipe design notes, section 6.5).
     - tests/test_merge_fingers.py compares every node of the merged OTA
       with the drawn diffusion (within 5 %, FOLDP, FOLDN and TAIL among
       them). No mismatch sample of the extraction was run against the
       schematic.
   * - R22
     - The drawn MDAC's summing nodes carry about 40 % of Cs in wiring, the
       halves are not mirrored, and the script assigns tracks and searches
       routes.
     - feedback factor and matching
     - A redraw with one half mirrored about a central axis.
     - Not built. The present script changed only for the new switch and
       booster sizes.
   * - R23
     - At ss_hot the output cascode keeps 13 mV of margin and the gain rests
       on the boosters, and at 20 uA several devices are in triode.
     - gain at hot and at 20 MS/s
     - Cascode bias that tracks the saturation voltage plus about 50 mV.
     - Not built.
   * - R24
     - The bias block draws 249 uA so that its lines slew after the ramp,
       and start-up is shown only with IBIAS rising with the supply.
     - power and start-up order
     - Unit diodes and a start-up aid, with late IBIAS and slow ramps run.
     - Not built.
   * - R25
     - The half stage carries 2 to 15 fF of estimated wiring while the drawn
       stage 1 carries 3.23 pF.
     - optimistic half-stage loads
     - Draw the half stage or take its coupling from the stage-1
       extraction.
     - Not built. The half-stage booster figures of R19 are on its
       schematic.
   * - R26
     - The aperture row's third attempt failed on the bench's operating
       point, and the analysis named an untried strobe from P1E through a
       high-threshold inverter.
     - row open
     - That strobe was run as the fourth attempt and not applied: 0.717 ns
       at ss_cold and 0.601 ns at ss_hot, and 0.235 % residue error at tt.
       The MDAC's lead is the sampling network's lag behind the input, so
       a strobe taken from P1E can gain at most about 55 ps of the 0.21 ns
       needed (clockpipe design notes, section 1.2).
     - aperture through the model bench at every corner. The row stays in
       signoff/pending with four attempts in its out_of_reach.

5 Review of clean settling
==========================

The design after the settling repairs was read again from its cells and
benches, with short runs on the schematic of a half stage feeding the
flash and of stage 1 feeding stages 2 and 3. The tags continue.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - The trip-point bench drove the half stage's and the flash's
       comparators from 50 Ohm sources. Behind a half-stage OTA the flash's
       +400 mV comparator tripped near +526 mV at tt, because at the strobe
       the driving outputs lose 44 mV of common mode and 10 % of their
       difference while the threshold pairs sit on stiff taps.
     - thresholds off by up to 130 mV
     - The trip-point decks drive every position as the converter does, and
       the model takes each stage's errors from its own position. Each
       signal input of the comparator carries a 3.8/0.5 device on the
       strobe that gives back the charge its input device takes (clockpipe
       design notes, section 2.2).
     - model runs trip_points and trip_points_half at every corner and
       prints all nine comparators; the trip_error row holds them within
       20 mV (at most 14.3 mV, the flash at ff_hot, in the clean-clone
       `.ci/run` of commit ca8afea, against up to 129 mV before). The kick
       deck (make kick) shows the nodes through the strobe at ss_cold.
   * - R28
     - At ss_hot with IBIAS at 20 uA the stage-1 OTA reads 41.7 dB at
       +-0.4 V per side, and no row runs the loop at 20 uA.
     - gain at 20 MS/s
     - Cascode bias that tracks the saturation voltage, with mode rows.
     - Not built. It is the work on power and modes, with R23.
   * - R29
     - The input-switch row was raised from 150 to 300 Ohm when the switch
       was cut to 24/56, and no row judged the tracking it stood for.
     - gate eased
     - The tracking deck samples a 0.99 full-scale 4.375 MHz sine at 16
       instants through the bench's source impedance and judges each
       stage-1 residue against 2 Vin(t + delay) - D Vref, with one
       least-squares delay.
     - tracking at every corner, row input_tracking (at most 0.25 LSB at
       the input), stage 1 extracted: 0.104 to 0.118 LSB in the clean-clone
       `.ci/run` of commit ca8afea.
   * - R30
     - tests/cases/correction_no_reset.sv was a whole copy of the correction
       logic with its bug written in.
     - planted bug in a copy
     - tests/cases/correction_no_reset.patch, a deliberate test bug whose
       first lines say so, is applied to a copy of the logic.
     - tests/test_model_rtl.py builds the reset test on the patched copy
       and counts 128 unknown output bits; the product gives none.
   * - R31
     - Comments no longer matched their devices: ota_full's XM5 gate, the
       reset switches' current, ota_half's boosters, and the CMFB's note
       that S holds the outputs.
     - misleading comments
     - Corrected from the cells and from an operating point and a residue
       run on the schematic at tt: XM5 is 42 fF in ota_full and 32 fF in
       ota_half, the resets carry up to 166 and 128 uA in the gap, the
       half-stage boosters run half the stage-1 current, and the output
       reset (A low) holds the outputs while S presets the CMFB.
     - Read.
   * - R32
     - The half stage's residue error is judged only at the fast and cold
       crossing, so a half-stage current cut could pass CI.
     - row missing
     - A half-stage residue row at every corner and in each mode.
     - Not built. It is the work on power and modes.
