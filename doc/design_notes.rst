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

Output noise of 258 uV at fast
   The first cut gave 203.5 uV at typical and 258.4 uV at fast (code 14)
   against 200 uV. At fast the quads made 65% of the noise power, because
   their overdrives scale with the bias (0.50 and 0.29 V at fast against 0.32
   and 0.17 V at typical), and the loads most of the rest. The switched half of
   each bank grew from 10 to 18 units, which moves every trimmed code to the
   top of the DAC, where b is small and the noise per unit of G lowest. The
   quads grew to 16.2/12 for 1.2 times the G, and the loads to 100/3. The noise
   is 192.6, 146.3 and 105.1 uV at fast, typical and slow, for 127 uW more
   power. The bank lever is used up: slow now trims to code 28, three codes
   from the end.

LP gain of -1.08 dB at fast
   The LP DC gain goes as 1/(1 + g_lp/G), and G2's output conductance was
   0.13 G at fast, mostly the loads at L=2. Loads at L=3 bring the gain at
   fast to -0.84 dB.

CMFB phase margin of 25 degrees with the longer loads
   The replica path lagged the quads' direct common-mode coupling behind the
   slower pole at cmi, and halving the pair current did not help, since the
   loop gain stays near one from 1 to 3 MHz. The CMFB diode MD1 now carries a
   fifth of the load current (replica a quarter of quad B, MD1 23.8/3), which
   keeps the cmi pole above 4 MHz.

Replica over-cancelled when widened
   At W=4.5 the replica came within a few percent of full cancellation (DC
   loop gain 92 at fast, code 31), and a little wider it lifts the outputs 16
   to 58 mV above vcm, costs 100 uW and takes the fast gain to -1.0 dB. It is
   W=3.94, for 97.6, 99.2 and 94.0% coverage at typical, fast and slow.

Quad headroom at slow fell to 4.5 mV
   The BP common mode sat 20 mV low at slow with 2.5 uA CMFB tails. The tails
   are 3.1 uA, for 7.2 mV.

Va shunt in triode at fast
   With the larger quad current MSA went 48 mV into triode at fast. It is
   13/1 and sits at the edge (-8 mV).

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

The common modes of the two integrators latched
   The quads' sources are held by voltage followers, so each quad has a large
   common-mode transconductance (about 130 uS per output side). LP into G1 and
   BP into G2 then close a positive common-mode loop across the two
   integrators. With the first CMFB the LP common-mode loop measured a DC loop
   gain of -2.3 (code 0) and -3.0 (code 31), stable only through an
   encirclement, and the operating-point solver found a second equilibrium
   with LP near 1.65 V and BP near 0.55 V. At slow that state took over most
   of the trim sweep. A stronger CMFB does not help: the LP figure goes as
   gc/(go - gq^2/(gq + gc)), which stays negative until the CMFB's
   transconductance gc passes gq^2/go, about 7 mS a cell. Instead each cell now
   carries a one-sixth replica of quad B (MR1 to MR4, L=12 like the quad) whose
   drains feed the load gates, so the loads follow the quads' common-mode
   current and the coupling is cancelled at its source. The LP loop now
   measures +21 to +28 and the BP loop +11 to +13 at typical, and the row
   cm_loop_polarity holds it. The nodesets that steered the static benches'
   operating point away from the latch were dropped once the replica was in,
   and every figure stayed within 0.01 of its value with them.

CMFB replica of narrow devices tracked badly
   A full eight-device replica at W=1.125 came out 17% weak from the
   narrow-width threshold shift. At W=1.3 it over-cancelled at fast (BP loop
   gain -169) because narrow devices follow temperature and active-area size
   differently from the wide quad. The replica senses input 2 only, with four
   devices at W=2.25, and is sized to fall slightly short of full
   cancellation at every corner (89% at slow, 99% at fast).

CMFB replica across the loop break
   With the CMFB diode still on cmo the replica crossed the loop break, which
   capped the BP loop figure. The diode MD1 moved to cmi and MD3 returns the
   sense current to cmo.

LP common-mode margin of 47 degrees on the 1 MHz range
   With MD3 doubling the pair output, 5 uA tails gave too much loop bandwidth.
   The tails are 2.5 uA.

Output common mode 10 to 15 mV low
   The replica's DC shortfall pulled the outputs down, costing 0.08 dB of LP
   gain. MD3 is narrower than MD2, so the pairs sink 0.4 uA at balance and
   centre the outputs on vcm.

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
