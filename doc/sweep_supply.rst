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
     - 16
     - 497.7 (-0.6 %)
     - 499.5 (-0.3 %)
     - 500.9 (+0.0 %)
     - 502.1 (+0.2 %)
     - 503.0 (+0.4 %)
   * - typical (tt, 1.8 V, 27 C)
     - 1000 kHz
     - 16
     - 995.6 (-0.6 %)
     - 998.9 (-0.3 %)
     - 1001.5 (+0.0 %)
     - 1003.6 (+0.2 %)
     - 1005.4 (+0.4 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 500 kHz
     - 21
     - 505.2 (+0.0 %)
     - 507.5 (+0.4 %)
     - 509.5 (+0.8 %)
     - 511.5 (+1.2 %)
     - 513.4 (+1.6 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 1000 kHz
     - 20
     - 994.7 (+0.0 %)
     - 999.3 (+0.5 %)
     - 1003.4 (+0.9 %)
     - 1007.0 (+1.2 %)
     - 1010.5 (+1.6 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 500 kHz
     - 9
     - 489.0 (-2.4 %)
     - 495.7 (-1.0 %)
     - 498.5 (-0.5 %)
     - 500.0 (-0.2 %)
     - 500.9 (+0.0 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 1000 kHz
     - 10
     - 988.7 (-2.2 %)
     - 1001.8 (-0.9 %)
     - 1006.7 (-0.4 %)
     - 1009.2 (-0.2 %)
     - 1010.8 (+0.0 %)
