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
