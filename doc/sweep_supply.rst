.. Written by make sweep-supply (scripts/sweep_tables.py supply); generated, not edited by hand.

:Run: ``make sweep-supply``, which runs at each CORNER ``signoff sim signoff/lubiq.toml trim --corner CORNER --samples 0 -j 4 --out build/sweeps/supply/trim_CORNER``, then on each RANGE ``signoff sim benches/sweeps.toml supply_cutoff --corner CORNER --at bw_khz=RANGE --at trim_code=CODE --at vdd=1.62,1.71,1.80,1.89,1.98 --samples 0 -j 4 --out build/sweeps/supply/cutoff_CORNER_RANGE``, with CODE the code that the trim found there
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
     - 499.7 (-0.5 %)
     - 501.3 (-0.2 %)
     - 502.5 (+0.0 %)
     - 503.3 (+0.2 %)
     - 504.1 (+0.3 %)
   * - typical (tt, 1.8 V, 27 C)
     - 1000 kHz
     - 16
     - 998.1 (-0.5 %)
     - 1001.1 (-0.2 %)
     - 1003.1 (+0.0 %)
     - 1004.7 (+0.2 %)
     - 1006.1 (+0.3 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 500 kHz
     - 20
     - 498.1 (+0.0 %)
     - 500.2 (+0.4 %)
     - 502.1 (+0.8 %)
     - 503.7 (+1.1 %)
     - 505.1 (+1.4 %)
   * - slow (ss, 1.62 V, -40 C, high R and C)
     - 1000 kHz
     - 20
     - 1008.5 (+0.0 %)
     - 1012.2 (+0.4 %)
     - 1015.6 (+0.7 %)
     - 1018.7 (+1.0 %)
     - 1021.6 (+1.3 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 500 kHz
     - 10
     - 493.9 (-2.2 %)
     - 500.6 (-0.9 %)
     - 503.2 (-0.4 %)
     - 504.4 (-0.1 %)
     - 505.2 (+0.0 %)
   * - fast (ff, 1.98 V, 85 C, low R and C)
     - 1000 kHz
     - 10
     - 970.7 (-2.1 %)
     - 982.7 (-0.9 %)
     - 987.5 (-0.4 %)
     - 989.9 (-0.1 %)
     - 991.1 (+0.0 %)
