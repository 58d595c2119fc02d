Lubiq datasheet
===============

Lubiq is a fully differential gm-C lowpass biquad on SKY130 with a maximally
flat response, a 500 kHz and a 1 MHz range, and a 5-bit code that trims the
cutoff. Three identical transconductors (lubiq_gm) drive grounded MIM banks
in a lowpass-bandpass loop, and a sequencer clocked at 10 MHz holds the banks
at vcm through wake and range changes and raises ``ready`` when the filter
may be used. It wakes from power-down and filters within 5 us.

The IP ships as transistor-level netlists, the sequencer RTL and a
real-number SystemVerilog model (``rtl/lubiq_model.sv``) with parameter files
for the typical, slow and fast corners.

Sources of the figures
----------------------

Every figure names where it comes from.

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - transistors
     - ngspice 45, lubiq_gm as its extracted layout (capacitance only) in all
       three filter positions, the bias, the DAC and the banks as schematics
       with estimated wire loads, and the sequencer through d_cosim. From
       ``signoff run signoff/lubiq.toml`` on this revision; the bench is named
       in the table.
   * - extracted cell
     - lubiq_gm alone, extracted, from ``signoff run signoff/lubiq_gm.toml``
   * - model
     - ``lubiq_model`` with the corner's parameter file, from the run named
   * - RTL, routed
     - the sequencer in Icarus and Verilator, and through the OpenROAD flow on
       sky130_fd_sc_hd, from the ``logic`` and ``flow`` benches of the
       sign-off run

Trimmed figures use the code that each bench finds at its own corner by an AC
search (codes 0 and 31, the code that a geometric DAC would give and its
neighbours, then further neighbours until the best code has both of its own),
listed under Trim state. The rows marked untrimmed
run at code 16.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``inp inn``
     - in
     - differential input, common mode at ``vcm``
   * - ``outp outn``
     - out
     - lowpass output
   * - ``bpp bpn``
     - out
     - bandpass node, for observation only
   * - ``vcm``
     - out
     - common-mode reference for the driving stage
   * - ``code[4:0]``
     - in
     - tuning code, 0 for the lowest cutoff; may change while ``ready`` is high
   * - ``range_1m``
     - in
     - 1 selects the 1 MHz range; asynchronous, synchronised inside
   * - ``en``
     - in
     - wake request, active high; asynchronous, synchronised inside
   * - ``rst_n``
     - in
     - sequencer reset, active low; asserted asynchronously, released on the
       second clock edge
   * - ``clk``
     - in
     - 10 MHz clock
   * - ``ready``
     - out
     - the filter is filtering on the selected range
   * - ``vdd vss``
     -
     - supply, 1.62 to 1.98 V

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

Every figure assumes the source and load of the benches. Each input is driven
from 1 kOhm, and the inputs' common mode can be set in either of two ways:

