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
typical    500k   16    500.88           500.16      -0.14
typical    1M     16    1001.5           996.87      -0.47
slow       500k   21    505.25           505.87      +0.12
slow       1M     20    994.73           993.27      -0.15
fast       500k   9     500.94           499.40      -0.31
fast       1M     10    1010.8           1004.3      -0.64
=========  =====  ====  ===============  ==========  ========

These come from ``make model-params``, which runs ``signoff sim
signoff/lubiq.toml model --corner CORNER --samples 0 -j 2`` at each corner,
with lubiq_gm extracted and the other blocks as schematics. The row
model_f3db (+-3%) is met at every corner and both ranges. On this revision
``make model-params`` took 369, 448 and 310 s for the three corners, two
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
trim search of the bench run at that corner and range.

The tables give the model's -3 dB frequency and its error from the
transistors, from ``make model-sweep`` on this revision (lubiq_gm extracted,
the other blocks schematic).

500 kHz range

====  =============  =========  ==========  =========  ==========  =========
Code  Typical (kHz)  Error (%)  Slow (kHz)  Error (%)  Fast (kHz)  Error (%)
====  =============  =========  ==========  =========  ==========  =========
0     317.2          -0.25      273.2       +0.09      396.3       -0.51
1     326.4          -0.19      281.4       +0.02      406.2       -0.40
2     335.9          -0.24      289.9       +0.10      416.5       -0.41
3     345.6          -0.17      298.6       +0.02      427.2       -0.36
4     355.6          -0.23      307.5       +0.10      438.2       -0.34
5     365.9          -0.16      316.7       +0.02      449.7       -0.34
6     376.5          -0.22      326.2       +0.11      461.5       -0.28
7     387.3          -0.14      335.9       +0.04      473.7       -0.33
8     398.5          -0.21      345.9       +0.11      486.4       -0.25
9     410.0          -0.12      356.3       +0.05      499.4       -0.31
10    421.8          -0.19      366.9       +0.12      512.8       -0.22
11    434.0          -0.11      377.8       +0.06      526.7       -0.25
12    446.5          -0.18      389.0       +0.13      541.0       -0.20
13    459.4          -0.10      400.6       +0.07      555.7       -0.21
14    472.6          -0.16      412.5       +0.13      570.9       -0.19
15    486.2          -0.08      424.7       +0.08      586.5       -0.18
16    500.2          -0.14      437.3       +0.14      602.6       -0.17
17    514.5          -0.06      450.2       +0.10      619.1       -0.15
18    529.3          -0.12      463.6       +0.15      636.2       -0.17
19    544.5          -0.05      477.3       +0.11      653.7       -0.11
20    560.2          -0.10      491.4       +0.16      671.7       -0.16
21    576.3          -0.03      505.9       +0.12      690.3       -0.09
22    592.8          -0.07      520.8       +0.17      709.4       -0.15
23    609.9          -0.01      536.1       +0.14      729.1       -0.07
24    627.4          -0.05      551.9       +0.18      749.3       -0.13
25    645.3          +0.00      568.2       +0.15      770.1       -0.04
26    663.8          -0.03      584.9       +0.19      791.4       -0.09
27    682.9          +0.02      602.0       +0.16      813.4       -0.02
28    702.5          -0.00      619.7       +0.21      836.0       -0.05
29    722.6          +0.04      637.9       +0.17      859.3       -0.00
30    743.3          +0.02      656.6       +0.22      883.1       -0.01
31    764.6          +0.05      675.8       +0.19      907.7       +0.02
====  =============  =========  ==========  =========  ==========  =========

1 MHz range

====  =============  =========  ==========  =========  ==========  =========
Code  Typical (kHz)  Error (%)  Slow (kHz)  Error (%)  Fast (kHz)  Error (%)
====  =============  =========  ==========  =========  ==========  =========
0     632.5          -0.58      552.4       -0.17      776.3       -0.85
1     650.8          -0.52      569.0       -0.18      795.7       -0.84
2     669.6          -0.56      586.1       -0.17      815.8       -0.77
3     689.0          -0.51      603.6       -0.17      836.7       -0.82
4     708.9          -0.55      621.7       -0.17      858.3       -0.72
5     729.4          -0.49      640.3       -0.16      880.7       -0.75
6     750.5          -0.53      659.4       -0.17      903.9       -0.69
7     772.1          -0.47      679.1       -0.15      927.8       -0.69
8     794.4          -0.52      699.4       -0.16      952.5       -0.66
9     817.3          -0.45      720.2       -0.14      978.0       -0.63
10    840.8          -0.51      741.7       -0.16      1004.3      -0.64
11    865.1          -0.43      763.8       -0.14      1031.5      -0.59
12    890.0          -0.49      786.5       -0.16      1059.4      -0.63
13    915.6          -0.41      809.8       -0.13      1088.2      -0.56
14    941.9          -0.48      833.8       -0.16      1117.9      -0.61
15    969.0          -0.39      858.6       -0.12      1148.5      -0.52
16    996.9          -0.47      884.0       -0.16      1179.9      -0.57
17    1025.5         -0.37      910.2       -0.11      1212.3      -0.50
18    1055.0         -0.44      937.1       -0.15      1245.7      -0.52
19    1085.3         -0.35      964.8       -0.11      1280.0      -0.47
20    1116.5         -0.41      993.3       -0.15      1315.3      -0.48
21    1148.5         -0.33      1022.6      -0.10      1351.6      -0.45
22    1181.5         -0.39      1052.7      -0.14      1389.0      -0.44
23    1215.4         -0.32      1083.7      -0.09      1427.5      -0.42
24    1250.2         -0.36      1115.6      -0.13      1467.0      -0.40
25    1286.1         -0.30      1148.4      -0.08      1507.7      -0.40
26    1323.0         -0.33      1182.2      -0.13      1549.6      -0.35
27    1360.9         -0.27      1216.9      -0.07      1592.6      -0.38
28    1399.9         -0.30      1252.6      -0.12      1636.8      -0.32
29    1440.0         -0.26      1289.3      -0.06      1682.3      -0.36
30    1481.2         -0.28      1327.1      -0.11      1729.1      -0.29
31    1523.6         -0.24      1366.0      -0.05      1777.1      -0.34
====  =============  =========  ==========  =========  ==========  =========

Misses
------

No code on either range is beyond 3% of the transistors at any corner. The
worst is -0.85% (fast, 1 MHz, code 0). The model's lowpass gain at 10 kHz
falls short of the transistors' by up to 0.13 dB at fast:

=========  ==================  ===========================
Corner     Transistors (dB)    Model less transistors (dB)
=========  ==================  ===========================
typical    -0.59 to -0.38      -0.02 to -0.01
slow       -0.71 to -0.41      -0.02 to +0.00
fast       -0.39 to -0.33      -0.13 to -0.07
=========  ==================  ===========================

The cause is G1's input pair, as above. The sweep takes about 90 s after the
parameter runs, and ``make model-sweep`` as a whole about 6 minutes. The
model runs under Icarus as well (``model/sweep.py --simulator icarus``), about
9 times slower. On an earlier revision, at typical, code 15 on the 1 MHz range, both
simulators gave the same cutoff to 13 digits; that comparison was not rerun.
