Design notes
============

Each entry is a design failure met while building Lubiq, with its cause and
the fix. Figures are from schematic runs at the typical corner unless stated.
The entries under "Second cut" come from the repairs of the first cut, and
their figures are from runs with lubiq_gm extracted unless stated.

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

Crossings
---------

Each block's shortest bench ran once at the crossings that the specification's
ranges allow, with ``make crossings`` on this revision (lubiq_gm
extracted, the other blocks schematic), and the table below lists the verdict
that signoff printed on each row. The slow and cold crossing is the slow
corner itself. Fast and hot at low supply is ff, 85 C, 1.62 V with low R and
C, and the passives are crossed against the transistors as ss, -40 C, 1.62 V
with low R and C and as ff, 85 C with high R and C at 1.98 V and at 1.62 V.
Every figure meets its limit but device_saturation_skew at ff, 85 C, 1.62 V
with the lvt threshold 25 mV up (-42.6 mV), where the Vb follower MFB runs out
of drain room at code 31; the row itself runs at the slow corner, where it is
met. The trim keeps at least five codes at both ends, the least quad headroom
is 46.8 mV at the slow corner, the least device margin 19.4 mV (the Vb
follower at ff, 1.62 V), the Va follower and shunt keep 35.6 mV or more, the
cutoff at the trimmed code stays within 2.3% over the supply, the reference
starts within 2.4 us, the Va and Vb loops keep 47.4 degrees or more, the vcm
follower 59.7 degrees or more with only gates on vcm, and both wake stretch
bars are met (4.64 to 4.70 us on 500 kHz, 3.47 to 3.51 us on 1 MHz). The
table is from the seventh cut, and ``make -j 7 crossings`` took 31 minutes. An earlier run, with 2.3% DAC steps, ran out of
code at the two fast crossings with high R and C (see below). The function and
saturation decks at ff, 85 C, 1.62 V are kept as own rows of the sign-off.

.. include:: crossings.rst

Second cut
----------

Loads in near-triode at the low-supply crossing
   At ff, 85 C, 1.62 V vcm sat at 1.25 V, 0.37 V under the supply, and the
   loads (lvt 100/3, 51 uA each) kept only 80 mV over their vdsat of 0.27 V.
   Their output conductance there was 14 uS against a G near 60 uS, which
   took the lowpass gain to -5.3 dB at code 16. The root cause is the Vb
   pair: its overdrive b scales with the bias by about 3 from slow to fast,
   so at fast the quads carried twice the current that their G needs. Three
   changes together give -0.78 dB there. The tree selects the Va tap instead
   of the Vb tap (-2.6 dB alone), so b is the least the replica gives at
   every code and a = b + d follows the code. Loads of 200/3 then gave
   -1.55 dB but cost 8 uV of noise and left 44 degrees on the CMFB loop, and
   were dropped. The string's PMOS mirror went from 20/4 to 1.8/4, so it
   leaves saturation at the low supply and vcm settles near 1.14 V (-0.78 dB
   with the 1 kOhm RT). Its side effect is a cutoff that follows the supply at
   a fixed code (review case D1). With the wider DAC below, loads of 120/3
   give -0.77 dB there.

Banks not 2:1 put the 500 kHz range at the top of the DAC
   The switched half of each bank was larger than the node's C on the 1 MHz
   range, so the 500 kHz range needed 1.27 times the G and trimmed 9 to 12
   codes above the 1 MHz range. Each bank's switched part now equals the
   node's whole C on 1 MHz (15 units, with 4 fixed units on BP and 11 on LP),
   and the quads are 19/12 so that typical trims near the middle of the DAC
   on both ranges (code 15 with the final 3% steps). Noise at fast stayed met
   (181.6 uV), because the Va-tap scheme lowers the excess factor at mid
   codes.

Va shunt in triode at code 31
   With the tree on the Va tap, code 31 puts Va at its lowest and the Va
   pair's current at its highest, so the 13/1 shunt went 24 to 77 mV into
   triode at every corner. At 40/1 it kept 33 mV at slow, until the lower
   offset of the wider DAC (below) took it to 14 mV at slow and 7 mV at ff,
   85 C, 1.62 V. It is 56/1.

