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
     - f3db_500k = -0.378 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_1m = 0.8469 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_500k = 11 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_1m = 11 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_supply = 1.413 % (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stopband = 0.4494 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_500k = -1.225 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_1m = -0.2461 % (lubiq_gm extracted, other blocks schematic)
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
     - peaking_1m = 0.001491 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_supply = 2.284 % (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stopband = 0.5455 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_500k = -0.9768 % (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_1m = -0.627 % (lubiq_gm extracted, other blocks schematic)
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
     - peaking_1m = 0.0204 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_supply = 1.226 % (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stopband = -0.955 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_500k = -1.126 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_1m = 0.6772 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_500k = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_1m = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_supply = -0.6459 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stopband = 0.3533 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -3, at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_500k = 1.002 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_1m = 0.1464 % (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_500k = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_1m = 5 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_1m = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_supply = 0.6209 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least -2.5, at most 2.5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stopband = 0.4959 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least -3, at most 3)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation = 46.96 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 46.96 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation = 11.9 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 11.9 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_skew = 1.406 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_skew = -4.118 mV (lubiq_gm extracted, other blocks schematic)
     - missed (limit at least 0)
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
     - device_saturation = 16.52 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 16.52 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation_skew = 28.26 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_skew = -42.5 mV (lubiq_gm extracted, other blocks schematic)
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
     - quad_saturation = 58.46 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 58.46 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation = 28.92 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 28.92 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_skew = 12.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_skew = 13.21 mV (lubiq_gm extracted, other blocks schematic)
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
     - device_saturation = 47.41 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_low_supply = 47.41 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation_skew = 18.26 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_skew = 29.97 mV (lubiq_gm extracted, other blocks schematic)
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
     - device_saturation = 50.86 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 50.86 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation_skew = 18.31 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_skew = 35.14 mV (lubiq_gm extracted, other blocks schematic)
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
     - stability_cmfb = 95.97 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_fvf = 62.55 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cm_loop_polarity = 3.401 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_vcm = 63.51 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_cmfb = 54.07 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_fvf = 48.98 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cm_loop_polarity = 6.194 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_vcm = 65.33 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_cmfb = 81.54 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_fvf = 55.29 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cm_loop_polarity = 4.372 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_vcm = 64.36 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_cmfb = 72.42 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_fvf = 57.7 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cm_loop_polarity = 22.19 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_vcm = 60.14 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_cmfb = 70.36 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_fvf = 54.39 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cm_loop_polarity = 10.5 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_vcm = 61.33 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k = 4.673 us (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m = 3.468 us (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.673 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.468 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_release = 0.8424 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k = 4.689 us (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m = 3.502 us (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.689 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 10 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.502 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 11 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_release = 0.07223 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 11 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k = 4.733 us (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m = 3.527 us (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.733 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 5 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.527 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_release = 0.2419 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k = 4.717 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m = 3.482 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k_stretch = 4.717 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m_stretch = 3.482 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_release = 0.04111 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k = 4.654 us (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m = 3.479 us (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.654 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 27 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.479 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 26 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_release = 0.1436 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 5)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_typical = -0.5259 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function = -0.5259 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_low_supply = -0.5259 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_typical = -0.8044 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function = -0.8044 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_low_supply = -0.8044 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_typical = -0.5148 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function = -0.5148 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_low_supply = -0.5148 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_typical = -0.4244 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function = -0.4244 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_low_supply = -0.4244 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_typical = -0.5211 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function = -0.5211 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_low_supply = -0.5211 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - noise, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - noise = 101.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 20 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - noise = 135.8 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 10 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - noise = 127.1 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 5 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - noise = 123.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 26 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - noise = 117.9 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 200)
