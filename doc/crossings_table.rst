.. Written by scripts/crossings.py (make crossings); do not edit.

=========================
clockpipe crossing table
=========================

Each cell holds the row figures of the last run of its bench at that crossing,
from signoff sim on a configuration made for the crossing. A run made before a
later change of the design is not marked as such.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_1v7_hot
     - ff_cold
     - ss_low_rc
     - ff_high_rc
     - tt_high_rc
     - tt_low_rc
   * - aperture_skew
     - at most 0.5 ns
     - 0.3813
     - 0.2916
     - 0.6286
     - 0.3605
     - 0.4069
     - 0.4164
   * - clock_gap
     - at least 1.5 ns
     - 2.267
     - 1.575
     - 2.601
     - 1.891
     - 2.183
     - 2.141
   * - clock_gap_max
     - at most 3 ns
     - 2.267
     - 1.575
     - 2.601
     - 1.891
     - 2.183
     - 2.141
   * - clock_lead
     - at least 0.3 ns
     - 0.4965
     - 0.3181
     - 0.47
     - 0.3945
     - 0.4323
     - 0.4336
   * - clock_lead_max
     - at most 0.6 ns
     - 0.4967
     - 0.3182
     - 0.4701
     - 0.3946
     - 0.4324
     - 0.4337
   * - cm_phase_margin
     - at least 45 degrees
     - 94.17, 94.27
     - 93.9, 94.23
     - 95.95, 95.08
     - 94.25, 94.49
     - 94.67, 94.8
     - 94.2, 94.41
   * - comparator_offset
     - at most 20 mV
     - 6.623 (sigma of 30 samples)
     - 6.479 (sigma of 30 samples)
     - 6.77 (sigma of 30 samples)
     - 6.203 (sigma of 30 samples)
     - 6.484 (sigma of 30 samples)
     - 6.483 (sigma of 30 samples)
   * - half_phase_margin
     - at least 60 degrees
     - 79.03, 78.8
     - 77.08, 76.85
     - 77.76, 77.4
     - 80.15, 79.96
     - 79.77, 79.56
     - 78, 77.73
   * - half_residue_error
     - at most 0.3 % of full scale
     - 0.05054
     - 0.1911
     - 0.1801
     - 0.05583
     - 0.1186
     - 0.09478
   * - input_switch
     - at most 150 Ohm
     - 65.05
     - 45.24
     - 127.6
     - 51.52
     - 65.71
     - 65.71
   * - ota_dc_gain
     - at least 63 dB
     - 80.93
     - 94.48
     - 85.94
     - 90.68
     - 91.51
     - 91.51
   * - ota_phase_margin
     - at least 60 degrees
     - 73.3
     - 71.54
     - 70.02
     - 74.5
     - 73.85
     - 72.28
   * - residue_error
     - at most 0.3 % of full scale
     - 0.1003
     - 0.1265
     - 0.1159
     - 0.08264
     - 0.07695
     - 0.1149
   * - residue_error_20msps
     - at most 0.3 % of full scale
     - 0.1166 (fs=20000000.0)
     - 0.07564 (fs=20000000.0)
     - 0.1378 (fs=20000000.0)
     - 0.05919 (fs=20000000.0)
     - 0.0578 (fs=20000000.0)
     - 0.08893 (fs=20000000.0)
   * - stage_switch
     - at most 1500 Ohm
     - 636.3
     - 442.2
     - 1244
     - 504.1
     - 645.3
     - 645.3
   * - startup
     - at most 20 clock cycles
     - 2
     - 3
     - 3
     - 2
     - 2
     - 2
   * - trip_error
     - at most 20 mV
     - 10.74
     - 15.82
     - 8.008
     - 12.7
     - 11.52
     - 9.961