Trim ran out of code at the passives-against-transistors crossings
   With steps of 2.3% the crossing runs (make crossings) trimmed at code 31
   with fast transistors and high R and C, at 1.98 V (0 and 1 codes spare)
   and at 1.62 V, where code 31 reached only -4.1% on 500 kHz. The passive
   corners alone move the cutoff 1.5 times at ss, -40 C but 1.26 times at ff,
   85 C, transistors and temperature add 1.13 to 1.25 times that the bias
   does not cancel, and the narrow string mirror takes 5% more at 1.62 V.
   The Va-tap scheme had also narrowed the span in cutoff from 2.2 to 1.85
   times. Steps of 3% (dR0 of 9.67 kOhm) give 2.2 times in cutoff and leave
   four codes at both ends of the crossings. The larger top step lifts vcm, so
   the offset under tap 31 fell from 24 to 22 kOhm, and the loads grew to
   120/3 (MD1 28.6/3) to keep the gain at the low-supply crossing.

Va follower margin of 41.5 degrees on 1 MHz at fast
   The wider shunt raised the follower loop's crossover to 16 MHz, and the
   G3 loop, whose quads have their gates and drains on the BP node, fell to
   41.5 degrees. The kit's MIM generator draws at most 30 by 30 um, so the
   compensation is two 30x30 units (3.6 pF), for 50.7 degrees. The Vb loop
   keeps one unit and 68 degrees.

vcm follower with longer mirrors lost its margin
   Mirrors at L=2 for more DC gain and an output ratio of 16 for slew left
   the follower 33 to 37 degrees, because 16 output gates load the mirror
   node. The tail is doubled instead (two replica devices, 10 uA) with a ratio
   of 8, which gives 47 uA of slew at ss, -40 C and 75 degrees.

Quad headroom at slow short of its 25 mV target
   The Vb pair's overdrive is the replica's plus the drop across RT, and both
   scale with the bias by about 3 from slow to fast, while the PMOS loads at
   the low-supply crossing want the least vcm. Attempts, all with lubiq_gm as
   schematic except the final figure:

   1. Va-tap scheme with RT of 1 kOhm: 7.7 mV at slow.
   2. RT of 4 kOhm: 24.8 mV at slow, but the whole circuit at ff, 85 C,
      1.62 V fell to -1.47 dB, which misses the function_low_supply row.
   3. RT of 2.5 kOhm with loads at L=2: 17.1 mV, -1.17 dB at the crossing and
      194.8 uV of noise at fast. RT of 2.5 kOhm with the L=3 loads: 16.3 mV
      and -1.09 dB.

   A Vb follower at four times the replica's current density raised b as
   hoped but shifted every tap by the Vgs difference, so the cutoff fell by
   half and trim ran out of code. The design keeps RT at 1 kOhm. The best
   figure is 6.7 mV at slow in the filter with lubiq_gm extracted and the 3%
   DAC steps (13.7 mV on the lone cell, gm_quad_saturation), against the
   row's 0 mV and the 25 mV target. A non-scaling part in b, for example a
   threshold difference, is the remaining lever. The fourth cut takes it
   (below) and reaches 51.3 mV at slow.

Lone-cell replicas kept the old quad size
   benches/gm_saturation.sp copied the quads' voltages onto replicas typed in
   as 16.2/12 after the quads had grown to 19/12, so the lone-cell row read
   vth and vdsat of the wrong device (13.6 against 13.7 mV at slow). The size
   now comes from the cell's netlist through benches/quad_size.inc, which
   gen_saturation.py writes with the filter's saturation deck.

Hold gates off at slow
   A standard-Vt transmission gate at vcm 0.97 V on a 1.62 V supply measured
   37 MOhm (nfet) and 132 kOhm (pfet), so the 1 MHz output read 83 mV while
   held and the 3.56 us wake came from the leak. The gates are lvt, nfet 5/0.15
   and pfet 20/0.35. The lvt nfet is still useless near vcm at slow (131 kOhm
   at W=10), and the pfet carries the hold there at 0.8 kOhm.

vcm sags under the held banks
   At slow the cells' free output common mode sits 10 to 16 mV under vcm, so
   with working hold gates about 7 uA flows into vcm through them and the
   follower drops 1 to 2%. The hold counts are set from the bank tops
   reaching 1% of their held value, which is the state the filter starts
   from, rather than from vcm reaching its free value.

