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
typical    500k   15    505.54           504.51      -0.20
typical    1M     15    997.18           991.44      -0.58
slow       500k   19    506.17           505.76      -0.08
slow       1M     18    986.91           982.61      -0.44
fast       500k   11    496.49           495.83      -0.13
fast       1M     13    1008.0           1003.7      -0.43
=========  =====  ====  ===============  ==========  ========

These come from ``make model-params``, which runs ``signoff sim
signoff/lubiq.toml model --corner CORNER --samples 0 -j 2`` at each corner,
with lubiq_gm extracted and the other blocks as schematics. The row
model_f3db (+-3%) is met at every corner and both ranges. One bench run takes
80 to 110 s on one core: about 50 s of block decks, 25 s of trim search, 12 s
to build the model under Verilator and 1 s to run it.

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
0     337.0          -0.31      287.8       -0.15      375.2       -0.29
1     346.4          -0.26      296.7       -0.19      384.7       -0.19
2     356.0          -0.31      305.8       -0.13      394.5       -0.22
3     365.8          -0.25      315.2       -0.19      404.6       -0.18
4     375.8          -0.31      324.8       -0.12      414.9       -0.18
5     386.1          -0.23      334.7       -0.20      425.6       -0.19
6     396.7          -0.30      344.9       -0.11      436.5       -0.15
7     407.5          -0.22      355.4       -0.18      447.7       -0.20
8     418.6          -0.26      366.1       -0.10      459.2       -0.13
9     430.0          -0.21      377.2       -0.16      471.1       -0.18
10    441.6          -0.23      388.6       -0.09      483.3       -0.12
11    453.6          -0.21      400.2       -0.14      495.8       -0.13
12    465.9          -0.20      412.3       -0.09      508.7       -0.11
13    478.4          -0.20      424.6       -0.12      521.9       -0.10
14    491.3          -0.18      437.2       -0.08      535.5       -0.12
15    504.5          -0.20      450.2       -0.11      549.5       -0.07
16    518.0          -0.15      463.6       -0.07      563.9       -0.13
17    531.9          -0.21      477.3       -0.09      578.6       -0.06
18    546.1          -0.13      491.3       -0.05      593.8       -0.11
19    560.7          -0.20      505.8       -0.08      609.4       -0.04
20    575.7          -0.12      520.6       -0.04      625.5       -0.07
21    591.0          -0.16      535.8       -0.07      642.0       -0.04
22    606.7          -0.11      551.4       -0.03      658.9       -0.03
23    622.9          -0.12      567.3       -0.06      676.4       -0.04
24    639.4          -0.11      583.7       -0.02      694.3       -0.00
25    656.5          -0.09      600.6       -0.05      712.8       -0.04
26    673.9          -0.11      617.8       -0.00      731.8       +0.02
27    691.8          -0.06      635.5       -0.04      751.3       -0.05
28    710.2          -0.12      653.7       +0.02      771.4       +0.04
29    729.1          -0.04      672.3       -0.03      792.0       -0.01
30    748.5          -0.11      691.4       +0.03      813.3       +0.05
31    768.4          -0.03      711.0       -0.03      835.1       +0.03
====  =============  =========  ==========  =========  ==========  =========

1 MHz range

====  =============  =========  ==========  =========  ==========  =========
Code  Typical (kHz)  Error (%)  Slow (kHz)  Error (%)  Fast (kHz)  Error (%)
====  =============  =========  ==========  =========  ==========  =========
0     662.5          -0.73      575.7       -0.50      721.7       -0.53
1     680.9          -0.65      593.5       -0.57      740.0       -0.56
2     699.7          -0.69      611.7       -0.49      758.8       -0.53
3     719.0          -0.64      630.4       -0.55      778.2       -0.51
4     738.7          -0.66      649.7       -0.48      798.1       -0.52
5     758.9          -0.63      669.5       -0.53      818.5       -0.47
6     779.7          -0.62      689.9       -0.48      839.5       -0.53
7     801.0          -0.62      710.8       -0.51      861.1       -0.45
8     822.8          -0.59      732.3       -0.47      883.2       -0.49
9     845.1          -0.61      754.5       -0.49      906.0       -0.44
10    868.0          -0.57      777.2       -0.47      929.4       -0.44
11    891.5          -0.61      800.5       -0.48      953.5       -0.43
12    915.6          -0.54      824.5       -0.46      978.3       -0.40
13    940.2          -0.61      849.2       -0.47      1003.7      -0.43
14    965.5          -0.53      874.5       -0.45      1029.8      -0.37
15    991.5          -0.57      900.5       -0.45      1056.7      -0.44
16    1018.0         -0.51      927.1       -0.44      1084.2      -0.36
17    1045.2         -0.54      954.5       -0.44      1112.6      -0.39
18    1073.2         -0.50      982.6       -0.44      1141.8      -0.34
19    1101.8         -0.50      1011.5      -0.43      1171.8      -0.35
20    1131.2         -0.50      1041.1      -0.42      1202.6      -0.34
21    1161.3         -0.47      1071.5      -0.42      1234.3      -0.31
22    1192.2         -0.50      1102.6      -0.41      1266.9      -0.33
23    1224.0         -0.44      1134.6      -0.41      1300.5      -0.28
24    1256.5         -0.50      1167.3      -0.40      1335.0      -0.33
25    1289.9         -0.42      1201.0      -0.41      1370.5      -0.26
26    1324.2         -0.47      1235.5      -0.39      1407.0      -0.32
27    1359.4         -0.41      1270.9      -0.40      1444.5      -0.24
28    1395.5         -0.43      1307.2      -0.37      1483.1      -0.27
29    1432.6         -0.40      1344.4      -0.39      1522.8      -0.23
30    1470.7         -0.39      1382.5      -0.36      1563.7      -0.23
31    1509.8         -0.39      1421.7      -0.39      1605.7      -0.22
====  =============  =========  ==========  =========  ==========  =========

Misses
------

No code on either range is beyond 3% of the transistors at any corner. The
worst is -0.73% (typical, 1 MHz, code 0). The model's lowpass gain at 10 kHz
falls short of the transistors' by up to 0.36 dB at fast:

=========  ==================  ===========================
Corner     Transistors (dB)    Model less transistors (dB)
=========  ==================  ===========================
typical    -0.39 to -0.29      -0.09 to -0.04
slow       -0.41 to -0.26      -0.03 to -0.01
fast       -0.34 to -0.24      -0.36 to -0.15
=========  ==================  ===========================

The cause is G1's input pair, as above. The sweep takes about 90 s after the
parameter runs, and ``make model-sweep`` as a whole about 6 minutes. The
model runs under Icarus as well (``model/sweep.py --simulator icarus``), about
9 times slower. At typical, code 15 on the 1 MHz range, both simulators gave
the same cutoff to 13 digits.
