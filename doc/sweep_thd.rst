.. Written by make sweep-thd (scripts/sweep_tables.py thd); generated, not edited by hand.

:Run: ``make sweep-thd``, which runs ``signoff sim benches/sweeps.toml thd_level --corner typical --at bw_khz=500 --at vpp=0.2,0.4,0.6,0.8,1.0 --samples 0 -j 5 --out build/sweeps/thd``
:Corner: typical (tt, 1.8 V, 27 C)
:Source: transistors: lubiq_gm extracted; lubiq_bias, lubiq_cap_bp, lubiq_cap_lp, lubiq_dac, sky130_fd_sc_hd__inv_2 as schematics
:Trim state: trimmed at the corner: code 15 on the 500 kHz range, from each run's own trim search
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
     - 15
     - -0.48
     - -66.6
     - -128.3
     - -66.6
   * - 0.4
     - 141.4
     - 15
     - -0.50
     - -51.7
     - -122.4
     - -51.7
   * - 0.6
     - 212.1
     - 15
     - -0.56
     - -42.0
     - -118.9
     - -42.0
   * - 0.8
     - 282.8
     - 15
     - -0.66
     - -35.2
     - -116.3
     - -35.2
   * - 1
     - 353.6
     - 15
     - -0.81
     - -30.4
     - -114.5
     - -30.4
