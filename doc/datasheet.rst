Lubiq datasheet
===============

Lubiq is a fully differential gm-C lowpass biquad on SKY130 with a maximally
flat response, a 500 kHz and a 1 MHz range, and a 5-bit code that trims the
cutoff. It wakes from power-down and filters within 10 us.

Every figure below comes from ``signoff run signoff/lubiq.toml`` on this
revision, simulated in ngspice 45, unless its row names another run. In that
run the transconductor lubiq_gm is the extracted layout (capacitance only) in
all three filter positions, and the bias, the DAC and the banks are schematics
with estimated wire loads. No figure is from the model, which is not built
yet. Trimmed figures use the code that the bench finds at its own corner.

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

The fast process at 85 C with a 1.62 V supply is held by own rows as well
(function_low_supply and the two saturation rows).

Trim state
----------

.. list-table::
   :header-rows: 1

   * - Range
     - Typical
     - Slow
     - Fast
   * - 500 kHz
     - code 15
     - code 19
     - code 11
   * - 1 MHz
     - code 15
     - code 18
     - code 13

Both ranges trim at nearly the same code, because each bank's switched half
equals the node's whole capacitance on the 1 MHz range. Every corner keeps at
least 11 codes to either end of the DAC, and every crossing of the design notes
at least 4.

The cutoff at a fixed code follows the supply at the fast corner, because the
string's PMOS mirror leaves saturation as the supply falls and lowers vcm
there on purpose (design review, D1). The code is trimmed at the operating
supply. The crossings table in the design notes gives the trimmed codes at
1.62 V.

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
     - +1.11 %
     - +1.23 %
     - -0.70 %
     - +-5 %
   * - -3 dB frequency error, 1 MHz range
     - trimmed at the corner
     - -0.28 %
     - -1.31 %
     - +0.80 %
     - +-5 %
   * - -3 dB frequency error, mismatch
     - 20 fixed-seed samples at typical, each trimmed
     - -1.38 to +1.26 %
     -
     -
     - +-5 %
   * - Codes to the nearer end of the range
     - trimmed, 500 kHz and 1 MHz
     - 15, 15
     - 12, 13
     - 11, 13
     - 2 or more
   * - Passband peaking
     - trimmed, 500 kHz and 1 MHz
     - 0.00, 0.04 dB
     - 0.00, 0.01 dB
     - 0.00, 0.07 dB
     - 1.0 dB
   * - THD, 100 kHz, 200 mVpp differential
     - 500 kHz range, trimmed
     - -58.9 dBc
     - -48.6 dBc
     - -62.4 dBc
     - -35 dBc (stretch -45 dBc)
   * - THD, mismatch
     - 20 fixed-seed samples at typical, each trimmed
     - -52.0 dBc at worst
     -
     -
     - -35 dBc
   * - Output noise, 1 kHz to 1 MHz
     - 500 kHz range, trimmed, from .noise
     - 140.3 uV
     - 103.2 uV
     - 181.6 uV
     - 200 uV
   * - Gain at 100 kHz after ready
     - whole circuit with the sequencer, code 16 (untrimmed)
     - -0.31 dB
     - -0.31 dB
     - -0.25 dB
     - +-1 dB
   * - Gain at 100 kHz after ready, 1.62 V
     - as above, ff, 85 C, 1.62 V
     -
     -
     - -0.77 dB
     - +-1 dB
   * - Wake, 500 kHz range
     - enable to 1 % of final, trimmed
     - 6.23 us
     - 6.25 us
     - 6.26 us
     - 10 us (stretch 5 us)
   * - Wake, 1 MHz range
     - enable to 1 % of final, trimmed
     - 4.04 us
     - 4.06 us
     - 4.03 us
     - 10 us (stretch 5 us)
   * - Output at hold release
     - 100 mV differential applied, both ranges
     - 0.11 mV
     - 0.51 mV
     - 0.05 mV
     - 5 mV (own row)
   * - Analog power
     - 1 MHz range, code 16, after ready
     - 744 uW
     -
     -
     - 1 mW
   * - Power-down current
     - enable low
     -
     -
     - 0.17 uA
     - 2 uA
   * - Reference start-up
     - from enable, from a 1 us and a 100 us supply ramp
     - 0.74 us
     - 0.92 us
     - 0.70 us
     - 3 us

