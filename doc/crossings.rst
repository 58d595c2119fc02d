.. Written by make crossings (scripts/crossings_table.py), copied from build/crossings/table.rst; not edited by hand.

.. list-table:: Lubiq at the crossings of supply, temperature and passives
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Row and figure
     - Verdict
   * - lubiq_bias
     - startup
     - slow (ss, -40 C, 1.62 V, high R and C)
     - startup = 2.252 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - startup = 2.248 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - startup = 2.012 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - startup = 1.645 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - startup = 2.514 us (schematic)
     - met (limit at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_500k = 1.05 % (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_1m = -0.5275 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_500k = 10 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_1m = 11 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_supply = 1.606 % (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stopband = 0.4982 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_500k = 0.4658 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_1m = -1.132 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_500k = 10 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_1m = 10 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_1m = 0.001081 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_supply = 2.322 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stopband = 0.5521 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_500k = 0.5517 % (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_1m = 0.9805 % (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_500k = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_1m = 7 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_1m = 0.01759 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_supply = 1.305 % (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stopband = -0.884 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_500k = -0.495 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_1m = -1.324 % (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_500k = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_1m = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_supply = -0.8043 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stopband = 0.3843 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_500k = -1.295 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_1m = 0.7217 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_500k = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_1m = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_supply = 0.8109 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stopband = 0.5441 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -3, at most 3)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation = 51.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 51.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation = 9.434 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 9.434 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation = 68.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 68.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation = 18.31 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 18.31 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation = 62.43 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 62.43 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation = 25.98 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 25.98 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation = 67.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation_low_supply = 67.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation = 47.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_low_supply = 47.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation = 67.71 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 67.71 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation = 50.41 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 50.41 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_cmfb = 89.25 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_fvf = 66.53 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cm_loop_polarity = 4.362 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_vcm = 77.81 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_cmfb = 53.47 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_fvf = 52.73 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cm_loop_polarity = 6.369 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_vcm = 78.54 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_cmfb = 75.01 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_fvf = 58.37 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cm_loop_polarity = 5.143 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_vcm = 79.25 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_cmfb = 69.36 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_fvf = 60.08 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cm_loop_polarity = 23.02 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_vcm = 73.79 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_cmfb = 67.91 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_fvf = 57.2 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cm_loop_polarity = 11.12 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_vcm = 74.81 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k = 4.637 us (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m = 3.481 us (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.637 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 21 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.481 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_release = 0.9308 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k = 4.655 us (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m = 3.511 us (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.655 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 10 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.511 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 10 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_release = 0.07049 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k = 4.696 us (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m = 3.506 us (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.696 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.506 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 7 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_release = 0.2608 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 7 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k = 4.702 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m = 3.501 us (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k_stretch = 4.702 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m_stretch = 3.501 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 25 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_release = 0.04094 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k = 4.698 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m = 3.475 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.698 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.475 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_release = 0.1359 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 5)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_typical = -0.558 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function = -0.558 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_low_supply = -0.558 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_typical = -0.7963 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function = -0.7963 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_low_supply = -0.7963 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_typical = -0.5306 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function = -0.5306 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_low_supply = -0.5306 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_typical = -0.4182 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function = -0.4182 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_low_supply = -0.4182 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_typical = -0.517 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function = -0.517 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_low_supply = -0.517 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - noise, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - noise = 103.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 21 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - noise = 134.9 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - noise = 128.1 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - noise = 123 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - noise = 118.9 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 200)
