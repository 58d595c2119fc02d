Design notes
============

Each entry is a design failure met while building Lubiq, with its cause and
the fix. Figures are from schematic runs at the typical corner unless stated.

Transconductor ``lubiq_gm``
---------------------------

Standard PMOS mirrors ran out of headroom
   pfet_01v8 needs 1.2 to 1.4 V of Vsg at these current densities, which put
   the CMFB output near 0.3 V at 1.62 V and left no room for the CMFB pair.
   Every PMOS except the power-down switches is now pfet_01v8_lvt.

CMFB tail collapsed at slow and cold
   An nfet_01v8 CMFB pair left its tail node near 0 V at ss, -40 C with vcm at
   0.85 V. The pair is nfet_01v8_lvt, which gives the tail 0.19 V there.

Quad at W=12 L=13 gave 28.9 uS, not 35 uS
   The Vb-side devices sit in moderate inversion, below the square law. The quad
   devices are W=13.5 L=12, which keeps 162 um^2 of gate and gives 35.3 uS.

Common-mode offset from the load-to-diode ratio
   The first ratio left the output common mode 47 mV under vcm once the quad
   current grew. The CMFB diodes were widened to 9.2 um.

Loads out of saturation at fast, hot and 1.62 V
   Loads of 24/2 had vsd - vdsat of -46 mV at ff, 85 C, 1.62 V with no signal.
   They are 56/2, at the cost of CMFB phase margin (59 to 52.5 degrees with two
   cells on one node at 8 pF). Loads at L=1.5 were tried to win the margin back,
   but raised the output conductance to 3.75 uS and were dropped.

Bias ``lubiq_bias`` and DAC ``lubiq_dac``
-----------------------------------------

PMOS diodes too tall at 1.62 V
   pfet_01v8 has about 1.0 to 1.15 V of threshold in these models, so PMOS
   diodes took 1.3 to 1.45 V. Every internal PMOS mirror and diode is lvt.

vcm follower slewed 38.8 uA
   With an output mirror ratio of 8 the follower fell short of 40 uA. The ratio
   is 10, for 52 uA at typical (37 uA at ss, -40 C, still short).

Start-up sensor released too early
   A W=1 L=1 sensor let go of the start-up at nA levels, and on a slow supply
   ramp at ss the core needed 1.60 V to start. An L=13 copy of the reference
   device senses the current instead, so the core starts at 1.24 V and settles
   twice as fast after enable.

DAC leaked 281 nA in power-down at ff, 85 C
   The code inverters' PMOS at L=0.15 leaked 37 nA each and the follower's lvt
   PMOS leaked into vcm. The inverters are at L=0.5 and a regular-threshold
   switch cuts the follower's supply, for 15 nA.

vcm sat 5.5 mV under tap 31
   The follower's finite gain left vcm under the top Vb tap, so b went below the
   replica overdrive at code 31. A 1 kOhm segment above tap 31 lifts vcm 3 to
   6 mV above it.

A long PMOS failed the model check at ss
   pfet_01v8 W=0.42 L=20 gives a negative Pclm at ss. The start-up pull-up is
   L=15.

Filter and benches
------------------

The common modes of the two integrators latch
   The quads' sources are held by voltage followers, so each quad has a large
   common-mode transconductance. LP into G1 and BP into G2 then close a
   positive common-mode loop across the two integrators. Each CMFB has to
   overpower it, and the first CMFB did not: the LP common-mode loop measured a
   DC loop gain of -2.3 (code 0) and -3.0 (code 31), stable only through an
   encirclement, and the operating-point solver found a second equilibrium with
   LP near 1.65 V and BP near 0.55 V. The filter still starts correctly because
   hold ties every node to vcm at wake, and the static benches seed the
   operating point with nodesets at that state. The row cm_loop_polarity holds
   the CMFB to a positive DC loop gain. The fix is a stronger CMFB.

Batch mode ran every analysis twice
   ``ngspice -b`` runs the analysis of a deck once more after its control block
   ends, so measures ran twice and a ``meas param`` failed on the second pass.
   Every deck ends its control block with ``quit``.

Sequencer outputs stuck low in a second run
   The d_cosim shim keeps the last outputs it sent across runs in one ngspice
   process, so a bit that is high at the start of a second transient is never
   sent. Every bench runs one transient with the sequencer a process, and the
   sequencer starts from all outputs low, reaching its reset values at the
   first clock edge.

vlnggen named its library after the first .v file
   With only .sv sources it wrote a hidden ``.so``. The make rule builds in a
   scratch folder and moves the library it finds.
