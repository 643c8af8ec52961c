.. ----------------------------------------------------------------------------
.. aperture_skew_4.rst  aperture skew attempt: high-threshold strobe from P1E
.. ----------------------------------------------------------------------------

Aperture skew, attempt 4: strobe from P1E through a high-threshold inverter
===========================================================================

Change
  In stage_full the two stage-1 comparators were strobed by a local node
  STRB instead of SEB (P1EB). STRB is SE (P1E) inverted by one inverter, a
  low-threshold PMOS of 16/0.35 and a weak standard NMOS of 0.42/0.5, with
  10 fF of wire. A single stage adds no buffer delay; the wide lvt PMOS
  lifts the threshold and makes the strobe's rise sharp, and the weak NMOS
  only resets the comparators, which have all of phase 1 for that. The
  threshold read 1.31 V at tt and 1.08 V at ss_cold (DC sweep of the
  inverter). That is above mid-rail but below VCMX plus an NMOS threshold,
  about 1.5 V with body effect. A CMOS inverter's threshold cannot reach
  that level, because it stays below VDD minus the PMOS threshold. The patch
  is below. It is not applied, and the branch keeps the SEB strobe.

Runs
  Made on 2026-12-23 in the worktree of branch aperture-strobe. `make extract
  rtl` came first, so stage 1 is extracted in every run.

  - Aperture: benches/aperture.sp alone, through measure.aperture with
    --skip 3 --slope 25. This is the deck and the measurement that the model
    bench runs for model.aperture_skew_ns. It was run as a plain deck bench
    from a throwaway configuration outside git that includes
    signoff/clockpipe.toml, with `signoff sim ... --corner C`. Runs were made
    at ss_cold, ss_hot, tt and ff_hot with the change. The same deck was run
    on a clean copy of HEAD at ss_cold, ss_hot and tt, so before and after
    come from one path. At ss_cold that path read 0.709 ns against the model
    bench's 0.713 ns.
  - Residue: `signoff sim signoff/clockpipe.toml residue --corner C` at tt
    and ss_cold, 10 MS/s only. The 20 MS/s and -40 C points that the crossing rows add
    were stopped, to keep to two ngspice processes. The same deck on the clean copy at tt
    read error_pct 0.0822, as before.
  - A variant kept the inverter on SE but strobed the comparators from SEB
    again, with a fixed 40 fF load on STRB. It was run through the residue
    deck at tt.
  - Probe: one transient at ss_cold and one at tt (270 to 330 ns of the
    aperture deck) with five candidate inverters on P1E side by side, each
    driving a pair of comparators. Crossing times were taken against P1E's
    mid-fall.

