.. ----------------------------------------------------------------------------
.. aperture_skew_1.rst  aperture skew attempt: wider summing-node switch
.. ----------------------------------------------------------------------------

Aperture skew, attempt 1: wider summing-node switch
===================================================

Change
  The stage-1 summing-node switch went from lvt 12/24 to lvt 24/48, with the
  first early-phase driver unchanged.

Runs
  aperture and residue at tt and ss_cold, on the schematic, before stage 1
  was drawn (clockpipe design notes, section 1.2).

Result
  The skew read 0.49 ns at ss_cold, inside the 0.5 ns budget, but the
  stage-1 residue error rose to 0.26 % at tt and 0.17 % at ss_cold, against
  0.10 and 0.12 % with the 12/24 gate. The rise was zero at D = 0 and grew
  with |Vin| - Vref/4 at D = +-1. Saving the edges at the switch gates ruled
  out a slower P1E fall as its cause.

Outcome
  Not applied: the residue margin is worth more than the skew, which the
  redundancy absorbs (the model takes the measured skew and meets SNDR).

Rerun with the kick-cancelling comparator
  On 2026-12-24 the aperture deck and its measurement (--skip 3 --slope 25,
  as the model bench runs them) were rerun at ss_cold and ss_hot on the
  comparator whose signal inputs carry the strobe-driven devices of
  clockpipe design notes, section 2.2, each variant in a worktree of commit
  6310da1. The summing-node gate was lvt 24/48 in mdac_full_network, run on
  the schematic, since the drawing holds 12/24, against the same deck on the
  schematic of the 12/24 gate. Only the aperture was rerun: no residue,
  clock or convert run was made with the change.

  .. list-table::
     :header-rows: 1

     * - Corner
       - 12/24, schematic (ns)
       - With the change (ns)
     * - ss_cold
       - 0.720
       - 0.627
     * - ss_hot
       - 0.599
       - 0.517

  The comparators now sample 0.18 to 0.28 ns after P1E's mid-fall, against
  about 0.12 ns with the earlier comparator, so the wider gate, which read
  0.49 ns at ss_cold then, now reads 0.63 ns there.
