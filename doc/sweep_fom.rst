.. Written by make sweep-fom (scripts/sweep_tables.py fom); generated, not edited by hand.

:Run: ``make sweep-fom``, which runs ``make sweep-thd``, ``signoff sim signoff/lubiq.toml power --corner typical --samples 0 -j 1 --out build/sweeps/power`` and ``signoff sim signoff/lubiq.toml noise --corner typical --samples 0 -j 1 --out build/sweeps/noise``
:Corner: typical (tt, 1.8 V, 27 C)
:Source: transistors; power: lubiq_gm extracted; lubiq_bias, lubiq_cap_bp, lubiq_cap_lp, lubiq_dac, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_2 as schematics; noise and fc: lubiq_gm extracted; lubiq_bias, lubiq_cap_bp, lubiq_cap_lp, lubiq_dac, sky130_fd_sc_hd__inv_2 as schematics; THD as in its table
:Trim state: noise and fc at code 15, THD at code 15, each trimmed at typical by its own bench on the 500 kHz range; power at code 16, fixed in its bench

.. list-table:: Figure of merit at typical and its inputs
   :header-rows: 1
   :widths: 22 30 48

   * - Quantity
     - Value
     - Source
   * - P, analog supply power
     - 795.3 uW
     - row power (typical bw_khz=1000), code 16, fixed in the bench, not trimmed, from ``signoff sim signoff/lubiq.toml power --corner typical --samples 0 -j 1 --out build/sweeps/power``
   * - N, filter order
     - 2
     - second-order lowpass
   * - fc, -3 dB frequency
     - 494.3 kHz
     - 500 kHz range at code 15, trimmed at typical: the AC of the noise bench's trim search (``trim_15.txt`` of its run)
   * - Top of the range
     - 230.7 mV rms (0.652 Vpp differential, where THD reaches -40 dBc, interpolated in dB of level between the two measured levels around it)
     - THD against level above
   * - Output noise
     - 124.5 uV rms
     - row noise (typical bw_khz=500), code 15, 1 kHz to 1 MHz, from ``signoff sim signoff/lubiq.toml noise --corner typical --samples 0 -j 1 --out build/sweeps/noise``
   * - Passband gain
     - -0.454 dB
     - the same AC at 10 kHz, differential output over differential source
   * - Input-referred noise
     - 131.2 uV rms
     - output noise over the passband gain
   * - DR
     - 64.9 dB (power ratio 3.091e+06)
     - top of the range over the input-referred noise
   * - FOM
     - 0.2603 fJ (2.603e-16 J)
     - P / (N fc DR)
