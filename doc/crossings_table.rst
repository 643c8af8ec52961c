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
   * - clock_gap
     - at least 1.5 ns
     - 2.26714
     - 1.57472
     - 2.60065
     - 
     - 
     - 
   * - clock_gap_fast_cold
     - at least 1.5 ns
     - 2.06625 (temp=-40)
     - 1.57472 (temp=-40)
     - 2.60065 (temp=-40)
     - 
     - 
     - 
   * - clock_gap_max
     - at most 3 ns
     - 2.26722
     - 1.5748
     - 2.6007
     - 
     - 
     - 
   * - clock_lead
     - at least 0.3 ns
     - 0.496519
     - 0.318097
     - 0.470007
     - 
     - 
     - 
   * - clock_lead_fast_cold
     - at least 0.3 ns
     - 0.422009 (temp=-40)
     - 0.318097 (temp=-40)
     - 0.470007 (temp=-40)
     - 
     - 
     - 
   * - clock_lead_max
     - at most 0.6 ns
     - 0.496673
     - 0.318191
     - 0.470137
     - 
     - 
     - 
   * - cm_phase_margin
     - at least 45 degrees
     - 91.926, 94.2713
     - 91.1546, 94.2321
     - 93.6191, 95.0578
     - 
     - 
     - 
   * - comparator_offset
     - at most 20 mV
     - 6.6234468716781105 (, sigma of 30 samples)
     - 6.479296267363735 (, sigma of 30 samples)
     - 6.77029018663262 (, sigma of 30 samples)
     - 
     - 
     - 
   * - half_phase_margin
     - at least 60 degrees
     - 79.0321, 78.8003
     - 77.0817, 76.8489
     - 77.7573, 77.3957
     - 
     - 
     - 
   * - input_switch
     - at most 150 Ohm
     - 65.0474
     - 45.2358
     - 127.558
     - 
     - 
     - 
   * - ota_dc_gain
     - at least 63 dB
     - 80.9245
     - 94.4819
     - 85.9563
     - 90.6766
     - 
     - 
   * - ota_phase_margin
     - at least 60 degrees
     - 75.8145
     - 73.5672
     - 72.9385
     - 77.6768
     - 
     - 
   * - stage_switch
     - at most 1500 Ohm
     - 636.27
     - 442.239
     - 1243.81
     - 
     - 
     - 

Not run yet: residue at ff_1v7_hot, startup at ff_1v7_hot, trip_points at ff_1v7_hot, aperture at ff_1v7_hot, residue at ff_cold, startup at ff_cold, trip_points at ff_cold, aperture at ff_cold, residue at ss_low_rc, startup at ss_low_rc, trip_points at ss_low_rc, aperture at ss_low_rc, half_loop at ff_high_rc, cm_loop at ff_high_rc, comparator_offset at ff_high_rc, clock_timing at ff_high_rc, switches at ff_high_rc, residue at ff_high_rc, startup at ff_high_rc, trip_points at ff_high_rc, aperture at ff_high_rc, ota_loop at tt_high_rc, half_loop at tt_high_rc, cm_loop at tt_high_rc, comparator_offset at tt_high_rc, clock_timing at tt_high_rc, switches at tt_high_rc, residue at tt_high_rc, startup at tt_high_rc, trip_points at tt_high_rc, aperture at tt_high_rc, ota_loop at tt_low_rc, half_loop at tt_low_rc, cm_loop at tt_low_rc, comparator_offset at tt_low_rc, clock_timing at tt_low_rc, switches at tt_low_rc, residue at tt_low_rc, startup at tt_low_rc, trip_points at tt_low_rc, aperture at tt_low_rc.
