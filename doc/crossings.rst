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
     - startup = 0.9189 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - startup = 0.8831 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - startup = 0.9386 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - startup = 0.9666 us (schematic)
     - met (limit at most 3)
   * - lubiq_bias
     - startup
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - startup = 0.8833 us (schematic)
     - met (limit at most 3)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_500k = 1.234 % (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - f3db_1m = -1.309 % (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_500k = 12 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - trim_span_1m = 13 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - peaking_1m = 0.01216 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_500k = 0.7107 % (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - f3db_1m = -0.1885 % (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_500k = 13 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - trim_span_1m = 12 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - peaking_1m = 0.008816 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_500k = -1.138 % (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - f3db_1m = 0.7397 % (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_500k = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - trim_span_1m = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_500k = 0.004422 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - peaking_1m = 0.0797 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_500k = 0.6611 % (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - f3db_1m = -1.181 % (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_500k = 6 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - trim_span_1m = 7 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_500k = 6.08e-06 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - peaking_1m = 0.01494 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_500k = 0.2758 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - f3db_1m = 0.9919 % (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least -5, at most 5)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_500k = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - trim_span_1m = 4 codes (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at least 2)
   * - lubiq_dac and trim
     - trim, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_500k = 0 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 1)
   * - lubiq_dac and trim
     - trim, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - peaking_1m = 0.004513 dB (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 1)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation = 6.712 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 6.712 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation = 27.06 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow (ss, -40 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 27.06 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation = 119.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 119.6 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation = 32.04 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 32.04 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation = 31.69 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - quad_saturation_low_supply = 31.69 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation = 37.5 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - device_saturation_low_supply = 37.5 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation = 83.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - quad_saturation_low_supply = 83.82 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation = 45.22 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - device_saturation_low_supply = 45.22 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation = 80.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - quad_saturation_low_supply = 80.67 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation = 36.96 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - saturation
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - device_saturation_low_supply = 36.96 mV (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 0)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_cmfb = 80.62 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_fvf = 66.2 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - cm_loop_polarity = 4.998 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - stability_vcm = 77.55 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_cmfb = 55.21 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_fvf = 50.9 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - cm_loop_polarity = 6.488 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - stability_vcm = 77.35 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_cmfb = 70.55 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_fvf = 60.42 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - cm_loop_polarity = 5.23 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - stability_vcm = 78.88 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_cmfb = 73.64 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_fvf = 58.26 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - cm_loop_polarity = 18.73 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - stability_vcm = 72.95 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_cmfb = 71.69 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_fvf = 56.3 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - lubiq_gm
     - stability, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - cm_loop_polarity = 10.43 V/V (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 1)
   * - lubiq_gm
     - stability, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - stability_vcm = 73.8 deg (lubiq_gm extracted, other blocks schematic)
     - met (limit at least 45)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k = 4.749 us (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m = 3.559 us (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.749 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 19 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.559 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 18 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - wake_release = 0.4907 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k = 4.648 us (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m = 3.502 us (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.648 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 18 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.502 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 19 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - wake_release = 0.08161 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k = 4.815 us (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m = 3.553 us (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_500k_stretch = 4.815 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 4 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_1m_stretch = 3.553 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - wake_release = 0.1673 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 6 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k = 4.72 us (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m = 3.525 us (lubiq_gm extracted, other blocks schematic)
     - met at code 24 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_500k_stretch = 4.72 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 25 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_1m_stretch = 3.525 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 24 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - wake_release = 0.04967 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k = 4.703 us (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 10)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m = 3.493 us (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 10)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_500k_stretch = 4.703 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 27 (limit at most 5)
   * - banks and hold
     - wake, 1000 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_1m_stretch = 3.493 us (lubiq_gm extracted, other blocks schematic)
     - stretch bar met at code 27 (limit at most 5)
   * - banks and hold
     - wake, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - wake_release = 0.134 mV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 5)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_typical = -0.3131 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function = -0.3131 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow (ss, -40 C, 1.62 V, high R and C)
     - function_low_supply = -0.3131 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_typical = -0.7728 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function = -0.7728 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - function_low_supply = -0.7728 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_typical = -0.3885 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function = -0.3885 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - function_low_supply = -0.3885 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_typical = -0.1418 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function = -0.1418 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - function_low_supply = -0.1418 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_typical = -0.3352 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function = -0.3352 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - function
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - function_low_supply = -0.3352 dB (lubiq_gm extracted, other blocks schematic)
     - met (limit at least -1, at most 1)
   * - whole circuit
     - noise, 500 kHz
     - slow (ss, -40 C, 1.62 V, high R and C)
     - noise = 103.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 19 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply (ff, 85 C, 1.62 V, low R and C)
     - noise = 165.2 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 18 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - slow_low_rc (ss, -40 C, 1.62 V, low R and C)
     - noise = 136.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 4 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_high_rc (ff, 85 C, 1.98 V, high R and C)
     - noise = 141.5 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 25 (limit at most 200)
   * - whole circuit
     - noise, 500 kHz
     - fast_low_supply_high_rc (ff, 85 C, 1.62 V, high R and C)
     - noise = 134.8 uV (lubiq_gm extracted, other blocks schematic)
     - met at code 27 (limit at most 200)