Noise at typical is 57 uV of flicker and 128 uV of thermal noise, and at
fast 75 uV and 165 uV. The 500 kHz wake misses its 5 us stretch bar, because
vcm must charge about 100 pF of banks before hold is released (3.5 us at
slow).

Over the 20 mismatch samples of the THD row the differential output offset
has a mean of +1.2 mV and a 3-sigma spread of 20.5 mV (-11.5 to +14.7 mV), and
the output common mode lies between 1.068 and 1.159 V (mean 1.109 V).

.. figure:: response.png

   LP response at typical, trimmed (code 15 on both ranges), lubiq_gm
   extracted. Made by ``make response``, which runs the
   trim bench at typical and plots with ``scripts/plot_response.py``.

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
     - 64.2 mV
     - 6.7 mV
     - 124.7 mV (119.6 mV at 1.62 V)
     - 0 mV or more
   * - Drain margin of every conducting device in lubiq_gm
     - all 32 codes, +-50 mV at each input
     - 46.1 mV
     - 27.1 mV
     - 64.4 mV (32.0 mV at 1.62 V)
     - 0 mV or more
   * - CMFB phase margin
     - whole filter, codes 0 and 31, both ranges
     - 70.6 deg
     - 80.6 deg
     - 56.4 deg
     - 45 deg
   * - Follower phase margin, Va and Vb
     - whole filter, codes 0 and 31, both ranges
     - 53.0 deg
     - 66.2 deg
     - 50.7 deg
     - 45 deg
   * - Common-mode DC loop gain
     - worse of the two integrators
     - +8.9
     - +5.0
     - +11.5
     - +1 or more
   * - vcm follower phase margin
     - banks held and released, pin load 0 and 10 pF
     - 75.3 deg
     - 77.0 deg
     - 75.5 deg
     - 45 deg

The quad headroom at slow is short of the 25 mV that the design aims for on
the extracted cell. The design notes give the attempts.

Transconductor layout
---------------------

lubiq_gm is drawn by ``layout/lubiq_gm.tcl`` with the kit's device generators.
Both quads share one common-centroid array of two rows with dummies, the
replica sits at its end, the loads are interdigitated PNNP and the CMFB pairs
are ABBA. The figures below are from ``signoff run signoff/lubiq_gm.toml``,
which also shows zero DRC errors in the KLayout deck and Magic's full rules and
an LVS match.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 19,375 um^2
   * - Extracted wiring capacitance
     - 1,577 fF in all, of which 484 fF is between vdd and vss
   * - Quad headroom of the lone cell (gm_quad_saturation)
     - 63.9 mV typical, 13.7 mV slow, 124.7 mV fast (codes 0 and 31)

.. figure:: lubiq_gm_layout.png

   lubiq_gm, made by ``scripts/plot_layout.py`` from the GDS that
   ``make layout`` writes.

Sequencing
----------

The sequencer runs on a 10 MHz clock. After ``en`` rises and passes its
two-stage synchroniser, the bias is enabled and ``hold`` ties every bank to
``vcm`` for 39 cycles on the 500 kHz range or 27 on the 1 MHz range. Each
count is the time for the reference to start and vcm to bring the bank tops
within 1% at the slow corner, plus 10%. ``hold`` then falls and ``ready``
rises, 4.15 us after ``en`` on 500 kHz and 2.95 us on 1 MHz. A change of
``range_1m`` while running drops ``ready`` and raises ``hold`` on one edge,
switches the banks on the next, and restarts the count, so the banks never
switch while ``ready`` is high. The filter filters again on the new range
(-0.30 dB at 100 kHz after the second ``ready`` at typical, bench
``range_switch``).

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
