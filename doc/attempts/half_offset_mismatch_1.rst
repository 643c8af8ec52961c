.. ----------------------------------------------------------------------------
.. half_offset_mismatch_1.rst  half-stage offset attempt: standard-VT pair
.. ----------------------------------------------------------------------------

Half-stage MDAC offset, attempt 1: standard-VT input pair, longer CMC sinks
==========================================================================

Change
  In ota_half the input pair went from lvt w 1.75 l 0.5 to standard VT
  w 2.15 l 0.5 (m = 12 each), because the lvt pair's threshold mismatch
  was about 70 % of the OTA offset, and the CMC sinks from w 2 l 0.5 to
  w 4 l 1 (m = 3 each), whose mismatch was about a quarter of it. VCMX
  still comes from an lvt replica, so the tail keeps about 0.15 V at tt
  instead of 0.25 V.

Runs
  In a private copy of the project, 2026-12-23: signoff sim of half_loop
  at ss_hot and ff_hot, residue at ss_hot, and long/mismatch.toml
  mismatch_mdac at tt with 30 samples (schematic).

Result
  Half-stage offset -9.05 to +9.02 mV at mean +-3 sigma, within the 10 mV
  line (from -11.4 to +13.3 mV). Half-stage effective Cs/Cf sigma 0.307 %,
  worse than 0.286 % and further from its 0.26 % row. Stage 1, whose
  load is the half stage, read 0.217 % (0.228 % before) and -8.6 to
  +9.4 mV. Half-loop phase margin 80.8
  degrees at ss_hot and 79.1 at ff_hot; residue at ss_hot 0.058 % (10 MS/s),
  0.202 % (20 MS/s), but the stage-2 residue error at 20 MS/s and ss_hot
  rose from 0.133 % to 0.597 %, largest at the ends of the range.

Outcome
  Not applied. It breaks the stage-2 residue at 20 MS/s, trades one unmet
  mismatch row for a worse one, and ss_cold, cm_loop, start-up, convert
  and the model were not run with it. A next attempt should try the pair
  and the CMC sinks apart, to find which one slows the 20 MS/s settling.