vcm read at the hold edge
   The gates' charge kicks vcm by about 10 mV for a few ns at the edge. The
   wake bench reads vcm 10 ns before the edge.

Reference settled slowly after enable
   The beta multiplier's slow mode had a time constant near 0.3 us with the
   four sinks on ng, and the kick let go at 50 to 88% of the final current,
   so settling took 1.1 to 1.7 us after the kick. The sinks now hang on their
   own diode (MN3, fed by MP3), for a time constant near 180 ns at every
   corner.

Standard-Vt kick stalled at slow
   The kick is a follower from pg to ng, so it can lift ng only to about st
   less its threshold, which held the core near 60% at ss, 1.62 V. The kick is
   lvt.

A kick that never let go
   A variant that sensed the PMOS current against a pull-up on enb stayed
   partly on at ss, 1.98 V, -40 C, and the current settled 10% high. A bench
   that compared the reference with a copy of itself would have passed it, so
   the bench's running copy holds its own kick off.

Strong kicks overshot
   Kicks that pulled pg to vss or pushed ng from a PMOS source overshot by 1.5
   to 2.6 times, because the core's regeneration carries past the operating
   point. PMOS at L=2 (1 to 2% of current shift over corners) and a 4:1 mirror
   (6% at slow) were also dropped.

nfet_01v8 at L=20 fails the operating point at ss
   As the L=20 pfet did. The reference devices stay at L=13.

Layout: device origin off the diffusion
   With gate contacts on top only, the kit's generator centres the bounding
   box, not the diffusion, so the diffusion sat 0.155 um (nfet) or 0.1775 um
   (pfet) below the origin and gave 597 metal1 spacing errors. Placement adds
   the offset.

Layout: a procedure named snap
   It replaced Magic's own command, which the generator uses. It is named
   grid.

Layout: latch-up rules LU.2 and LU.3
   Diffusion sat more than 15 um from a tap in the wide rows, and the load
   fingers were 25 um tall. Tap bars run between rows, and the loads are
   folded into 12.5 um fingers.

Layout: MIM rules capm.11 and met3.3d
   The vss trunk runs next to the plates, with a gap before the next trunk.

Layout: Magic waits at its prompt after a script error
   The make rule closes stdin and checks that the GDS was written.

Layout: complementary tracks side by side
   outp and outn, v1p and v1n, v2p and v2n coupled 35, 19 and 21 fF, which
   counts twice in the differential mode. A track order that keeps the two
   sides of a node apart brings this to 1.6 to 2.4 fF.

Layout: a lone cell wired as G3 has a second state
   With v2 tied to its own outputs one cell settled with both outputs near
   1.58 V at typical. The lone-cell bench drives v2 instead. In the filter the
   row cm_loop_polarity holds the common-mode loops.

Third cut
---------

500 kHz wake over its 5 us stretch bar
   The hold count must cover the reference start and vcm bringing the bank
   tops within 1% at slow, and on the 500 kHz range vcm lifts about 100 pF.
   With a 10 uA follower tail that took 3.51 us from bias_en (count 39), and
   the wake read 6.23 to 6.26 us. The wake benches at slow (schematic
   blocks, lubiq_gm extracted) show the reference settled 0.7 us after
   bias_en, then a slew of about 47 uA, then 1 us of small-signal approach.
   Attempts, each with ``signoff sim signoff/lubiq.toml wake --corner slow``:

   1. Four replica devices in the tail (20 uA): 2.45 us, which needs a count
      of 27 and leaves the wake near 5.05 us. It also adds 90 uW in
      operation.
   2. Six replica devices (30 uA): 2.13 us, but 180 uW more in operation,
      which leaves 8% of the power limit.
   3. Two replica devices as before and four more behind a switch on
      ``hold`` (MTB1 to MTB4, MTS), so the tail is 30 uA only while the
      banks are held: 2.18 us on 500 kHz and 1.98 us on 1 MHz. The counts
      are now 24 and 22, the wake is 4.73 to 4.76 us on 500 kHz and 3.53 to
      3.56 us on 1 MHz, and power after ready is unchanged (744 uW).

   The DAC gained a ``hold`` pin. Block decks tie it low, as after ready.

