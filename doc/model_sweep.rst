Model sweep
===========

The real-number model ``lubiq_model`` (``rtl/lubiq_model.sv``) integrates the
two node equations of the biquad and carries the sequencer RTL inside it, so
``ready``, ``hold`` and the bank switch follow the same clocks as the IP. It
reads the parameters of one corner from a file given as ``+lubiq_params=FILE``.
The files of the three corners are ``rtl/model/lubiq_typical.params``,
``lubiq_slow.params`` and ``lubiq_fast.params``. They are generated, and
``make model-params`` copies them from the run folders of the model bench.

Parameters from block simulations
---------------------------------

The model bench (``benches/model.py``, bench ``model`` of
``signoff/lubiq.toml``) simulates its blocks at the corner that signoff hands
it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``: one lubiq_gm
(extracted) with lubiq_bias and lubiq_dac, and a pair of each bank
(``benches/model/blocks.inc``). The cell's outputs are tied through zero-volt
sources to one node that its own CMFB holds, and every pin's current is read
through a zero-volt source. Each of the 32 codes gives one line of the file.

=============  ==============================================================
Parameter      Block simulation
=============  ==============================================================
``g_in``       real part of the current from the outputs per volt on input
               pair 1, AC at 100 kHz
``g_fb``       the same for input pair 2
``g_out``      real part of the differential output admittance at 100 kHz
``cubic``      fifth-order fit over +-0.15 V of the output current while each
               pair in turn ramps slowly across +-0.2 V, mean of the two pairs
``c_bp_*``     imaginary parts of the admittances at 100 kHz, summed a side
``c_lp_*``     as the core connects them (below), mean over the codes
``vcm``        the DAC's vcm, mean over the codes
=============  ==============================================================

G moves by about 1.2% for every 10 mV of the quads' input common mode. In the
filter every quad except G1's input pair sits at the common mode of a node,
which a CMFB holds 8 to 12 mV above vcm at typical. A first characterisation
with the lone cell's inputs at vcm put the cutoff 1.25% above the
transistors' (typical, code 16, exploratory runs outside the bench), so the
deck moves both input pairs onto the cell's own output level in three passes
before the runs of each code. The residue is printed as ``level_error_mv`` (0.002 to
0.006 mV).

The node capacitances are the sums below, with each cell's capacitance matrix
between its output and its two input pairs. G3 has both pairs and its output
on BP, so its transcapacitances between them land on BP as well.

=====  ==================================================================
Node   Contributions a side
=====  ==================================================================
BP     lubiq_cap_bp, outputs of G1 and G3, both input pairs of G2 and G3
LP     lubiq_cap_lp, output of G2, input pair 2 of G1, the 0.2 pF load
=====  ==================================================================

The bench then runs the trim search of the trim bench (32 AC runs of the whole
filter), drives the model at the trimmed code with 47 tones of 0.2 mV (a
10 kHz reference, then tones 1% apart within 10% of the transistors' cutoff and
5% apart out to half and twice it), reads each tone's gain over a 1 ms window
with ``measure/tones.py`` and prints ``f3db_err_pct``, the model's -3 dB
frequency against the transistors'.

=========  =====  ====  ===============  ==========  ========
Corner     Range  Code  Transistors kHz  Model kHz   Error %
=========  =====  ====  ===============  ==========  ========
typical    500k   15    494.28           493.82      -0.09
typical    1M     15    986.78           982.69      -0.41
slow       500k   20    507.07           508.05      +0.19
slow       1M     19    997.84           996.71      -0.11
fast       500k   9     494.41           494.30      -0.02
fast       1M     10    997.36           992.84      -0.45
=========  =====  ====  ===============  ==========  ========

These come from ``make model-params``, which runs ``signoff sim
signoff/lubiq.toml model --corner CORNER --samples 0 -j 2`` at each corner,
with lubiq_gm extracted and the other blocks as schematics. The row
model_f3db (+-3%) is met at every corner and both ranges. On this revision
``make model-params`` took 196, 197 and 160 s for the three corners, two
runs at a time on a machine shared with other simulations.

