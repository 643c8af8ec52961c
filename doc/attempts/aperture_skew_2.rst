.. ----------------------------------------------------------------------------
.. aperture_skew_2.rst  aperture skew attempt: stronger early driver
.. ----------------------------------------------------------------------------

Aperture skew, attempt 2: stronger early driver
===============================================

Change
  The lvt 24/48 summing-node switch of attempt 1 with an early-phase driver
  of twice the strength (s = 0.8) and lead inverters at L = 0.3.

Runs
  aperture, residue and clock_timing at tt, ss_cold and ss_hot, on the
  schematic (clockpipe design notes, section 1.2).

Result
  The skew read 0.41 ns at ss_cold, but the residue error rose to 0.20 % at
  tt and 0.44 % at ss_cold, and the early-phase lead stretched to 0.61 ns at
  ss_hot, beyond the 0.6 ns row clock_lead_max.

Outcome
  Not applied: it breaks the residue margin and a clock row.

Rerun with the kick-cancelling comparator
  On 2026-12-24 the aperture deck and its measurement (--skip 3 --slope 25,
  as the model bench runs them) were rerun at ss_cold and ss_hot on the
  comparator whose signal inputs carry the strobe-driven devices of
  clockpipe design notes, section 2.2, each variant in a worktree of commit
  6310da1. The change was the 24/48 gate of attempt 1 with the early-phase
  pair at s = 0.8 in clock_generator, run on the schematic. The lead inverters were left as they
  are now (L 0.42 and 0.35), not the L 0.3 of the first run. Only the
  aperture was rerun: no residue, clock or convert run was made with the
  change.

  .. list-table::
     :header-rows: 1

     * - Corner
       - 12/24, s = 0.4, schematic (ns)
       - With the change (ns)
     * - ss_cold
       - 0.720
       - 0.530
     * - ss_hot
       - 0.599
       - 0.465

  It still misses 0.5 ns at ss_cold. Its residue and clock_lead_max misses
  of the first run were not rerun.