Model characterised at the wrong input level
   G falls about 1.2% per 10 mV of the quads' input common mode, and in the
   filter each node sits 8 to 12 mV above vcm. With the lone cell's inputs at
   vcm the model's cutoff came out 1.25% above the transistors' (typical,
   code 16). The block deck now moves both input pairs onto the cell's own
   output level in three passes before each code.

Banks looked lossy
   Driven single-ended around vcm, a bank's current returned through the vcm
   follower and read as up to 30 uS of loss and 13% less capacitance at
   1 MHz. Each bank pair is driven in antiphase.

Slow DC sweeps in the model bench
   Under signoff's ``ngbehavior=hsa`` ngspice solved each point of a DC sweep
   from scratch (13,961 iterations against 1,016 for 41 points), so the bench
   took 7.7 minutes. G comes from AC at 100 kHz and the cubic term from a slow
   transient ramp, whose slope agrees with the AC value to 0.004%.

Floating bias outputs in the model's block deck
   ib2 and ib3 were left open, so under the planted bias fault one of them
   floated and each code took minutes. Each now loads a copy of the cell's
   bias diode.

Flow: ABC's clock period
   The flow takes the SDC's first period as picoseconds for ABC, so it would
   have mapped for 100 ps. ``ABC_CLOCK_PERIOD_IN_PS`` is set to 100000.

Flow: an empty DRC report
   The router writes an empty report when it is clean, which can't be told
   from a lost report. The flow bench also reads the route log's last
   violation count and fails when the two disagree.

Logic: a comment read as a Verilator pragma
   A comment that began with the word Verilator stopped the build with
   BADVLTPRAGMA. No comment begins with it.

Logic: reset without an edge in Verilator
   Verilator starts every variable at 0, so the synchronised reset makes no
   negedge at time zero and the sequencer's outputs read 0 until the first
   clock. The model testbench checks reset values after one edge, and the X
   start is checked by the Icarus reset test.

Fourth cut
----------

The Vb pair's overdrive set by a threshold difference
   In the third cut vcm - Vb came from the string and the follower's Vgs, so
   the Vb pair's overdrive b scaled with the bias, from about 6 mV at slow to
   125 mV at fast, and mismatch took the quads out of strong inversion at
   slow. The quads are now nfet_01v8_lvt and the followers stay standard-Vt.
   vcm is buffered from a tap dR(k) under vrb, so b is the standard-Vt
   follower's Vgs less the lvt quad's Vgs less dR(k) times the string
   current. The threshold difference does not scale with the bias, and b is
   86 to 99 mV at typical and 71 to 83 mV at slow at tap 10 (schematic,
   every code). The beta multiplier's devices are lvt at L=13 as well, so
   K_quad/K_B keeps the matching rule of R4.

Tap of vcm, THD against the cutoff's supply sensitivity
   At tap 10 THD at 200 mVpp was -57.0, -57.2 and -55.3 dBc at typical, slow
   and fast, all of it HD3 (trim benches on the schematic). A tap nearer vrb
   gives more b, but it also lifts vcm and the loads' standing current, so at
   ff, 85 C, 1.62 V the loads lose headroom and the cutoff falls further.
   Attempts, THD at fast and f3db_supply at fast, both on the schematic:

   1. Tap 10: -55.3 dBc, -2.0%.
   2. Tap 0: -65.4 dBc, -2.6% (-67.0 and -67.2 dBc at typical and slow),
      which misses the f3db_supply row.
   3. Taps 5, 3 and 2: -59.9, -62.0 and -63.4 dBc with -2.2, -2.3 and -2.4%.

   The design uses tap 3.

The bias followed the supply
   Without cascodes the lvt beta multiplier's output conductance moved the
   reference 7% from 1.62 to 1.98 V, and a longer L did not help, because
   the NMOS devices' conductance near 5%/V held at every L that the kit's
   lvt bins allow. PMOS cascodes (lvt 32/2 on a pcas diode) and native
   cascodes (nfet_03v3_nvt 10/0.9, the longest L of its bin) on the NMOS
   side hold the reference within 0.5% over the supply at ff, 85 C.

Start-up deadlock with the pcas feed on the sinks' diode
   The pcas diode was first fed by a copy of the sinks (on sink), which is
   off until the core runs, and the core's PMOS cascodes need pcas to run.
   The feed MO5 now hangs on ng, which the kick lifts.

