.. Written by make sweep-supply (scripts/sweep_tables.py supply); generated, not edited by hand.

:Run: ``make sweep-supply``, which runs at each CORNER ``signoff sim signoff/lubiq.toml trim --corner CORNER --samples 0 -j 5 --out build/sweeps/supply/trim_CORNER``, then on each RANGE ``signoff sim benches/sweeps.toml supply_cutoff --corner CORNER --at bw_khz=RANGE --at trim_code=CODE --at vdd=1.62,1.71,1.80,1.89,1.98 --samples 0 -j 5 --out build/sweeps/supply/cutoff_CORNER_RANGE``, with CODE the code that the trim found there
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
     - 491.6 (-0.6 %)
     - 493.1 (-0.2 %)
     - 494.3 (+0.0 %)
     - 495.3 (+0.2 %)
     - 496.1 (+0.4 %)
   * - typical (tt, 1.8 V, 27 C)
     - 1000 kHz
     - 15
     - 981.7 (-0.5 %)
     - 984.6 (-0.2 %)
     - 986.8 (+0.0 %)
     - 988.5 (+0.2 %)
     - 990.1 (+0.3 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 500 kHz
     - 20
     - 507.1 (+0.0 %)
     - 509.0 (+0.4 %)
     - 510.8 (+0.7 %)
     - 512.5 (+1.1 %)
     - 514.1 (+1.4 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 1000 kHz
     - 19
     - 997.8 (+0.0 %)
     - 1001.8 (+0.4 %)
     - 1005.1 (+0.7 %)
     - 1008.2 (+1.0 %)
     - 1011.0 (+1.3 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 500 kHz
     - 9
     - 483.5 (-2.2 %)
     - 489.8 (-0.9 %)
     - 492.4 (-0.4 %)
     - 493.7 (-0.2 %)
     - 494.4 (+0.0 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 1000 kHz
     - 10
     - 976.4 (-2.1 %)
     - 988.6 (-0.9 %)
     - 993.6 (-0.4 %)
     - 996.0 (-0.1 %)
     - 997.4 (+0.0 %)
