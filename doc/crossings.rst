.. Written by make crossings (scripts/crossings_table.py), copied from build/crossings/table.rst; not edited by hand.

.. list-table:: Lubiq at the crossings of supply, temperature and passives
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Figure
     - Verdict
   * - lubiq_bias
     - startup
     - slow (ss, -40 C, 1.62 V, high R and C)
     - settle_us = 0.9189 us (schematic)
     - met (limit at most 3 us)
   * - lubiq_bias
     - startup
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - settle_us = 0.8831 us (schematic)
     - met (limit at most 3 us)
   * - lubiq_bias
     - startup
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - settle_us = 0.9386 us (schematic)
     - met (limit at most 3 us)
   * - lubiq_bias
     - startup
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - settle_us = 0.9666 us (schematic)
     - met (limit at most 3 us)
   * - lubiq_bias
     - startup
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - settle_us = 0.8833 us (schematic)
     - met (limit at most 3 us)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_err_pct = 1.234 % (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_db = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - code_margin = 12 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_err_pct = 0.7107 % (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_db = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - code_margin = 13 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_err_pct = -1.138 % (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_db = 0.004422 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - code_margin = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_err_pct = 0.6611 % (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_db = 6.08e-06 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - code_margin = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_err_pct = 0.2758 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_db = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - code_margin = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_err_pct = -1.309 % (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_db = 0.01216 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - code_margin = 13 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_err_pct = -0.1885 % (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_db = 0.008816 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - code_margin = 12 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_err_pct = 0.7397 % (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_db = 0.0797 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - code_margin = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_err_pct = -1.185 % (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_db = 0.01493 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - code_margin = 7 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at least 2 codes)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_err_pct = 0.9919 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit -5 to 5 %)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_db = 0.004513 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 1 dB)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - code_margin = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least 2 codes)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - margin_mv = 6.712 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_margin_mv = 27.06 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - margin_mv = 119.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_margin_mv = 32.04 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - margin_mv = 31.69 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_margin_mv = 37.5 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - margin_mv = 83.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_margin_mv = 45.22 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - margin_mv = 80.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_margin_mv = 36.96 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0 mV)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cmfb_pm_deg = 88.48 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - fvf_pm_deg = 66.2 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - vcm_pm_deg = 77.55 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cmfb_dc_gain = 4.998 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cmfb_pm_deg = 84.98 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - fvf_pm_deg = 54.91 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - vcm_pm_deg = 77.88 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cmfb_dc_gain = 6.488 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cmfb_pm_deg = 87.22 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - fvf_pm_deg = 61.35 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - vcm_pm_deg = 79.34 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cmfb_dc_gain = 5.23 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cmfb_pm_deg = 88.33 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - fvf_pm_deg = 63.69 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - vcm_pm_deg = 73.4 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cmfb_dc_gain = 18.73 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cmfb_pm_deg = 87.35 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - fvf_pm_deg = 61.34 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - vcm_pm_deg = 74 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cmfb_dc_gain = 10.43 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cmfb_pm_deg = 80.62 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - fvf_pm_deg = 67.91 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - vcm_pm_deg = 77 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cmfb_dc_gain = 4.998 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cmfb_pm_deg = 55.21 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - fvf_pm_deg = 50.9 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - vcm_pm_deg = 77.04 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cmfb_dc_gain = 6.488 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cmfb_pm_deg = 70.55 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - fvf_pm_deg = 60.42 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - vcm_pm_deg = 78.56 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cmfb_dc_gain = 5.23 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cmfb_pm_deg = 73.64 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - fvf_pm_deg = 58.25 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - vcm_pm_deg = 72.68 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cmfb_dc_gain = 18.73 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cmfb_pm_deg = 71.69 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - fvf_pm_deg = 56.31 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - vcm_pm_deg = 73.35 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45 deg)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cmfb_dc_gain = 10.43 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1 V/V)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - settle_us = 6.252 us (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 10 us), stretch bar at most 5 us missed
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - release_mv = 0.5131 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 5 mV)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - settle_us = 6.153 us (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 10 us), stretch bar at most 5 us missed
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - release_mv = 0.0719 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 5 mV)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - settle_us = 6.315 us (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 10 us), stretch bar at most 5 us missed
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - release_mv = 0.1511 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 5 mV)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - settle_us = 6.226 us (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 10 us), stretch bar at most 5 us missed
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - release_mv = 0.04944 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 5 mV)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - settle_us = 6.207 us (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 10 us), stretch bar at most 5 us missed
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - release_mv = 0.1306 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 5 mV)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - settle_us = 4.063 us (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 10 us), stretch bar at most 5 us met
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - release_mv = 0.486 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 5 mV)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - settle_us = 4.008 us (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 10 us), stretch bar at most 5 us met
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - release_mv = 0.07566 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 5 mV)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - settle_us = 4.053 us (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 10 us), stretch bar at most 5 us met
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - release_mv = 0.1695 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 5 mV)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - settle_us = 4.032 us (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at most 10 us), stretch bar at most 5 us met
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - release_mv = 0.0472 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at most 5 mV)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - settle_us = 3.997 us (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 10 us), stretch bar at most 5 us met
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - release_mv = 0.1307 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 5 mV)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - pass_db = -0.3131 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit -1 to 1 dB)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - pass_db = -0.7728 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit -1 to 1 dB)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - pass_db = -0.3885 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit -1 to 1 dB)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - pass_db = -0.1418 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit -1 to 1 dB)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - pass_db = -0.3352 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit -1 to 1 dB)
   * - whole circuit
     - noise, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - vn_uvrms = 103.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 200 uV)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - vn_uvrms = 165.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 200 uV)
   * - whole circuit
     - noise, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - vn_uvrms = 136.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 200 uV)
   * - whole circuit
     - noise, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - vn_uvrms = 141.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 200 uV)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - vn_uvrms = 134.8 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 200 uV)