Larger PMOS gates slowed the reference
   The 32/8 lvt mirrors and the 80/8 string mirror put about 6 pF on pg and
   11 pF on ibd. Released from vdd, ibd took 2.7 us at slow to come down on
   the unit current alone. ibd is pulled to vss in power-down (MNED), so the
   diode charges its gate at a large current at enable. Start-up is 1.67 to
   2.25 us against the 3 us row.

Followers in triode at fast
   With lvt quads Va and Vb sit 0.1 to 0.2 V higher, closer to the followers'
   drains, whose level is the shunts' Vgs. The Vb follower went into triode
   at fast with a 5/1 shunt, and the Vb pair carries only 6 to 18 uA, so the
   shunt is 2/1. The Va follower was 18 mV into triode at ff, code 0 with the
   56/1 shunt, but a narrow shunt fails at ss, code 31, where Va is 0.12 V.
   At 24/1 the shunt was 7 mV into triode at slow, and 36/1 left 10 and 14
   mV. With tap 3 the Va pair carries more current and 44/1 balances the two
   ends. A wider follower (with the DAC replica at the same density) or a
   level shift at the shunt's gate would give both ends room.

String mirror near the edge at ff, 1.62 V
   At ff, 85 C, 1.62 V the top of the string sits 0.26 V under the mirror's
   source, 50 mV over its vdsat at 80/8, and the string current fell 2.3%
   from 1.98 to 1.62 V. The 10/0.5 supply switch dropped another 21 mV. The
   mirror is 120/8 and the switch 40/0.5, for -1.4% in a lone mirror deck,
   and f3db_supply at fast went from -2.8 to -2.0% (tap 10, schematic).
   Wider mirrors gain little more and add gate capacitance on ibd.

Larger loads for headroom at ff, 1.62 V
   Loads of 160/3 raise their ratio to the common-mode diode MD1 from 4.2 to
   5.6 times. In the trim bench at fast the filter then sat at 1.6 MHz at
   code 0, far off the curve, and the cause was not followed further. The
   loads stay 120/3.

Fifth cut
---------

