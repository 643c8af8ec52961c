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