Result
  Probe at ss_cold: P1E falls from 90 % to 10 % in 86 ps, from -48 to
  +38 ps around its midpoint. P1EB passes 0.45 V at -5 ps and 0.6 V at
  +7 ps. With the chosen sizes STRB passes 0.45 V at +33 ps and 0.6 V at
  +39 ps, with a sharper edge (0.45 to 1.36 V in 36 ps against 89 ps). At tt
  P1EB passes 0.6 V at +6.5 ps and STRB at +26 ps. The smaller inverters
  were later still, up to +133 ps for a 2/0.42 pair. Every candidate's
  strobe rose after P1EB's.

  Aperture (instants from P1E's mid-fall; the comparator's instant moves in
  steps of 0.05 ns, set by the bench's 1.25 mV search step at 25 mV/ns):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Skew before (ns)
       - Skew after (ns)
       - After: comparators, MDAC (ns)
     * - ss_cold
       - 0.709 (0.713 model bench)
       - 0.717
       - +0.121, -0.589 to -0.597
     * - ss_hot
       - 0.635 (0.649 model bench)
       - 0.601
       - +0.124, -0.475 to -0.477
     * - tt
       - 0.415 (0.388 model bench)
       - 0.425
       - +0.071 to +0.120, -0.304
     * - ff_hot
       - 0.331 (model bench; not rerun)
       - 0.310
       - +0.069, -0.240

  Before the change, on the same path, the comparators read +0.119 ns at
  ss_cold, +0.118 to +0.168 ns at ss_hot and +0.116 ns at tt. The MDAC
  read -0.583 to -0.590, -0.467 to -0.468 and -0.297 to -0.299 ns.

  The change moved the MDAC 6 to 9 ps earlier. The comparators stayed
  within one 0.05 ns step of where they were. The lower reading at ss_hot
  is that step: two ramp groups read +0.168 ns before and +0.124 ns after.
  It is no earlier strobe. The model bench and the plain deck differ by up
  to 0.03 ns at the same netlist (tt: 0.388 and 0.415 ns), again by one
  step in some groups.

  Residue at 10 MS/s (before: 0.082 % at tt and 0.166 % at ss_cold, with
  half_error_pct 0.124 % and 0.230 %):

  - tt: error_pct 0.235 %, half_error_pct 0.118 %.
  - ss_cold: error_pct 0.120 %, half_error_pct 0.232 %.
  - Settle drift 0.003 % and 0.007 %.

  At tt the added error grows with Vin - D Vref/4 up to 3.8 mV at full
  scale, the shape that attempt 1 left unexplained. The variant with the
  comparators back on SEB and the inverter still on SE read 0.197 % at tt.
  So most of the rise follows the inverter's load on SE, not the new strobe
  timing.

  All 33 stage-1 decisions were right at both corners. The two inputs at
  +-0.2 V read D = 0, which the static trip points of +-0.2008 V call for.

Outcome
  Not applied. The skew still misses 0.5 ns at ss_cold (0.717 ns) and ss_hot
  (0.601 ns), and is worse at tt. The residue error at tt nearly triples,
  though it stays within its 0.3 % row.

  Why it fails: the MDAC samples 0.24 to 0.59 ns before P1E's mid-fall,
  while P1E's whole fall takes 86 ps at ss_cold. Where on the edge the
  summing-node switch turns off can move the MDAC's instant by at most the
  48 ps from P1E's 90 % point to its midpoint. The MDAC's lead is the
  sampling network's lag behind the ramped input: the summing-node switch
  alone is 553 Ohm at 1.01 V at ss_cold (303 Ohm at tt, DC operating
  points), which on 400 fF a side gives 0.22 ns. The rest of the lag was
  not run apart. The comparators take the input directly and sample about
  0.11 ns after their strobe passes 0.6 V. A strobe taken from P1E can rise no
  earlier than P1E starts to fall. Even an inverter with no delay could
  therefore gain only the roughly 55 ps between P1E's 90 % point and
  P1EB's rise through 0.6 V, against the 0.21 ns needed at ss_cold, and a real one loses
  more than that to its own delay.

  Meeting 0.5 ns needs one of three things. The first is a comparator
  strobe that leads P1E by about 0.2 ns, which would have to come from
  the clock generator, outside stage_full. The second is comparator inputs
  that lag as the MDAC's do. The third is a lower-resistance sampling
  path, which cost residue error in attempts 1 and 2.

  The patch, not applied::

    diff --git a/cells/stage_full.spice b/cells/stage_full.spice
    index 16c4797..b907d50 100644
    --- a/cells/stage_full.spice
    +++ b/cells/stage_full.spice
    @@ -1,15 +1,21 @@
     * ----------------------------------------------------------------------------
     * stage_full.spice  stage 1: MDAC and two-comparator sub-ADC
     * ----------------------------------------------------------------------------
    -* The comparators are strobed by SEB, the complement of the early phase that
    -* opens the bottom-plate switches, so sub-ADC and MDAC sample together.
    +* The comparators are strobed from SE, the early phase that opens the
    +* bottom-plate switches, through a local inverter whose threshold sits high,
    +* near where the summing-node switch stops conducting as SE falls (VCMX plus
    +* an NMOS threshold), so sub-ADC and MDAC sample together.
     
     .subckt stage_full VDD VSS INP INN OUTP OUTN VREFP VREFN VCM VCMX V095 V075
     + HOUT LOUT S SB SE SEB A AB VBN VBNC VBP VBPC VCMB
     
     * sub-ADC, thresholds at +Vref/4 and -Vref/4
    -XCH VDD VSS INP INN V095 V075 SEB H HB comparator
    -XCL VDD VSS INP INN V075 V095 SEB L LB comparator
    +XCH VDD VSS INP INN V095 V075 STRB H HB comparator
    +XCL VDD VSS INP INN V075 V095 STRB L LB comparator
    +
    +* strobe: SE inverted locally, in one stage so that no buffer delay is added
    +XSTP STRB SE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; low threshold and wide, so it turns on early in SE's fall (threshold 1.31 V at tt, 1.08 V at ss_cold) and lifts both tails (about 60 fF) in 35 ps; L 0.35 is the lvt minimum
    +XSTN STRB SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; weak and long, so the threshold sits high; it only resets the comparators, with the whole of phase 1 to do it
     
     * MDAC
     XMDAC VDD VSS INP INN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
    @@ -29,6 +35,7 @@ CWL  L    VSS 5f
     CWLB LB   VSS 5f
     CWHO HOUT VSS 10f
     CWLO LOUT VSS 10f
    +CWST STRB VSS 10f   ; strobe wire to both comparators
     .ends stage_full
     
     * minimum inverter, 2:1 for equal edges

Rerun with the kick-cancelling comparator
  On 2026-12-24 the aperture deck and its measurement (--skip 3 --slope 25,
  as the model bench runs them) were rerun at ss_cold and ss_hot on the
  comparator whose signal inputs carry the strobe-driven devices of
  clockpipe design notes, section 2.2, each variant in a worktree of commit
  6310da1. The patch above was applied, with stage 1 extracted, against the
  model bench's figures of the sign-off run of 2026-12-24 on the same
  comparator. Only the aperture was rerun: no residue, clock or convert run
  was made with the change.

  .. list-table::
     :header-rows: 1

     * - Corner
       - SEB strobe, extracted (ns)
       - With the change (ns)
     * - ss_cold
       - 0.808
       - 0.778
     * - ss_hot
       - 0.674
       - 0.631

  The local strobe takes the comparators back to 0.12 to 0.17 ns after P1E's
  mid-fall, but the skew still misses 0.5 ns at both corners, as the
  analysis above predicts.
