.. Written by make sweep-thd (scripts/sweep_tables.py thd); generated, not edited by hand.

:Run: ``make sweep-thd``, which runs ``signoff sim benches/sweeps.toml thd_level --corner typical --at bw_khz=500 --at vpp=0.2,0.4,0.6,0.8,1.0 --samples 0 -j 4 --out build/sweeps/thd``
:Corner: typical (tt, 1.8 V, 27 C)
:Source: transistors: lubiq_gm extracted; lubiq_bias, lubiq_cap_bp, lubiq_cap_lp, lubiq_dac, sky130_fd_sc_hd__inv_2 as schematics
:Trim state: trimmed at the corner: code 16 on the 500 kHz range, from each run's own trim search
:Conditions: 100 kHz tone, differential around vcm through 1 kOhm a side; 500 kHz range; the last two periods after 10 us

.. list-table:: THD against input level at typical, 500 kHz range, 100 kHz
   :header-rows: 1

   * - Input (Vpp diff.)
     - Input (mV rms diff.)
     - Code
     - Gain (dB)
     - THD (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
   * - 0.2
     - 70.7
     - 16
     - -0.47
     - -66.9
     - -128.1
     - -66.9
   * - 0.4
     - 141.4
     - 16
     - -0.50
     - -52.0
     - -122.1
     - -52.0
   * - 0.6
     - 212.1
     - 16
     - -0.55
     - -42.2
     - -118.6
     - -42.3
   * - 0.8
     - 282.8
     - 16
     - -0.65
     - -35.4
     - -116.1
     - -35.4
   * - 1
     - 353.6
     - 16
     - -0.80
     - -30.6
     - -114.2
     - -30.6