- returned to ``vcm`` through the sources, as in most benches, or
- held at ``vcm`` by the driving stage's own common-mode loop, which takes
  ``vcm`` at a gate and draws no current from it (rows function_stage and
  wake_stage, and the vcm follower's phase margin).

``vcm`` may carry 0 to 10 pF besides, and must not be loaded resistively,
since the banks charge from it during hold. Each output carries 0.2 pF and no
resistive load. The logic inputs are full-swing CMOS, driven through 100 Ohm
with 1 ns edges, and the clock is 10 MHz.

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
     - code 20
     - code 9
   * - 1 MHz
     - code 15
     - code 19
     - code 10

Both ranges trim at nearly the same code, because each bank's switched half
equals the node's whole capacitance on the 1 MHz range. Every corner keeps at
least 9 codes to either end of the DAC; the crossings are in the design
notes.

The code is trimmed at the operating supply. At that code the cutoff stays
within 2.5% from 1.62 to 1.98 V at every corner (row f3db_supply, below), and
the sweep in doc/sweeps.rst gives it at five supplies. The crossings table in
the design notes gives the trimmed codes at 1.62 V.

.. figure:: response.png

   Lowpass response at typical, trimmed (code 15 on both ranges), from the
   transistors (bench trim). Made by ``make plots`` with
   ``scripts/plot_response.py``.

.. figure:: codes.png

   -3 dB frequency against code at the three corners. Lines are the model
   with each corner's parameter file, points the transistors' trim search at
   the same corner. Made by ``make model-sweep`` and ``make plots``
   (``scripts/plot_codes.py``).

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
     - Source (bench)
   * - -3 dB frequency error, 500 kHz range
     - trimmed at the corner
     - -1.14 %
     - +1.41 %
     - -1.12 %
     - +-5 %
     - transistors (trim)
   * - -3 dB frequency error, 1 MHz range
     - trimmed at the corner
     - -1.32 %
     - -0.22 %
     - -0.26 %
     - +-5 %
     - transistors (trim)
   * - -3 dB frequency error, mismatch
     - 20 fixed-seed samples at typical, each trimmed
     - -1.31 to +1.39 %
     -
     -
     - +-5 %
     - transistors (trim)
   * - Codes to the nearer end of the range
     - trimmed, 500 kHz and 1 MHz
     - 15, 15
     - 11, 12
     - 9, 10
     - 2 or more
     - transistors (trim)
   * - Passband peaking
     - trimmed, 500 kHz and 1 MHz
     - 0.00, 0.01 dB
     - 0.00, 0.00 dB
     - 0.00, 0.03 dB
     - 1.0 dB
     - transistors (trim)
   * - -3 dB frequency over supply
     - at the code trimmed at the corner, vdd 1.62 and 1.98 V, larger change
       from the corner's own supply, both ranges
     - -0.55 %
     - +1.38 %
     - -2.20 %
     - +-2.5 % (own row)
     - transistors (trim)
   * - Stopband, 20 times the nominal cutoff
     - trimmed, against an ideal second-order lowpass at the measured
       cutoff, worse range
     - -0.61 dB
     - +0.44 dB
     - -1.00 dB
     - +-3 dB (own row)
     - transistors (trim)
   * - THD, 100 kHz, 200 mVpp differential
     - 500 kHz range, trimmed
     - -66.6 dBc
     - -64.8 dBc
     - -65.6 dBc
     - -35 dBc (stretch -45 dBc)
     - transistors (thd)
   * - THD, mismatch
     - 20 fixed-seed samples at typical, each trimmed
     - -58.0 dBc at worst
     -
     -
     - -35 dBc
     - transistors (thd)
   * - Output noise, 1 kHz to 1 MHz
     - 500 kHz range, trimmed, from .noise
     - 124.5 uV
     - 100.9 uV
     - 146.1 uV
     - 200 uV
     - transistors (noise)
   * - Gain at 100 kHz after ready
     - code 16 (untrimmed), 500 kHz range, with the sequencer
     - -0.46 dB
     - -0.52 dB
     - -0.35 dB
     - +-1 dB
     - transistors (function)
   * - Gain at 100 kHz after ready, 1.62 V
     - as above, ff, 85 C, 1.62 V
     -
     -
     - -0.80 dB
     - +-1 dB
     - transistors (function)
   * - Gain at 100 kHz after ready, driving stage
     - code 16 (untrimmed), 500 kHz range, with the sequencer, the inputs'
       common mode held at ``vcm`` by a driving stage with a 5 MHz loop,
       50 fF on ``vcm``
     - -0.46 dB
     - -0.52 dB
     - -0.35 dB
     - +-1 dB (own row)
     - transistors (function_stage)
   * - Wake, 500 kHz range
     - ``en`` to 1 % of final, trimmed
     - 4.73 us
     - 4.64 us
     - 4.76 us
     - 10 us (stretch 5 us)
     - transistors (wake)
   * - Wake, 1 MHz range
     - ``en`` to 1 % of final, trimmed
     - 3.52 us
     - 3.48 us
     - 3.53 us
     - 10 us (stretch 5 us)
     - transistors (wake)
   * - Wake, driving stage
     - as above, the inputs' common mode held exactly at ``vcm`` by a
       driving stage, 50 fF on ``vcm``, 500 kHz and 1 MHz
     - 4.73, 3.52 us
     - 4.64, 3.48 us
     - 4.76, 3.53 us
     - 10 us (own row)
     - transistors (wake)
   * - Output at hold release
     - 100 mV differential applied, both ranges, trimmed
     - 0.10 mV
     - 0.88 mV
     - 0.04 mV
     - 5 mV (own row)
     - transistors (wake)
   * - Range change while ready
     - gain at 100 kHz after ``ready`` returns on 1 MHz, code 16
     - -0.45 dB
     -
     -
     - +-1 dB (own row)
     - transistors (range_switch)
   * - Analog power
     - 1 MHz range, code 16, after ready
     - 795 uW
     -
     -
     - 1 mW
     - transistors (power)
   * - Power-down current
     - ``en`` low, code 31
     -
     -
     - 0.18 uA
     - 2 uA
     - transistors (powerdown)
   * - Reference start-up
     - from ``en``, and from 1 us and 100 us supply ramps
     - 1.86 us
     - 2.13 us
     - 1.75 us
     - 3 us
     - transistors (startup)
   * - Model against transistors, -3 dB frequency
     - trimmed, 500 kHz and 1 MHz
     - -0.09, -0.41 %
     - +0.19, -0.11 %
     - -0.02, -0.45 %
     - +-3 %
     - model and transistors (model)

Noise at typical is 31 uV of flicker and 121 uV of thermal noise, and at
fast 35 uV and 142 uV. ngspice has no periodic noise analysis, so these are
.noise results at the operating point after ready.

Over the 20 mismatch samples of the THD row the differential output offset
has a mean of +0.5 mV and a standard deviation of 6.4 mV (-11.6 to +11.3 mV),
and the output common mode lies between 1.014 and 1.059 V (mean 1.032 V).

.. figure:: thd.png

   Output harmonics at typical, code 15, 100 kHz and 200 mVpp, from the
   transistors (bench thd, two periods after 10 us). Made by ``make plots``
   with ``scripts/plot_datasheet.py``.

.. figure:: noise.png

   Differential output noise density at typical, code 15, 500 kHz range, from
   the transistors (bench noise). Made by ``make plots``.

Level, supply and figure of merit
---------------------------------

These come from ``make sweeps`` (transistors, lubiq_gm extracted), whose
tables, runs and method are in doc/sweeps.rst.

.. figure:: sweep_thd.png

   THD, HD3 and HD2 against the differential input level at typical, 500 kHz
   range, 100 kHz, trimmed (code 15). THD is -66.6 dBc at 0.2 Vpp, -51.7 dBc
   at 0.4 Vpp and -30.4 dBc at 1.0 Vpp, all of it HD3. Made by
   ``make sweep-thd``.

.. figure:: sweep_supply.png

   -3 dB frequency at the code trimmed at each corner's own supply, against
   supply from 1.62 to 1.98 V, as a change from its value at that supply
   (-2.2 to +1.4% over every corner and range). Made by ``make sweep-supply``.

The figure of merit P/(N fc DR) at typical is 0.260 fJ, with P = 795.3 uW
(row power, 1 MHz range, code 16), N = 2, fc = 494.3 kHz (500 kHz range,
code 15, trimmed) and DR = 64.9 dB, the input level at which THD reaches
-40 dBc (0.652 Vpp differential) over the input-referred noise of the row
noise (131.2 uV rms). Made by ``make sweep-fom``.

Power-down
----------

With ``en`` low the sequencer holds ``bias_en`` low, every current source is
cut, every gate is pulled to its off rail and ``vcm`` is discharged, so the
banks sit at 0 V. The core draws 0.17 uA at the fast corner (ff, 85 C,
1.98 V). The inputs should be at 0 V or left to the driving stage, which
loses its common-mode reference with ``vcm``.

Sequencer timing
----------------

The sequencer counts 10 MHz clocks. Times are from the rising edge of ``en``
or ``range_1m`` with the benches' clock phase, so each can be up to one clock
later in use.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - Time
   * - ``en`` through its synchroniser, then ``bias_en`` and ``hold`` high
     - 3
     - 0.25 us
   * - hold on the 500 kHz range (N500), then ``hold`` low and ``ready`` high
     - 24
     - ``ready`` 2.65 us after ``en``
   * - hold on the 1 MHz range (N1M)
     - 22
     - ``ready`` 2.45 us after ``en``
   * - ``range_1m`` changed while ready: ``ready`` low and ``hold`` high
     - 3
     -
   * - the banks switch (``wide``), one clock after ``ready`` falls
     - 1
     -
   * - then the new range's count, and ``ready`` again
     - 24 or 22
     -
   * - ``en`` low: ``bias_en`` and ``ready`` low, ``hold`` high
     - 3
     -
   * - ``rst_n`` released: registers leave reset
     - 2
     -

Each count covers the time at the slow corner for the reference to start and
``vcm`` to bring the bank tops within 1 % of their held value, plus 10 %. In
the sign-off run of this revision that time is 2.14 us on 500 kHz and 1.92 us
on 1 MHz (bench wake, slow, trimmed). While ``hold`` is high the vcm
follower runs at three times its tail current to charge the banks. After
``ready`` the output settles into 1 % within about 2.1 us on 500 kHz and
1.1 us on 1 MHz.

A code change takes effect at once and needs no sequencing: the cutoff moves
with G while ``ready`` stays high. A range change while ``ready`` is high
drops ``ready`` before the banks switch, so the filter is never ready with a
bank changing.

.. figure:: wake.png

   Wake at typical with 100 mV held at the input, trimmed (code 15 on both
   ranges), from the transistors (bench wake). The dotted lines mark
   ``ready``. Made by ``make plots`` with ``scripts/plot_datasheet.py``.

The sequencer's verification, from the sign-off run:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
   * - Self-checking testbench around the model (wake on each range, ``en``
       dropped mid-wake, range change while ready, reset mid-count, code
       change while ready), Icarus and Verilator
     - 0 of 96 checks failed (48 in each)
     - 0
   * - Reset test in Icarus, outputs unknown after reset (8 outputs)
     - 0
     - 0
   * - Routing violations and unrouted nets after the stock flow
     - 0
     - 0
   * - Worst setup slack, slow and fast (10 MHz, 5 % derate)
     - 3.86 ns, 4.60 ns
     - 0 or more
   * - Worst hold slack, slow and fast (5 % derate)
     - 0.377 ns, 0.103 ns
     - 0 or more

The flow places and routes lubiq_seq on sky130_fd_sc_hd (63 cells from
synthesis, 19 of them flip-flops) in a 53 x 53 um die. It repairs at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries together, and the
bench times the routed block with each library alone, with the flow's own
nominal extraction, and with recovery and removal checks on every register
behind the reset synchroniser. The worst setup figure is the 5 ns bound on
the asynchronous inputs; register paths keep about 97 ns. The worst hold
figure is a removal check behind the reset synchroniser.

The model
---------

``lubiq_model`` has the pins of the IP except ``bpp``, ``bpn``, ``vdd`` and
``vss``. The inputs and outputs are ``real`` voltages, and ``vcm`` is a
``real`` output. It contains ``lubiq_seq`` itself, so ``ready``, the hold and
the bank switch follow the same clock edges as the IP. Its analog part
integrates the two node equations with a fourth-order Runge-Kutta step of
2 ns::

   c_bp dvbp/dt = G1in(vin) - G1fb(vlp) - G3(vbp) - 2 g_out vbp
   c_lp dvlp/dt = G2(vbp) - g_out vlp

with each cell's current ``g v (1 + cubic v^2)``, G(code) and g_out from a
table of 32 codes and the node capacitances of the range that the sequencer
selects. While ``hold`` is high both nodes are held at zero, and with the bias
off the outputs sit at 0 V.

Its parameters come from the model bench, which simulates lubiq_gm (extracted)
with the bias and DAC over all 32 codes and the banks with the cells' loads on
both ranges at each corner. The files are ``rtl/model/lubiq_typical.params``,
``lubiq_slow.params`` and ``lubiq_fast.params``, written by ``make
model-params``. The model meets the transistors' -3 dB frequency within 0.5 %
at the trimmed codes and within 0.6 % at every code of both ranges at every
corner (``make model-sweep``, ``doc/model_sweep.rst``). It has no noise,
mismatch, offset, common-mode dynamics or even-order distortion, its
third-order distortion comes from a fit of the cell alone
(``doc/model_spectrum.rst``: THD -69.2 dBc at typical against the transistors'
-66.6 dBc, and -75.0 against -65.6 dBc at fast), and its lowpass gain is 0.01
to 0.12 dB under the transistors' at low frequency, the most at fast.

To run it, compile it with the sequencer and give the parameter file of the
corner::

   iverilog -g2012 -o sim.vvp tb.sv rtl/lubiq_model.sv rtl/lubiq_seq.sv
   vvp sim.vvp +lubiq_params=rtl/model/lubiq_typical.params

   verilator --binary --timing --timescale 1ns/1ps --top-module tb \
     tb.sv rtl/lubiq_model.sv rtl/lubiq_seq.sv
   obj_dir/Vtb +lubiq_params=rtl/model/lubiq_typical.params

The model stops with a message if the file is missing, incomplete or holds a
conductance or capacitance that is not physical. In a receive-chain
simulation the trimmed code of the corner (Trim state) gives the nominal
cutoff.

Internal margins
----------------

These come from the transistors (benches saturation and stability), untrimmed
at codes 0 and 31 or over all 32 codes as stated.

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
     - 67.7 mV
     - 46.8 mV
     - 73.4 mV (71.2 mV at 1.62 V)
     - 0 mV or more
   * - Drain margin of every conducting device in lubiq_gm
     - all 32 codes, +-50 mV at each input
     - 77.2 mV
     - 35.6 mV
     - 19.8 mV (19.4 mV at 1.62 V)
     - 0 mV or more
   * - Drain margin of the Va follower and the Va shunt
     - all 32 codes, +-50 mV at each input
     - 77.2 mV
     - 35.6 mV
     - 112.9 mV
     - 25 mV (own row)
   * - Drain margin of every conducting device in lubiq_bias and lubiq_dac
     - all 32 codes, start-up, switches and hold boost aside
     - 94.8 mV
     - 77.4 mV
     - 92.7 mV (44.6 mV at 1.62 V)
     - 0 mV or more
   * - Quad headroom and device drain margin under flavour skew
     - nfet_01v8_lvt and nfet_01v8 thresholds 25 mV apart each way
     -
     - 1.3 mV and 24.3 mV at worst
     -
     - 0 mV or more
   * - CMFB phase margin
     - whole filter, codes 0 and 31, both ranges
     - 74.2 deg
     - 96.2 deg
     - 53.0 deg
     - 45 deg
   * - Follower phase margin, Va and Vb
     - whole filter, codes 0 and 31, both ranges
     - 51.2 deg
     - 61.5 deg
     - 49.0 deg
     - 45 deg
   * - Common-mode DC loop gain
     - worse of the two integrators
     - +9.5
     - +3.4
     - +17.5
     - +1 or more
   * - vcm follower phase margin
     - code 16, banks held and released, 0 and 10 pF on ``vcm``, with the
       inputs' common mode returned to ``vcm`` through 1 kOhm a side or held
       by a driving stage (then only the CMFB reference gates, the hold
       switches and the wiring besides)
     - 61.4 deg
     - 66.4 deg
     - 56.0 deg
     - 45 deg

Over the 20 mismatch samples at slow, each trimmed, the quads' own devices in
the extracted cells keep at least 23.1 mV (row quad_saturation_mismatch, at the
trimmed code and code 31, both input peaks). The least device margin is the Va
shunt's at slow, 35.6 mV, and the Vb follower's at fast, 19.8 mV at code 31.
The Va shunt's gate sits 0.1 V under the follower's drain (design notes,
sixth cut), so the Va follower keeps 112.9 mV at fast. The flavour skew takes
the Vb pair's overdrive up or down by about 45 mV, because it rests on the
difference of the two flavours' thresholds (design notes, fifth cut). With the
lvt threshold 25 mV under the standard-Vt one the Va shunt keeps 24.3 mV at
slow, and with it 25 mV over, the quads keep 1.3 mV, short of the project's
target of 25 mV.

Leaves on their own
-------------------

Each leaf has a configuration of its own with one row on the leaf alone. The
bias, the DAC and the banks are not drawn yet, so signoff holds their rows to
the schematic and lists them as open. The figures are from ``signoff run`` of
each configuration on this revision.

.. list-table::
   :header-rows: 1

   * - Row (configuration)
     - Conditions
     - Typical
     - Slow
     - Fast
     - Limit
   * - dac_dnl (lubiq_dac)
     - largest step of ln(vrb - vra) against the mean step, codes 0 to 31,
       fed by lubiq_bias
     - 0.0004 LSB
     - 0.0056 LSB
     - 0.0049 LSB
     - 0.5 LSB
   * - bias_start (lubiq_bias)
     - from ``en`` to every sink within 1% of a running copy, each sink into
       its next stage's input
     - 1.10 us
     - 1.26 us
     - 0.59 us
     - 3 us
   * - bank_loss (lubiq_cap_bp)
     - 90 degrees less the phase of the bank's admittance, top at vcm, the
       worse of 1 MHz with wide high and 2 MHz with wide low
     - 0.15 deg
     - 0.17 deg
     - 0.15 deg
     - 1 deg
   * - bank_loss (lubiq_cap_lp)
     - as above
     - 0.11 deg
     - 0.12 deg
     - 0.11 deg
     - 1 deg
   * - gm_quad_saturation (lubiq_gm, extracted)
     - the least quad overdrive and drain margin, codes 0 and 31, 100 mV
       peak at the inputs
     - 67.5 mV
     - 63.0 mV
     - 74.0 mV
     - 0 mV

Transconductor layout
---------------------

lubiq_gm is drawn by ``layout/lubiq_gm.tcl`` with the kit's device generators.
Both quads share one common-centroid array of two rows of lvt devices. Each
row is split at the centre into two diffusions (lower row M1A M4B M3A M2B and
M3B M2A M1B M4A, the upper row the same turned about the centre), so the va
and vb pairs of each quad sit at equal moments about the centre, and a dummy
of the quads' own length ends every diffusion. The outp and outn fingers take
mirrored positions and each output runs beside va in one row and vb in the
other. The replica sits at the end of the rows, the loads are interdigitated
PNNP, the CMFB row is MC1 MC2 MC4 MC3 MC3 MC4 MC2 MC1 with its dummies in the
same diffusion, the followers MFA and MFB are A B B A in identical diffusions,
and their current sources MPFA and MPFB and the level shift's source MPFL are
interdigitated with MPB. The Va shunt's level shift (RLA under its bypass MIM
CLA) fills the free end of the follower row, so the area did not grow. Vss
tracks run beside each quad row and between the v1 and v2 tracks, so that in
G1 the filter input is shielded from the opposite output. The figures below
are from ``signoff run signoff/lubiq_gm.toml``, which also shows zero DRC
errors in the KLayout deck and Magic's full rules and an LVS match, and the
capacitances from ``make caps`` on its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 23,500 um^2 (236 x 99.5 um)
   * - Extracted wiring capacitance
     - 2,504 fF in all
   * - Quad headroom of the lone cell (gm_quad_saturation)
     - 67.5 mV typical, 63.0 mV slow, 74.0 mV fast (codes 0 and 31)

.. figure:: lubiq_gm_layout.png

   lubiq_gm, made by ``scripts/plot_layout.py`` from the GDS that
   ``make layout`` writes.

Extracted capacitances
~~~~~~~~~~~~~~~~~~~~~~

The signal pairs (outp and outn, v1, v2 and the CMFB tails) are balanced within
1.2% of their totals, and the follower gates vra and vrb within 2.6%. fay and
fby are not a differential pair in the circuit: fay carries two 30 x 30 um
compensation MIMs and fby one, and with each MIM's own top-plate capacitance
taken off their wiring agrees within 1.8% (fay also has MPFL's drain). The input of G1 (v1p, v1n) couples
about 1.6 fF to each output, of which 1.5 fF sits inside the quad devices
between adjacent diffusion columns, so it is the same to either sign.

.. include:: lubiq_gm_caps.rst