Flavour skew: the Vb pair's overdrive moves with svt against lvt
   In the fourth cut b is the standard-Vt follower's Vgs less the lvt quad's
   threshold less a string drop, so it follows the difference of the two
   flavours' thresholds, which the kit varies on its own in its process
   spread (``sw_vth0_*_mc``) while its corners move both together. The
   saturation deck now moves ``sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc`` and
   ``sw_vth0_sky130_fd_pr__nfet_01v8_mc`` by 25 mV in opposite directions.
   At slow (schematic) the quads then keep -2.2 mV with lvt up, and with lvt
   down the Vb pair draws more current and G1's Vb shunt MSB sits 2.5 mV
   into triode. Both rows, quad_saturation_skew and device_saturation_skew,
   stay open. Three attempts at an operating point of one flavour, each run
   with the saturation and trim benches on schematics at slow and fast:

   1. Followers MFA and MFB, the DAC replica MR1 and the tail sinks it
      mirrors in nfet_01v8_lvt 16/4, vcm buffered from a new string top
      TOP_RESISTANCE above vrb (5.2 kohm). b no longer moves with the skew
      (60.1 +- 0.1 mV at slow, 174.7 +- 1.5 mV at fast), but it now scales
      with the bias like every string voltage, 2.9 times from slow to fast,
      so the quads keep only 3.3 mV at slow.
   2. TOP_RESISTANCE 10.9 and 12.5 kohm, and the vcm follower given room at
      1.62 V (its output units went 49 mV into triode at ff, 85 C, 1.62 V
      under the higher vcm; MPH 60/0.5 and the PMOS mirror 8/1 fix that).
      The quads keep 20.3 to 21.4 mV at slow, but at ff, 85 C, 1.62 V vcm is
      about 120 mV higher than today, the loads' output conductance rises from 3 to
      25 uS, and the low-frequency gain falls to -5.1 dB (function limit +-1
      dB). Loads of 180/3 with MD1 42.9/3 keep them saturated (35 mV), but
      the cutoff then moves -3.9% from 1.98 to 1.62 V at fast (limit 2.5%).
   3. The whole stack lowered at fast: the offset resistor under tap 31 cut
      from 44 to 39.4 kohm with TOP_RESISTANCE 12 kohm (quads 25.2 mV at slow
      and 22.7 to 27.7 mV under the skew, gain -3.8 dB at ff, 1.62 V), and the
      replica back in standard-Vt with a 20 kohm offset, which takes Va's
      floor from the flavour difference but not b (gain -3.1 dB at ff,
      1.62 V, and the skew back in the Va shunt's margin at fast, -27 mV).

   The cause is the constant-gm reference: any overdrive that no flavour
   difference moves is a bias-scaled voltage, which spans about 2.8 times
   from slow to fast. The quads need b near 75 mV at slow to keep 25 mV at
   the 50 mV input peak, and that b lifts vcm at fast beyond what the loads
   allow at 1.62 V. A flavour-free b needs room for the loads at ff, 1.62 V
   that they do not have today (for example more CMFB gain, which would
   also take the 20 to 30 mV common-mode offsets that grow the loads' drop,
   F9). The design keeps the fourth cut's operating point.

   What the skew takes can still be narrowed. G1's Vb shunt MSB went from
   2/1 to 4/1, which takes the reverse skew from -14.9 to -4.1 mV at slow
   (extracted) and leaves MFB its room at fast. The least device is then
   the Va shunt MSA, whose Va pair carries 50 mV more overdrive under the
   skew, and a wider MSA takes the same amount from the Va follower at
   fast, code 0 (F5).

   A fourth attempt, at the Va shunt alone: the Va follower MFA at 16/2
   over the DAC's 8/2 replica, with MSA narrowed. Each size was drawn and
   extracted, and run with ``signoff sim signoff/lubiq.toml saturation``
   at slow (skew 0 and -25 mV) and at fast (1.8 and 1.62 V). Least device
   margin in mV, slow / slow under the skew / fast / fast at 1.62 V:

   ==================  =====  =====  =====  =====
   MFA, MSA            slow   skew   fast   1.62 V
   ==================  =====  =====  =====  =====
   8/2, 44/1 (kept)    11.9   -4.1   10.3   16.5
   16/2, 44/1          53.5   39.9   -14.2  -8.2
   16/2, 34/1          42.8   27.0   2.0    7.9
   16/2, 28/1          33.7   16.0   15.2   21.1
   16/2, 24/1          24.1   4.5    20.3   23.1
   ==================  =====  =====  =====  =====

   At half the replica's density MFA's Vgs is lower, so Va sits above the
   tap's image by the step between the two densities, and the shunt gains
   room at slow; the narrower shunt lifts fay for MFA at fast. At 24/1 the
   least device at fast is the Vb follower MFB, code 31. The quads kept
   49.6 mV at slow and 73.4 mV at fast. But the same step comes off Vb -
   Va, the tuning voltage: in ``signoff sim ... trim --corner typical``
   with 16/2 and 28/1 both ranges trimmed to code 24 (16 today) and code 31
   gave 639 kHz on the 500 kHz range, so the string no longer sets gm alone
   (the slow corner's codes were not run). MFB at 16/2 too would keep Vb -
   Va, but it lifts Vb by the same step and takes it from b; with both
   followers and the replica at 16/2 (MSA 60/1) vcm, which is the replica's
   Vgs plus the tap 3 drop, fell instead and the quads kept 14.8 mV at
   slow. Restoring b then needs vcm tapped higher, which is the lifted vcm
   of attempt 2. Not landed; MFA stays 8/2 and MSA 44/1. The level shift at
   the shunt's gate is still the untried cure.

vcm follower input pair
   The follower's 4/1 input pair is 16/4, a quarter of the offset variance.
   Over the 20 mismatch samples at slow the quads' least overdrive moved
   from 21.0 to 22.0 mV, and its spread from 10.7 to 9.8 mV (one sigma),
   so the pair was not the main term of b's spread. The vcm loop's phase
   margin fell from about 75 to 61 degrees with the larger gates.

Natives in the bias cascodes
   The native cascodes (nfet_03v3_nvt 10/0.9, gates on the mirror gates) sat
   144 mV into triode at ff, 85 C, 1.62 V, and that size has no bin in the
   kit's binned model set. Natives at the binned 10/0.5 have a lower
   threshold still and went 14 to 250 mV into triode. A gate bias of their
   own for lvt 10/1 cascodes works: ncas is a standard-Vt 10/1 diode on
   2 R_B (R_X, the same segments as R_B) fed with the unit current, so I*R_X
   tracks the mirrors' vdsat and the diode's 100 to 120 mV of extra
   threshold over the lvt cascodes is a near-constant margin. An lvt diode
   there scales both terms with the overdrive (54 mV at slow, 110 mV at
   fast), and a triode device under an lvt diode put itself 22 to 102 mV
   into triode. ncas fed from pg held the core off at typical with the kick
   held off. Cascoding MN3 alone moved the current 0.9%, so MN1 has a
   cascode too, 40/1 to keep the typical current within 1%. Every device
   of lubiq_bias now keeps 44 mV or more at every corner and crossing, the
   sinks move 0.20 to 0.37% from 1.62 to 1.98 V (0.34 to 0.64% before), and
   the binned set gives sinks 5.4 to 6.0% under the continuous set, from
   its res_high_po (+3.2%). The bias draws one more unit current.

A small skew probe moves too far
   The skew is checked on one device of each flavour. A standard-Vt 2/1
   probe moved 29.5 mV for a 25 mV shift of the kit's parameter, 8/2 moves
   25.5 mV and the 17/12 lvt quad 24.6 mV, so the probes take the quad's
   size and the first cut's follower size.

ngspice's reset clears vectors
   ``alterparam`` needs ``reset``, which drops every vector, the const plot's
   too, so the saturation deck applies the skew first and keeps the thresholds
   it needs across the reset in shell variables. Codes and input peaks then
   go by ``alter``.

Equal moments of the quad pairs
   No order of eight fingers in one diffusion puts the va and vb pairs at
   equal moments, because the two centre fingers would have to share a
   column. Each quad row is split at the centre into two diffusions with a
   dummy of the quad's own length at every end. The four dummies on va add
   about 0.6 pF there, and the Va follower loop's margin at fast on the
   1 MHz range went from 53.6 to 49.5 degrees. With lvt followers 16/4 (the
   first attempt above) the same layout gave 43.8 degrees.

Trim search by every code
   The trim swept all 32 codes by AC, 19 s of the 21 s of a trimmed mismatch
   sample. It now runs codes 0 and 31, the code a geometric DAC would give
   and its neighbours, then further neighbours until the best code has both
   of its own (5 to 7 codes in two ngspice runs, 6 s). The mismatch samples
   also skip the supply and stopband deck, whose rows run without mismatch.

Sixth cut
---------

Level shift at the Va shunt's gate
   The Va shunt MSA now takes its gate (fas) from fag through RLA
   (res_high_po 0.35 x 39.24 um, 40 kohm), and MLA (1.6/2 on nbias) draws
   2.5 uA through it, so the gate sits about 0.1 V under fay. MPFL (2/4, two
   fingers in the middle of the mirror array) adds those 2.5 uA at fay, so
   the Va follower keeps the replica's 5 uA. For a given shunt current fay
   is 0.1 V higher, which leaves MFA room at ff, code 0, and the shunt can be
   88/1 for a low vdsat at ss, code 31. The shift is a bias current through
   the same poly as R_B, so it follows the bias as the string drops do.

   A 0.1 V source in each Va loop-break (``vlb_fa1`` to ``vlb_fa3``) with
   MSA 88/1 sized it first, on the schematic: 36.3 mV least margin at slow
   under the reverse skew and 16.3 mV at fast, where the least device is the
   Vb follower at code 31. RLA alone then put a pole at the shunt's gate near
   5 MHz (40 kohm against about 0.8 pF of gate), and the Va loops kept 11.8
   and 3.4 degrees at fast on the two ranges (``signoff sim ... stability
   --schematic --corner fast``). CLA, a 30 x 30 um MIM across RLA, carries
   the loop past it, with 57.3 and 52.6 degrees on the schematic. CLA's bottom
   plate is on fas, so the layout script has a floating variant of its MIM.
   RLA and CLA fill the free end of the follower row, and the area stayed
   23,500 um^2.

   In ``signoff run signoff/lubiq.toml`` (extracted lubiq_gm) the Va shunt
   keeps 35.6 mV at slow and 24.3 mV at slow under the reverse skew, where it
   had 11.9 and -4.1 mV, and the Va follower 112.9 mV at fast. The least
   device at fast is now the Vb follower MFB at code 31, 19.8 mV (19.4 mV at
   1.62 V). The Va loops' worst phase margin went from 50.0 to 48.9 degrees
   (fast, 1 MHz range), the trimmed codes moved by one (15, 20 and 19, 9 and
   10), and the analog power rose from 776 to 795 uW. The quads' margin
   under the forward skew is unchanged at 1.3 mV, because the shift leaves
   b as it was.

A planted fault that hid in whole periods
   The fault ``g3_uncrossed`` (G3's outputs uncrossed onto BP, so the damping
   changes sign) had been caught by function_typical. With the level shift
   the filter under the fault oscillates at 350 kHz with 0.83 V of amplitude,
   seven whole periods of the bench's 20 us window, and the single-bin DFT
   at 100 kHz rejects it: the gain read -0.37 dB and the row passed. The
   function bench now also prints what the output holds besides its mean
   and the tone (``spectrum.residual_dbc``), and row function_residual
   (-40 dBc at most) takes the fault, at +25.3 dBc against -78.6 to -80.1
   dBc without it.

Seventh cut
-----------

vcm follower unstable with only gates on vcm
   The vcm follower is a single-stage amplifier, so vcm is its dominant pole.
   The benches returned the input sources to vcm, which hung G1's input gates
   on vcm through the two 1 kOhm sources, and the loop kept 61 to 64 degrees.
   A driving stage that holds the inputs' common mode with its own loop and
   takes vcm at a gate leaves vcm with the CMFB reference gates, the hold
   switches and the wire estimates once hold falls. The unity gain then
   reached 108 MHz at typical (126 MHz at fast), beyond the mirror poles at
   d1, d2 and n5, and the loop had -36 to -38 degrees at every corner with
   nothing on the pin. In the function row with a driving stage (a 5 MHz
   common-mode loop, 50 fF on vcm) vcm oscillated with 1.16 V peak to peak
   and the gain at 100 kHz read -1.82 dB at typical (``signoff sim
   signoff/lubiq.toml function_stage --corner typical``).

   Three 30 x 30 um MIM units on vcm inside lubiq_dac (CC1 to CC3, 5.5 pF)
   now set the dominant pole. An ideal capacitor on vcm sized them first, from
   the stability decks: at fast 4 pF gave 52.0 degrees, 5 pF 56.9 and 6 pF
   60.5 with nothing on the pin. With the units the margin with nothing on
   the pin is 61.4, 66.4 and 56.0 degrees at typical, slow and fast, and it
   grows with the load (at fast 57.0 degrees at 0.2 pF, 59.9 at 1 pF, 62.9
   at 2 pF and 76.4 at 10 pF). The units add to the charge that the follower
   brings up during hold, and at slow vcm and the bank tops come within 1% in
   2.14 us on 500 kHz and 1.92 us on 1 MHz (2.12 and 1.89 us before), inside
   the counts of 24 and 22 clocks. function_stage reads -0.46 dB at typical,
   as the function row does. With the stage's common mode following vcm
   exactly (wake_stage), the output had settled at 54 mV instead of 95 mV
   and was not within 1% by 19 us on either range at typical; it now wakes
   in 4.73 and 3.52 us, as in the wake rows. Each unit takes a mismatch
   draw of the kit's MIM model, so the 20 fixed-seed samples fall
   differently on the devices after it. In ``signoff run`` the mismatch rows
   moved within their limits: THD -57.96 dBc at worst (was -57.23), the
   quads' least overdrive 23.1 mV (was 22.4) and the cutoffs within -1.31 to
   +1.39%.

   The bench had missed the fault at fast and on the 1 MHz range even in the
   driving-stage case. There a resonance of the loop near 2 MHz, with |T|
   near 100, turned the phase a whole circle forward, and the margin read
   322 degrees. ``measure.loop.phase_margin`` now takes whole forward turns
   off, because the margin is the angle between T and -1 at the crossing.
   The stability deck keeps the driving-stage case (a controlled copy of vcm
   behind the input sources, 0 and 10 pF on the pin, hold high and low, both
   ranges) in row stability_vcm, and the function and wake benches run in
   that arrangement as the own rows function_stage and wake_stage.
