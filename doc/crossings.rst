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
     - startup = 2.126 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - startup = 2.36 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - startup = 2.084 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - startup = 1.943 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - startup = 2.393 us (schematic)
     - met (limit at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_500k = 1.413 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_1m = -0.2161 % (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_500k = 11 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_1m = 12 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_supply = 1.378 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stopband = 0.4428 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_500k = -0.6218 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_1m = 0.3687 % (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_500k = 10 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_1m = 11 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_1m = 0.001486 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_supply = 2.259 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stopband = 0.5434 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_500k = 1.058 % (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_1m = 1.305 % (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_500k = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_1m = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_1m = 0.02132 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_supply = 1.145 % (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stopband = -0.9653 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_500k = -0.2107 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_1m = -1.181 % (lubiq_gm extracted, other blocks schematic)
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
     - f3db_supply = -0.6756 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stopband = 0.3441 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_500k = -0.8848 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_1m = 0.9751 % (lubiq_gm extracted, other blocks schematic)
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
     - f3db_supply = 0.6802 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stopband = 0.5024 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -3, at most 3)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation = 46.8 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 46.8 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation = 35.62 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 35.62 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - va_loop_saturation = 35.62 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 25)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_skew = 1.254 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_skew = 24.28 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - support_saturation = 77.39 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - support_saturation_low_supply = 77.39 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation = 71.22 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 71.22 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation = 19.4 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 19.4 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - va_loop_saturation = 118.4 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 25)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation_skew = 28.24 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_skew = -42.57 mV (lubiq_gm extracted, other blocks schematic)
     - missed (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - support_saturation = 44.64 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - support_saturation_low_supply = 44.64 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation = 58.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 58.32 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation = 56.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 56.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - va_loop_saturation = 56.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 25)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_skew = 12.55 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_skew = 45.34 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - support_saturation = 82.78 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - support_saturation_low_supply = 82.78 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation = 68.78 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation_low_supply = 68.78 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation = 83.46 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_low_supply = 83.46 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - va_loop_saturation = 83.46 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 25)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation_skew = 18.26 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_skew = 70.52 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - support_saturation = 97.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - support_saturation_low_supply = 97.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation = 68.73 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 68.73 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation = 85.3 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 85.3 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - va_loop_saturation = 85.3 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 25)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation_skew = 18.31 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_skew = 73.54 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - support_saturation = 95.77 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - support_saturation_low_supply = 95.77 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_cmfb = 96.19 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_fvf = 61.48 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cm_loop_polarity = 3.382 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_vcm = 66.36 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_cmfb = 52.71 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_fvf = 47.4 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cm_loop_polarity = 6.153 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_vcm = 60.29 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_cmfb = 81.78 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_fvf = 53.87 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cm_loop_polarity = 4.352 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_vcm = 59.73 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_cmfb = 72.47 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_fvf = 57.71 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cm_loop_polarity = 22.11 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_vcm = 62.82 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_cmfb = 70.38 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_fvf = 54.16 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cm_loop_polarity = 10.46 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_vcm = 63.84 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k = 4.636 us (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m = 3.479 us (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.636 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.479 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 19 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_release = 0.8779 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k = 4.677 us (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m = 3.495 us (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.677 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 10 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.495 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 11 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_release = 0.07305 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k = 4.692 us (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m = 3.506 us (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.692 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 5 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.506 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_release = 0.251 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k = 4.699 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m = 3.501 us (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k_stretch = 4.699 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m_stretch = 3.501 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 25 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_release = 0.0415 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k = 4.692 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m = 3.471 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.692 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.471 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_release = 0.1385 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 5)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_typical = -0.5178 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function = -0.5178 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_residual = -78.63 dBc (lubiq_gm extracted, other blocks schematic)
     - met (limit at most -40)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_low_supply = -0.5178 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_typical = -0.806 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function = -0.806 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_residual = -72.86 dBc (lubiq_gm extracted, other blocks schematic)
     - met (limit at most -40)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_low_supply = -0.806 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_typical = -0.5108 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function = -0.5108 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_residual = -90.57 dBc (lubiq_gm extracted, other blocks schematic)
     - met (limit at most -40)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_low_supply = -0.5108 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_typical = -0.4203 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function = -0.4203 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_residual = -74.92 dBc (lubiq_gm extracted, other blocks schematic)
     - met (limit at most -40)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_low_supply = -0.4203 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_typical = -0.5174 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function = -0.5174 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_residual = -75.58 dBc (lubiq_gm extracted, other blocks schematic)
     - met (limit at most -40)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_low_supply = -0.5174 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - noise, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - noise = 100.9 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - noise = 135.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - noise = 126.1 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - noise = 122.9 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - noise = 118.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 200)
