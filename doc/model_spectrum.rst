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
500 kHz. These are the codes that the transistors trim to (15, 19 and 11 at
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
own trim search found (15, 19 and 11).

=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========
Corner     Code  Model       Model gain  Transistor   Model     Model     Transistor   Model
                 cutoff      100 kHz     gain         HD3       THD       THD          IM3
                 (kHz)       (dB)        (dB)         (dBc)     (dBc)     (dBc)        (dBc)
=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========
typical    15    504.5       -0.393      -0.322       -62.9     -62.9     -58.9        -66.8
slow       19    505.8       -0.341      -0.297       -47.7     -47.7     -48.6        -51.7
fast       11    495.8       -0.537      -0.251       -62.2     -62.2     -62.4        -65.9
=========  ====  ==========  ==========  ===========  ========  ========  ===========  ========

The fifth harmonic is at -118, -88 and -117 dBc, and the second sits at the
record's numerical floor (-270 dBc). The largest line other than the
harmonics up to the seventh is -209 dBc at typical and fast and -171 dBc at
slow. In the two-tone record the largest line above third order, a
fifth-order product of the cubic terms in cascade, is -124, -94 and -123 dBc.
The script takes about 75 s for the three corners.

Misses
------

The model's THD is within 1 dB of the transistors' at slow and fast, but
4.0 dB better at typical (-62.9 against -58.9 dBc). At typical the fitted cubic
term of the lone cell accounts for less of the filter's third harmonic than
at the other corners. We have not traced the rest, which may come from the
common-mode loops or the quads' body effect at the nodes' swing, neither of
which the model carries. Its gain at 100 kHz is 0.04 to 0.29 dB under the
transistors', the most at fast, for the reason given in *Model sweep*.
