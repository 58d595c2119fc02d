Model spectrum
==============

The model's only nonlinearity is one cubic term per code, ``i = g v (1 + cubic
v^2)``, which every input pair of the three cells shares. It is fitted to the
quasi-static transfer of the extracted lubiq_gm at each corner (see
*Model sweep*), so the model gives odd harmonics and third-order
intermodulation and nothing of even order. Mismatch is not in it either, so
the second harmonic that the row thd_mismatch guards against cannot show here.

Records
-------

``make model-spectrum`` runs ``model/spectrum.py`` with the committed
parameter files ``rtl/model/lubiq_*.params`` under Verilator. At each corner
the model first trims itself on the 500 kHz range: it takes the code whose
cutoff, from the multi-tone sweep of *Model sweep*, lies nearest
500 kHz. These are the codes that the transistors trim to (16, 21 and 9 at
typical, slow and fast). Two records follow at that code, each 10 ms long
after 20 us of settling and sampled every 20 ns.

============  ===================================================================
Record        Input
============  ===================================================================
Single tone   100 kHz, 0.1 V peak differential (200 mVpp, the THD row's input)
Two tones     190 kHz and 210 kHz, 50 mV peak each, so the sum peaks at 0.1 V
============  ===================================================================

Every line falls on an exact bin of the 100 Hz grid, so the spectrum needs no
window, and ``measure/tones.py`` reads the lines. The third-order products of
the two tones at 170 and 230 kHz fall in the passband.

Results
-------

From ``make model-spectrum`` on this revision, with the parameter files of
``make model-params`` (lubiq_gm extracted, the other blocks schematic). The
transistor columns come from ``signoff sim signoff/lubiq.toml thd --corner
typical,slow,fast --samples 0`` on the same revision, at the codes that its
own trim search found (15, 20 and 9), from the sign-off run of this revision.
At slow the model's own search picks code 19, one under the transistors'
code, because the two cutoffs there lie either side of 500 kHz by about the
same amount.

=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========
Corner     Code  Model       Model gain  Transistor   Model     Model     Transistor   Model
                 cutoff      100 kHz     gain         HD3       THD       THD          IM3
                 (kHz)       (dB)        (dB)         (dBc)     (dBc)     (dBc)        (dBc)
=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========
typical    15    493.8       -0.486      -0.477       -69.2     -69.2     -66.6        -72.9
slow       19    493.7       -0.508      -0.466       -60.3     -60.3     -64.8        -64.0
fast       9     494.3       -0.484      -0.387       -75.0     -75.0     -65.6        -78.7
=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========

The fifth harmonic is at -131, -113 and -142 dBc, and the second sits at the
record's numerical floor (-267 dBc). The largest line other than the
harmonics up to the seventh is -209 dBc at every corner. In the two-tone
record the largest line above third order, a fifth-order product of the
cubic terms in cascade, is -137, -119 and -148 dBc.

Misses
------

With the lvt quads the model's THD no longer follows the transistors': it is
2.6 dB better at typical, 4.5 dB worse at slow and 9.4 dB better at fast
(-75.0 against -65.6 dBc). The cubic term is fitted to the lone cell over
+-0.15 V, and with the Vb pair now in strong inversion the cell alone is far
more linear at fast than the filter. We have not traced the filter's third
harmonic further; the common-mode loops, the quads' body effect at the
nodes' swing and the loads are not in the model. A transfer fitted over the full input
range is part of the next change to the model (review case E6). Its gain at
100 kHz is 0.01 to 0.10 dB under the transistors', the most at fast, for the
reason given in *Model sweep*.
