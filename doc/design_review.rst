Design review
=============

The plan was reviewed before design by reading the requirements and the plan
and working concrete cases by hand. A second reading of the plan added V1 and
V2, and the first simulations of the whole filter added N1. Each row names the
run that covers it. Status is that of the schematic in the sign-off run whose
figures the README's results table gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A fixed vcm of 1.15 V leaves M3 and M4 at code 31 with -0.07 to -0.12 V of
       overdrive at ff, 85 C, because every DAC voltage moves as
       1/(K_B*R_B).
     - high
     - vcm is the buffered top tap of the DAC string, so every overdrive scales
       with the bias. Loads sized at ff, 85 C, 1.62 V.
     - quad_saturation at every corner, codes 0 to 31, both input peaks
     - met at all three corners; the ff, 85 C, 1.62 V crossing ran only in
       the cell's design deck benches/blocks/gm_op_ff.sp
   * - R2
     - At 8 pF a side the excess factor is 24 to 37 and thermal noise alone
       reaches 183 to 215 uV; 10 um^2 quad devices add 320 uV of flicker.
     - high
     - C of about 23 pF a side on the 500 kHz range (8 pF on 1 MHz), G near
       43 uS at code 16, quad devices of 194 um^2.
     - noise at every corner, thermal and flicker parts printed
     - met at all three corners
   * - R3
     - 160 um^2 quad gates put about 7 pF on each BP side, more than the
       1 MHz range allows for.
     - high
     - Gate and junction capacitance count in each node's C. The BP bank has
       one fixed MIM unit and the LP bank eight.
     - f3db_1m, peaking_1m
     - met at all three corners
   * - R4
     - An lvt quad with a standard-Vt reference moves K_quad/K_B 1.5 times
       over temperature, beyond the trim span.
     - medium
     - The reference devices are nfet_01v8 at L=13, at the quad's current
       density.
     - trim_span_500k, trim_span_1m at slow and fast
     - met at all three corners
   * - R5
     - Standing current of 1.3 to 2.5 V times G, with 10 V Early voltages,
       takes the DC gain to about -2 dB.
     - high
     - Quad at L=12 and loads at L=3.
     - function at every corner
     - met at all three corners
   * - R6
     - At ss, -40 C, 1.62 V no standard-Vt switch of the tap tree conducts.
     - high
     - lvt tree, at least 0.27 V of overdrive at every tap at ss.
     - trim at slow over all 32 codes, wake at slow
     - trim and wake rows met at slow; the switch overdrive of 0.27 V comes
       from the DAC's design deck benches/blocks/dac_switch.sp
   * - R7
     - The banks start from ground at each wake, and vcm charging 32 pF from
       10 to 25 uA pushes the wake to 9.1 us.
     - medium
     - vcm follower slewing 52 uA at typical. Hold count of 30 cycles.
     - wake_500k, wake_1m at slow; startup
     - met at all three corners
   * - R8
     - The range pin switched the banks while ready stayed high for 200 to
       300 ns.
     - medium
     - The sequencer drives wide. A range change drops ready and raises hold
       on one edge and changes wide on the next.
     - Icarus bench ``make logic-test`` (asserts wide never moves while ready
       is high), and range_change (own row), a whole-circuit run with the
       range changed while ready
     - logic bench passes; range_change met at typical
   * - R9
     - The BP common-mode loop drives two cells and on the 1 MHz range sees
       half the C; one cell on one range was measured.
     - medium
     - One break at the joined BP cmo/cmi in lubiq_core, measured on both
       ranges, codes 0 and 31.
     - stability_cmfb, stability_fvf at every corner and range
     - met at all three corners
   * - R10
     - vth and vdsat can't be read from an extracted cell.
     - medium
     - The saturation deck copies each quad device's terminal voltages from
       named nets onto kit replicas in the bench.
     - quad_saturation (on the schematic so far)
     - met at all three corners on the schematic; no extracted cell yet
   * - V1
     - The vcm follower is a feedback amplifier whose stability was never
       shown. Its load drops from 64 pF to a few pF at release, and its pin had
       no load limit (1 nF would take 27 us to charge).
     - medium
     - The follower's feedback input is a cell pin joined in lubiq_core, where
       a Tian probe breaks it. The pin load is limited to 10 pF.
     - stability_vcm (own row), hold high and low, pin load 0 and 10 pF,
       both ranges
     - met at all three corners
   * - V2
     - The noise budget took the top code's overdrives. At fast the trimmed
       code is low, a:b approaches 0.25:0.17 and F rises to about 26.
     - high
     - Larger banks move every trimmed code to the top of the DAC, where b is
       smallest, and the quads give 1.2 times the G, within 795 uW.
     - noise at every corner, thermal and flicker parts printed
     - met at all three corners
   * - N1
     - The quads' common-mode transconductance closes a positive loop between
       the integrators (LP into G1, BP into G2). The LP CMFB loop measured a
       DC loop gain of -2.3, and a second equilibrium exists with LP near
       1.65 V and BP near 0.55 V.
     - high
     - Each cell carries a small replica of quad B that feeds the load
       gates, so the loads follow the quads' common-mode current. A stronger
       CMFB alone would need about 7 mS a cell.
     - cm_loop_polarity (own row), at every corner and range
     - met at all three corners