What the model leaves out
-------------------------

The cells' transadmittances carry a small imaginary part, about 36 fF from
each input pair to the output at typical, or an excess delay near 0.6 ns. In
G3 it lands on BP and is in ``c_bp``. In G1 and G2 it acts between nodes, which
the model's equations do not have, and it is why the model's cutoff sits 0.1
to 0.7% under the transistors'. An exploratory reconstruction from the cell's
whole admittance matrix (typical, code 16, outside the bench) put this at
0.5% on the 1 MHz range and 0.3% on the 500 kHz range. That is well inside
the 3% of the row, so the model keeps its equations and its file format.

G1's input pair sees the driving stage's common mode, vcm, while the model
takes every pair at the node level. The ratio of G1's two pairs sets the
lowpass gain, so the model's gain at 10 kHz is 0.01 to 0.36 dB under the
transistors', the most at fast. This is listed under the results below and
is not corrected.

Sweep over every code
---------------------

``make model-sweep`` runs ``make model-params`` first, so that parameters and
transistors come from the same runs, and then ``model/sweep.py``. That drives
the model under Verilator on each range with about 230 tones of 0.1 mV, 1%
apart from 0.3 to 3 times the range's nominal cutoff, at every code in turn
after 20 us of settling, over a 0.5 ms window. The sum peaks near 3 mV, so the
cubic term stays out. The transistors' cutoff at each code is read from the
trim of the bench run at that corner and range, which ``make model-params``
runs over every code (``LUBIQ_MODEL_EVERY_CODE=1``); in the sign-off the
model bench searches only for the trimmed code.

The tables give the model's -3 dB frequency and its error from the
transistors, from ``make model-sweep`` on this revision (lubiq_gm extracted,
the other blocks schematic).

500 kHz range

====  =============  =========  ==========  =========  ==========  =========
Code  Typical (kHz)  Error (%)  Slow (kHz)  Error (%)  Fast (kHz)  Error (%)
====  =============  =========  ==========  =========  ==========  =========
0     323.8          -0.19      285.7       +0.15      386.9       -0.03
1     333.0          -0.24      294.1       +0.16      397.5       -0.10
2     342.5          -0.18      302.7       +0.15      408.5       -0.03
3     352.3          -0.22      311.5       +0.16      419.7       -0.08
4     362.4          -0.17      320.7       +0.15      431.3       -0.02
5     372.7          -0.20      330.0       +0.17      443.2       -0.06
6     383.4          -0.15      339.7       +0.15      455.4       -0.03
7     394.3          -0.18      349.6       +0.17      468.0       -0.04
8     405.6          -0.14      359.8       +0.16      481.0       -0.03
9     417.1          -0.16      370.4       +0.18      494.3       -0.02
10    429.0          -0.13      381.2       +0.16      508.0       -0.03
11    441.3          -0.14      392.3       +0.18      522.0       -0.01
12    453.9          -0.12      403.7       +0.17      536.5       -0.03
13    466.8          -0.12      415.5       +0.19      551.4       +0.01
14    480.1          -0.10      427.7       +0.17      566.7       -0.03
15    493.8          -0.10      440.1       +0.20      582.4       +0.02
16    507.9          -0.09      452.9       +0.18      598.6       -0.03
17    522.4          -0.08      466.1       +0.21      615.3       +0.03
18    537.3          -0.08      479.7       +0.19      632.4       -0.04
19    552.6          -0.05      493.7       +0.21      650.0       +0.04
20    568.3          -0.07      508.1       +0.19      668.1       -0.02
21    584.5          -0.03      522.8       +0.22      686.7       +0.05
22    601.2          -0.06      538.0       +0.20      705.9       +0.00
23    618.3          -0.01      553.7       +0.23      725.6       +0.06
24    635.9          -0.05      569.8       +0.21      745.8       +0.03
25    654.0          +0.01      586.3       +0.25      766.6       +0.08
26    672.6          -0.03      603.3       +0.22      788.0       +0.06
27    691.8          +0.03      620.8       +0.26      810.0       +0.09
28    711.5          -0.02      638.8       +0.23      832.7       +0.08
29    731.8          +0.05      657.4       +0.27      855.9       +0.10
30    752.6          -0.01      676.4       +0.24      879.8       +0.11
31    774.0          +0.07      696.0       +0.28      904.4       +0.11
====  =============  =========  ==========  =========  ==========  =========

