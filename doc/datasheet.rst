Lubiq datasheet
===============

Lubiq is a fully differential gm-C lowpass biquad on SKY130 with a maximally
flat response, a 500 kHz and a 1 MHz range, and a 5-bit code that trims the
cutoff. It wakes from power-down and filters within 10 us.

Every figure below is from the schematic (no layout is drawn yet), simulated
in ngspice 45 with estimated wire loads by ``signoff run signoff/lubiq.toml``
on this revision. No figure is from the model, which is not built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high R, high C
   * - fast
     - ff
     - 1.98 V
     - 85 C
     - low R, low C

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions and trim state
     - Typical
     - Slow
     - Fast
     - Limit
   * - -3 dB frequency error, 500 kHz range
     - trimmed at the corner (best of 32 codes)
     - +0.09 %
     - -0.92 %
     - -0.90 %
     - +-5 %
   * - -3 dB frequency error, 1 MHz range
     - trimmed at the corner
     - +0.32 %
     - -0.14 %
     - -1.05 %
     - +-5 %
   * - -3 dB frequency error, mismatch
     - 20 fixed-seed samples at typical, each trimmed
     - -1.20 to +1.23 %
     -
     -
     - +-5 %
   * - Codes to the nearer end of the range
     - trimmed, both ranges
     - 6 (500 kHz), 15 (1 MHz)
     - 3, 14
     - 10, 13
     - 2 or more
   * - Passband peaking
     - trimmed, both ranges
     - 0 dB
     - 0 dB
     - 0 dB
     - 1.0 dB
   * - THD, 100 kHz, 200 mVpp differential
     - 500 kHz range, trimmed
     - -71.1 dBc
     - -51.2 dBc
     - -61.4 dBc
     - -35 dBc (stretch -45 dBc)
   * - Output noise, 1 kHz to 1 MHz
     - 500 kHz range, trimmed, from .noise
     - 146.3 uV
     - 105.1 uV
     - 192.6 uV
     - 200 uV
   * - Gain at 100 kHz after ready
     - whole circuit with the sequencer, code 16 (untrimmed)
     - -0.58 dB
     - -0.54 dB
     - -0.84 dB
     - +-1 dB
   * - Wake, 500 kHz range
     - enable to 1 % of final, trimmed
     - 5.22 us
     - 5.30 us
     - 5.26 us
     - 10 us (stretch 5 us)
   * - Wake, 1 MHz range
     - enable to 1 % of final, trimmed
     - 4.25 us
     - 3.56 us
     - 4.29 us
     - 10 us (stretch 5 us)
   * - Analog power
     - 1 MHz range, code 16, after ready
     - 795 uW
     -
     -
     - 1 mW
   * - Power-down current
     - enable low
     -
     -
     - 0.13 uA
     - 2 uA
   * - Reference start-up
     - 0.15 uA
     - 2.59 us
     - 2.62 us
     - 2.61 us
     - 3 us

Noise at typical is 65 uV of flicker and 131 uV of thermal noise, and at
fast 91 uV and 170 uV. At fast the quads' Va-side devices give the largest
part, then the PMOS loads. On the 500 kHz range every corner trims near the
top of the DAC (codes 21 to 28), where the quads are quietest, so the slow
corner keeps only three spare codes.

.. figure:: response.png

   LP response at typical, trimmed (code 25 on the 500 kHz range, 16 on the
   1 MHz range), schematic. Made by ``make response``, which runs the trim
   bench at typical and plots with ``scripts/plot_response.py``.

Internal margins
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Slow
     - Fast
     - Limit
   * - Quad headroom, least of vgs - vth and vds - vdsat
     - all 32 codes, +-50 mV at each input
     - 64 mV
     - 7.3 mV
     - 126 mV
     - 0 mV or more
   * - CMFB phase margin
     - whole filter, codes 0 and 31, both ranges
     - 69.3 deg
     - 80.3 deg
     - 58.6 deg
     - 45 deg
   * - Follower phase margin, Va and Vb
     - whole filter, codes 0 and 31, both ranges
     - 63.6 deg
     - 66.1 deg
     - 64.7 deg
     - 45 deg
   * - Common-mode DC loop gain
     - worse of the two integrators
     - +8.5
     - +4.6
     - +10.8
     - +1 or more
   * - vcm follower phase margin
     - banks held and released, pin load 0 and 10 pF
     - 68.4 deg
     - 71.2 deg
     - 66.8 deg
     - 45 deg

Sequencing
----------

The sequencer runs on a 10 MHz clock. After ``en`` rises and passes its
two-stage synchroniser, the bias is enabled and ``hold`` ties every bank to
``vcm`` for 30 cycles on either range. ``hold`` then falls and ``ready`` rises,
3.25 us after ``en``. A change of ``range_1m`` while running drops ``ready``
and raises ``hold`` on one edge, switches the banks on the next, and restarts
the count, so the banks never switch while ``ready`` is high. The filter
filters again on the new range (-0.53 dB at 100 kHz after the second
``ready`` at typical, bench ``range_switch``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Load or drive
   * - ``inp inn``
     - from up to 1 kOhm a side, common mode from ``vcm``
   * - ``outp outn``
     - up to 0.2 pF a side, high impedance
   * - ``vcm``
     - up to 10 pF
   * - ``clk``, logic inputs
     - full-swing CMOS levels
