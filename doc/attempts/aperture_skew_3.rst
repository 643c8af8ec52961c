.. ----------------------------------------------------------------------------
.. aperture_skew_3.rst  aperture skew attempt: replica strobe
.. ----------------------------------------------------------------------------

Aperture skew, attempt 3: comparators strobed through a replica
===============================================================

Change
  The two stage-1 comparators were strobed through a quarter-scale replica
  of the sampling path in stage_full: a 3/6 summing-node gate held on, with
  one MIM unit, whose turn-off was to follow that of the real switch.

Runs
  aperture at tt and ss_cold, on the schematic (clockpipe design notes,
  section 1.2).

Result
  The comparators toggled normally at tt. At ss_cold the aperture bench's
  operating point failed gmin stepping and both comparators stayed in one
  state, so no skew was measured there.

Outcome
  Not applied. With stage 1 extracted the skew reads 0.713 ns at ss_cold and
  0.649 ns at ss_hot (model bench, clean-clone CI run of 2026-12-23). The
  next attempt, not run, is a strobe from P1E through an inverter whose
  threshold sits near VCMX plus a threshold voltage.