1 MHz range

====  =============  =========  ==========  =========  ==========  =========
Code  Typical (kHz)  Error (%)  Slow (kHz)  Error (%)  Fast (kHz)  Error (%)
====  =============  =========  ==========  =========  ==========  =========
0     644.5          -0.53      577.0       -0.08      756.4       -0.49
1     662.9          -0.58      593.9       -0.15      777.2       -0.47
2     681.8          -0.52      611.2       -0.08      798.5       -0.49
3     701.3          -0.56      629.1       -0.15      820.5       -0.45
4     721.3          -0.50      647.5       -0.08      843.1       -0.49
5     741.9          -0.53      666.4       -0.14      866.4       -0.43
6     763.0          -0.48      685.9       -0.07      890.3       -0.49
7     784.8          -0.51      706.0       -0.14      914.9       -0.41
8     807.2          -0.47      726.6       -0.07      940.1       -0.49
9     830.2          -0.49      747.8       -0.14      966.1       -0.40
10    853.9          -0.45      769.6       -0.07      992.8       -0.45
11    878.2          -0.46      792.1       -0.14      1020.3      -0.39
12    903.2          -0.44      815.2       -0.07      1048.6      -0.42
13    929.0          -0.44      839.0       -0.13      1077.7      -0.38
14    955.5          -0.42      863.4       -0.06      1107.6      -0.39
15    982.7          -0.41      888.6       -0.13      1138.3      -0.36
16    1010.7         -0.41      914.5       -0.06      1169.9      -0.36
17    1039.5         -0.39      941.1       -0.12      1202.4      -0.35
18    1069.1         -0.39      968.5       -0.05      1235.9      -0.33
19    1099.5         -0.37      996.7       -0.11      1270.3      -0.34
20    1130.8         -0.38      1025.7      -0.05      1305.6      -0.31
21    1163.1         -0.34      1055.5      -0.11      1342.0      -0.33
22    1196.2         -0.36      1086.2      -0.05      1379.4      -0.28
23    1230.2         -0.32      1117.8      -0.10      1417.9      -0.32
24    1265.3         -0.35      1150.2      -0.04      1457.4      -0.25
25    1301.3         -0.30      1183.6      -0.09      1498.1      -0.31
26    1338.3         -0.34      1218.0      -0.03      1539.9      -0.23
27    1376.5         -0.28      1253.3      -0.08      1582.9      -0.30
28    1415.7         -0.32      1289.6      -0.03      1627.1      -0.20
29    1455.9         -0.25      1327.0      -0.07      1672.5      -0.26
30    1497.4         -0.31      1365.4      -0.02      1719.2      -0.18
31    1540.0         -0.23      1405.0      -0.06      1767.2      -0.21
====  =============  =========  ==========  =========  ==========  =========

Misses
------

No code on either range is beyond 3% of the transistors at any corner. The
worst is -0.58% (typical, 1 MHz, code 1). The model's lowpass gain at 10 kHz
falls short of the transistors' by up to 0.12 dB at fast:

=========  ==================  ===========================
Corner     Transistors (dB)    Model less transistors (dB)
=========  ==================  ===========================
typical    -0.58 to -0.38      -0.01 to -0.00
slow       -0.66 to -0.39      -0.03 to -0.01
fast       -0.41 to -0.34      -0.12 to -0.06
=========  ==================  ===========================

The cause is G1's input pair, as above. The sweep takes about 90 s after the
parameter runs, and ``make model-sweep`` as a whole took 11 minutes on this
revision, beside other simulations. The
model runs under Icarus as well (``model/sweep.py --simulator icarus``), about
9 times slower. On an earlier revision, at typical, code 15 on the 1 MHz range, both
simulators gave the same cutoff to 13 digits; that comparison was not rerun.
