.. Written by make sweep-supply (scripts/sweep_tables.py supply); generated, not edited by hand.

:Run: ``make sweep-supply``, which runs at each CORNER ``signoff sim signoff/lubiq.toml trim --corner CORNER --samples 0 -j 2 --out build/sweeps/supply/trim_CORNER``, then on each RANGE ``signoff sim benches/sweeps.toml supply_cutoff --corner CORNER --at bw_khz=RANGE --at trim_code=CODE --at vdd=1.62,1.71,1.80,1.89,1.98 --samples 0 -j 2 --out build/sweeps/supply/cutoff_CORNER_RANGE``, with CODE the code that the trim found there
:Corners: typical (tt, 1.8 V, 27 C); slow (ss, 1.62 V, -40 C, high R and C); fast (ff, 1.98 V, 85 C, low R and C)
:Source: transistors: lubiq_gm extracted; lubiq_bias, lubiq_cap_bp, lubiq_cap_lp, lubiq_dac, sky130_fd_sc_hd__inv_2 as schematics
:Trim state: the code that the trim bench finds at the corner's own supply, held at every supply
:Conditions: AC of the trim search's testbench; every supply and logic-level pin at vdd

.. list-table:: -3 dB frequency in kHz at a fixed code against supply, and its change from the corner's own supply
   :header-rows: 1

   * - Corner
     - Range
     - Code
     - 1.62 V
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - 1.98 V
   * - typical (tt, 1.8 V, 27 C)
     - 500 kHz
     - 15
     - 486.1 (-3.8 %)
     - 497.9 (-1.5 %)
     - 505.5 (+0.0 %)
     - 510.9 (+1.1 %)
     - 515.2 (+1.9 %)
   * - typical (tt, 1.8 V, 27 C)
     - 1000 kHz
     - 15
     - 959.5 (-3.8 %)
     - 981.9 (-1.5 %)
     - 997.2 (+0.0 %)
     - 1007.7 (+1.1 %)
     - 1015.8 (+1.9 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 500 kHz
     - 19
     - 506.2 (+0.0 %)
     - 515.2 (+1.8 %)
     - 523.9 (+3.5 %)
     - 532.2 (+5.1 %)
     - 539.6 (+6.6 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 1000 kHz
     - 18
     - 986.9 (+0.0 %)
     - 1005.3 (+1.9 %)
     - 1021.4 (+3.5 %)
     - 1036.9 (+5.1 %)
     - 1052.3 (+6.6 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 500 kHz
     - 11
     - 422.0 (-15.0 %)
     - 445.9 (-10.2 %)
     - 466.1 (-6.1 %)
     - 483.0 (-2.7 %)
     - 496.5 (+0.0 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 1000 kHz
     - 13
     - 857.5 (-14.9 %)
     - 905.7 (-10.2 %)
     - 947.2 (-6.0 %)
     - 980.7 (-2.7 %)
     - 1008.0 (+0.0 %)
