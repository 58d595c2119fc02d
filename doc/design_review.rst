Design review
=============

The plan was reviewed before design by reading the requirements and the plan
and working concrete cases by hand. A second reading of the plan added V1 and
V2, and the first simulations of the whole filter added N1. Each row names the
run that covers it. Status is that of the sign-off run whose figures the
README's results table gives, with lubiq_gm extracted in all three positions
and the other cells as schematics with wire estimates.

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
     - C near 25 pF a side on the 500 kHz range and half of it on 1 MHz,
       quad devices of 228 um^2 (19/12).
     - noise at every corner, thermal and flicker parts printed
     - met at all three corners
   * - R3
     - 160 um^2 quad gates put about 7 pF on each BP side, more than the
       1 MHz range allows for.
     - high
     - Gate and junction capacitance count in each node's C. The BP bank has
       four fixed MIM units and the LP bank eleven.
     - f3db_1m, peaking_1m
     - met at all three corners
   * - R4
     - An lvt quad with a standard-Vt reference moves K_quad/K_B 1.5 times
       over temperature, beyond the trim span.
     - medium
     - The reference devices are of the quads' own flavour at L=13, at the
       quad's current density (nfet_01v8_lvt since E1, nfet_01v8 before).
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
     - lvt tree. Since the tree moved to the Va taps (C3, C2) its taps sit
       lower, where the lvt PMOS has 0.22 to 0.29 V of overdrive at ss.
     - trim at slow over all 32 codes, wake at slow
     - trim and wake rows met at slow; the overdrive figures come from the
       review of the change (D1 row), not from a row
   * - R7
     - The banks start from ground at each wake, and vcm charging 32 pF from
       10 to 25 uA pushes the wake to 9.1 us.
     - medium
     - vcm follower slewing 47 uA at ss, -40 C (C4), three times that while
       hold is high. Hold counts of 24 clocks on 500 kHz and 22 on 1 MHz.
     - wake_500k, wake_1m and wake_release at every corner; startup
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
     - quad_saturation and device_saturation in the filter, and
       gm_quad_saturation on the lone cell, all on the extracted cell
     - met at all three corners, extracted
   * - V1
     - The vcm follower is a feedback amplifier whose stability was never
       shown. Its load drops from 64 pF to a few pF at release, and its pin had
       no load limit (1 nF would take 27 us to charge).
     - medium
     - The follower's feedback input is a cell pin joined in lubiq_core, where
       a Tian probe breaks it. The pin load is limited to 10 pF.
     - stability_vcm (own row), hold high and low, pin load 0 and 10 pF,
       inputs' common mode returned to vcm or held by a driving stage, both
       ranges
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

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run outside its benches
(crossings, a second model set, mismatch seeds, sequences the benches did not
drive). Each case was reproduced before it was written down. The fixes changed
the tuning scheme, so the change was read once more against the specification,
the plan and the change alone, with decks written for that reading (D1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The hold gates (standard-Vt 2/0.15 and 4/0.15) do not conduct at slow,
       where vcm sits near 0.97 V on a 1.62 V supply. The output followed the
       input to 83 mV of 95 mV while held, and the wake figure measured the
       leak.
     - high
     - lvt gates, nfet 5/0.15 and pfet 20/0.35. The pfet carries the hold at
       slow (0.8 kOhm there). The wake bench prints the output at the hold
       edge.
     - wake_release (own row, 5 mV) at every corner and range
     - fixed: 0.04 to 0.51 mV
   * - C2
     - At ff, 85 C, 1.62 V vcm stays at 1.25 V and the loads fall out of
       saturation, so the lowpass gain drops to -4.2 and -5.6 dB.
     - high
     - The tree now selects the Va tap, so the Vb pair runs at the least
       overdrive at every code and the quads carry far less standing current.
       The string's PMOS mirror is narrow (1.8/4), so at low supply it leaves
       saturation and vcm settles lower (1.15 V). The loads are 120/3 and the
       Va shunt 56/1.
     - function_low_supply, quad_saturation_low_supply and
       device_saturation_low_supply (own rows, fast at 1.62 V)
     - fixed: -0.77 dB, 120 mV and 32 mV
   * - C3
     - The 500 kHz range trims at codes 21 to 28, near the top of the DAC,
       and the slow corner runs out of code with a second model set or the
       extracted cell.
     - high
     - Banks at exactly 2:1 (switched part equal to the node's whole C on
       1 MHz), and quads of 19/12, so both ranges trim at the same code, near
       the middle. DAC steps of 3% for the passives-against-transistors
       crossings.
     - trim_span_500k and trim_span_1m on the extracted cell; crossings table
       in the design notes
     - fixed: typical trims at 15 on both ranges, at least 11 codes spare at
       every corner and 4 at every crossing
   * - C4
     - vcm is 5.6% short at hold release on the 500 kHz range at slow. The
       follower slews 29 to 37 uA there into about 72 pF, and both ranges
       count 30 clocks.
     - medium
     - Follower tail of 10 uA and an output mirror of 8, for 47 uA at ss,
       -40 C, and four more tail devices switched in while hold is high.
       Reference settling cut from 2.6 to under 1 us. Hold counts per range,
       24 and 22 clocks, from the charge time at slow plus 10%.
     - wake rows, which print vcm and the bank tops at release and the charge
       time
     - fixed: vcm within 1% of its held value at release at every corner,
       and both wake stretch bars met (4.73 to 4.76 us on 500 kHz, 3.53 to
       3.56 us on 1 MHz)
   * - C5
     - The Va shunt sits below vdsat at slow and at the low-supply crossing,
       and no row looks at any device but the quads.
     - medium
     - The saturation deck copies every conducting device of the three cells
       onto kit replicas and reports the least drain margin. The shunt is
       40/1.
     - device_saturation and device_saturation_low_supply (own rows)
     - fixed: 27 mV at slow and 32 mV at the low-supply crossing, the shunt
       still the tightest device there
   * - C6
     - The startup row cannot fail: a reference stuck at zero settles into
       1% of its own final value at once. The supply ramp is 1 us only.
     - medium
     - Settling judged against a second, running copy of the reference whose
       kick is held off. A 100 us supply ramp is a second case. The planted
       fault startup_kick_open disconnects the kick.
     - startup, with the fault; tests of the settling measurement
     - fixed: 0.70 to 0.92 us; the fault reads 104 us at every corner
   * - C7
     - Margins that layout will eat: quad headroom 7.3 mV at slow, function
       -0.84 dB at fast, noise 192.6 uV at fast.
     - medium
     - Targets on the extracted cell: quad headroom 25 mV, function within
       0.6 dB, noise 185 uV.
     - quad_saturation, function, noise
     - function (-0.25 to -0.31 dB) and noise (181.6 uV) met; quad headroom
       6.7 mV at slow, short of its target after three recorded attempts
       (design notes), and listed in signoff/pending
   * - C8
     - Mismatch is judged on the cutoff only; six seeds gave THD down to
       -64 dBc and output offsets up to 12.7 mV.
     - medium
     - THD over 20 samples as an own row; offset and output common mode
       printed by the THD bench and given in the datasheet.
     - thd_mismatch (own row)
     - fixed: -51.4 dBc at worst
   * - C9
     - lubiq_bias was typed out by a script, and two generators carried
       writers of their own.
     - low
     - lubiq_bias is an ordinary xschem schematic. gen_cap.py and gen_dac.py
       share one writer.
     - read at review
     - fixed
   * - C10
     - The sequencer's reset is released asynchronously.
     - low
     - A reset synchroniser (asynchronous assert, release on the second
       clock edge). The flow's timing runs check recovery and removal on
       every register behind it.
     - logic_reset, logic_bench, flow_setup and flow_hold rows
     - fixed: worst removal slack 0.103 ns at fast, recovery about 99 ns
   * - D1
     - The narrow string mirror makes the cutoff follow the supply at a fixed
       code. In the decks of that reading, on the DAC with 2.3% steps, code 13
       on 1 MHz at ff, 85 C moved from 1004 kHz at 1.98 V to 890 kHz at
       1.62 V, and the cutoff at tt fell 2.2% from 1.8 to 1.62 V.
     - low
     - None in the circuit. Trim is per corner, and the cutoff's supply
       sensitivity at a fixed code is given in the datasheet. The tracking
       loop that comes later removes it.
     - none (the decks of that reading); since E2, the own row f3db_supply
     - fixed with E2

Review of the specification build
---------------------------------

With every locked row met, the build was read and run outside its benches
(the drawn cell from its GDS and extraction, mismatch on the quads' own
devices, the cutoff against supply at a fixed code, THD against level). Four
findings concern the circuit and the layout and are fixed here. E5 (the logic
bench and the routed netlist) and E6 (the model's large-signal range) concern
the logic and the model, and are not yet taken up. The "old design" figures
below come from the same benches run on the third cut, with its own
extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - The Vb pair ran at about 6 mV of overdrive at slow and 125 mV at fast,
       because vcm - Vb came from the string and the follower's Vgs. Under
       mismatch at slow G1's quads left strong inversion at code 31.
     - high
     - Quads and the beta multiplier's devices are lvt, the followers
       standard-Vt, so the threshold difference sets most of vcm - Vb and
       does not scale with the bias. vcm is buffered from tap 3, near the top
       of the string.
     - quad_saturation_mismatch (own row, 20 samples at slow, the extracted
       cells' own quad devices, trimmed code and code 31); quad_saturation
     - old design: -16.6 mV, 7 of 20 samples below 0. Now 33.6 mV at worst
       over the 20 samples (target 25 mV), and quad_saturation 51.3 mV at
       slow
   * - E2
     - The cutoff at a fixed code followed the supply, -15.0% at fast from
       1.98 to 1.62 V, because the string mirror was starved on purpose at
       low supply (C2).
     - high
     - A cascoded lvt beta multiplier with native NMOS cascodes, a string
       mirror 120/8 that stays saturated at ff, 1.62 V, and a 40/0.5 supply
       switch. The load headroom at ff, 1.62 V comes from the lower Vb-pair
       current of the lvt quads.
     - f3db_supply (own row, every corner and range)
     - old design: -3.8% typical, +6.6% slow, -15.0% fast. Now -0.6%,
       +1.6% and -2.4% (extracted cell)
   * - E3
     - THD was HD3 from the Vb pair in moderate inversion: -58.9 dBc at
       typical, -48.6 dBc at slow.
     - medium
     - The fix of E1, with the vcm tap chosen for THD against the cutoff's
       supply sensitivity (design notes, fourth cut).
     - thd and thd_mismatch rows; THD against level in doc/sweep_thd.rst
     - -65.9, -68.8 and -63.4 dBc at typical, slow and fast, and -60.2 dBc
       at worst over 20 mismatch samples, against the -60 and -50 dBc
       targets
   * - E4
     - In G1 the track order put the filter input beside the opposite
       output (20.7 and 15.2 fF), the outn fingers took every edge of the
       quad rows with no dummies, MFA and MFB were single fingers 11 um
       apart, and v1p/v1n and v2p/v2n differed by 17 and 21%.
     - medium
     - Vss shields by each quad row and between the v1 and v2 tracks, dummies
       abutted at both ends of each quad row, outp and outn fingers in
       mirrored positions, MFA and MFB as A BB A, pair tracks of equal length.
     - stopband (own row, every corner and range); the extracted net
       capacitances in doc/lubiq_gm_caps.rst (make caps)
     - v1p-outn 1.59 fF, v1n-outp 1.57 fF; pairs within 1.3%. stopband on
       the old design was met (worst 2.85 dB against 3 dB), so that row does
       not catch E4; now within 1 dB

Review of the changed architecture
----------------------------------

The change for E1 to E3 was read before the cell was redrawn, on the
schematic netlists with vcm from tap 10 and a 36/1 Va shunt, by reading the
schematics, the kit's corner and model files, and own operating-point decks
(20 mismatch seeds at slow, forced start-up sweeps, both model sets). The
findings, and what was done with each before sign-off:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - With vcm from tap 10 the Vb pair keeps 70 to 98 mV at DC but only
       29.4 mV at the 50 mV input peak at slow, 15.0 mV worst over 20 seeds,
       and typical and fast lost most of theirs (34.9 and 29.1 mV).
     - high
     - vcm from tap 3 (about 20 mV more b at every corner).
     - quad_saturation, quad_saturation_mismatch
     - quad_saturation 51.3 mV at slow, 33.6 mV at worst over the 20
       mismatch samples
   * - F2
     - b is the difference of an svt/lvt threshold difference, the
       follower's overdrive and a string drop. The kit's corners move both
       flavours together (4 mV apart), so no corner shows a wafer with svt
       fast and lvt slow, which could take up to about 34 mV from b.
     - medium
     - Followers and DAC replica in lvt with vcm above vrb by an I*R drop,
       or a skewed-threshold run.
     - quad_saturation_skew and device_saturation_skew (own rows, slow,
       each flavour's threshold 25 mV the other way through the kit's
       sw_vth0_*_mc); the same finding as G1
     - open: quad_saturation_skew met at 1.41 mV (target 25 mV),
       device_saturation_skew -4.1 mV, both listed in signoff/pending with
       three attempts in the design notes (fifth cut, "Flavour skew")
   * - F3
     - f3db_supply missed at fast (-2.81%) because the string mirror sits
       in its knee at ff, 85 C, 1.62 V.
     - high
     - Mirror 120/8 and a 40/0.5 supply switch.
     - f3db_supply
     - met, -2.39% at fast on the extracted cell, a thin margin; an
       amplifier holding the diode's drain at vrb would remove it
   * - F4
     - THD -55 to -57 dBc at the three corners with tap 10.
     - high
     - Tap 3.
     - thd, thd_mismatch, make sweep-thd
     - -63.4 to -68.8 dBc on the extracted cell
   * - F5
     - The Va follower and its shunt keep 10 to 14 mV, because Va spans
       0.12 to 0.46 V and the shunt's Vgs is the follower's drain.
     - medium
     - Shunt 88/1 with its gate 0.1 V under the follower's drain, through
       RLA with 2.5 uA and CLA across it (design notes, sixth cut). A wider
       follower over an unchanged replica moved the tuning law and was not
       landed (fifth cut, "Flavour skew", fourth attempt).
     - device_saturation, device_saturation_low_supply, va_loop_saturation
       (own row, 25 mV)
     - fixed: the Va shunt keeps 35.6 mV at slow and the Va follower
       112.9 mV at fast (extracted, ``signoff run signoff/lubiq.toml``)
   * - F6
     - At ff, 85 C, 1.62 V the native cascodes of the sinks sit at 33 mV of
       vds against 177 mV of vdsat, and MOC5 at 56 against 140 mV. The
       effect is small (ib1 moves 0.5% over the supply, since MO1 has
       L=13). No row reads the bias or DAC devices.
     - medium
     - A separate, lower gate bias for the natives; the saturation deck
       extended to lubiq_bias and lubiq_dac.
     - support_saturation and support_saturation_low_supply (own rows,
       every conducting device of lubiq_bias and lubiq_dac)
     - fixed: lvt 10/1 cascodes on a gate bias of their own (design notes,
       fifth cut); support_saturation 77.4 mV at
       slow and 44.6 mV at ff, 85 C, 1.62 V
   * - F7
     - nfet_03v3_nvt at W=10, L=0.9 has no bin in the kit's binned model
       set (libs.tech/ngspice), only in the continuous set, so the
       second-model-set cross-check can't run on lubiq_bias.
     - medium
     - Natives at L=0.5, a characterised bin, or lvt cascodes with their
       own gate bias.
     - benches/blocks/bias_op_binned_*.sp and bias_op_continuous_*.sp, run
       by hand outside CI
     - fixed: no native is left; in the binned set the sinks read 5.4 to
       6.0% under the continuous set (its res_high_po is 3.2% higher), with
       87 mV or more of margin on every device
   * - F8
     - The mismatch sigma of b is about 6 mV, its largest term the vcm
       follower's offset (-12 to +5 mV over 20 seeds).
     - medium
     - A larger follower input pair and mirror, MFB and MR1 at four times
       their area.
     - quad_saturation_mismatch
     - partly: the follower pair is 16/4, and the least overdrive over the
       20 samples moved from 21.0 to 22.0 mV (sigma 10.7 to 9.8 mV), so
       the pair is not the main term; MFB and MR1 stay at their size,
       because 16/4 followers cost the Va loop its margin (G8 layout, 43.8
       degrees). On this revision the least overdrive over the 20
       samples is 23.1 mV
   * - F9
     - The integrators' common modes sit 10 to 33 mV off vcm by corner, and
       the BP offset comes straight off b of G2 and G3.
     - low
     - An exact quarter replica or more CMFB gain.
     - out_cm_mv printed by the thd bench
     - open
   * - F10
     - Start-up: one non-zero operating point at five conditions with the
       kick held off; 2.25 us at slow and at ff, 1.62 V.
     - remark
     - none
     - startup
     - clear
   * - F11
     - Power-down 0.14 uA at ff, 85 C, 1.98 V.
     - remark
     - none
     - powerdown
     - clear
   * - F12
     - Noise and wake met, but vcm is 1.0% (now 1.3%) short at release on
       500 kHz at slow, so the hold counts of 24 and 22 clocks want
       re-deriving.
     - low
     - Hold counts from the new DAC's charge time.
     - wake rows
     - open; the counts are in the sequencer, whose next change takes it
       up with E5
   * - F13
     - The layout script still drew the old devices, and the quads now need
       the lvt implant with spacing to the standard-Vt followers.
     - medium
     - Redraw with lvt quads, dummies and replica.
     - LVS and DRC of lubiq_gm
     - fixed, signoff/lubiq_gm.toml passes

Review of the operating-point build
-----------------------------------

The build with lvt quads, vcm from tap 3 and the cascoded lvt bias was run
outside its benches, and its layout read from the GDS and the extracted
netlist. The findings, and what was done with each in the fifth cut:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - Flavour skew: the kit varies the nfet_01v8 and nfet_01v8_lvt
       thresholds on their own, and b rests on their difference. At slow
       with lvt 20 mV up and standard-Vt 20 mV down the quads kept 14.2 mV;
       the reverse put G1's MSB 12.3 mV into triode.
     - high
     - Tried three ways, lvt followers and replica with vcm above vrb by an
       I*R drop (design notes, fifth cut): b then scales with the bias and
       the loads leave saturation at ff, 85 C, 1.62 V. MSB is 4/1 for the
       reverse skew. A fourth try on the Va shunt alone, MFA 16/2 over
       the 8/2 replica with MSA 24/1 to 44/1, kept MSA 4.5 to 39.9 mV under
       the reverse skew but took its Vgs step from Vb - Va (trimmed codes
       16 to 24 at typical), and was not landed. The level shift at the Va
       shunt's gate (sixth cut) gives the shunt the room that the reverse
       skew takes.
     - quad_saturation_skew, device_saturation_skew (own rows, slow,
       +-25 mV on each flavour)
     - partly fixed: device_saturation_skew met at 24.3 mV (the Va shunt
       MSA); quad_saturation_skew met at 1.3 mV against the 25 mV target,
       which stays in signoff/pending, because b still rests on the two
       flavours' thresholds
   * - G2
     - A code trimmed at 27 C drifts with temperature, +6.4% at -40 C and
       -4.9% at 85 C on 500 kHz.
     - medium
     - The tracking mode.
     - none yet
     - open, not built in this cut
   * - G3
     - Start-up under a slow supply ramp and a late en.
     - remark
     - none; benches that step en keep gear
     - startup, bias_start (lubiq_bias's own row)
     - clear
   * - G4
     - At ff, 85 C the string current falls 1.34% from 1.8 to 1.62 V.
     - low
     - As F6; the new bias moves 0.20 to 0.37% over the supply.
     - f3db_supply
     - met, -2.23% at fast (extracted lubiq_gm)
   * - G5
     - Supply ripple without mismatch shows only the cell's asymmetry.
     - remark
     - A rejection figure over mismatch samples in the datasheet.
     - none yet
     - open
   * - G6
     - Quad dummies at L=0.5, so the row-end fingers sat 1.08 um from the
       diffusion edge and every other one 12.58 um.
     - medium
     - Dummies of the quads' own length (12/8.5), gates strapped to their
       outer column.
     - LVS and the extracted rows
     - fixed: every quad finger 12.58 um from its nearest edge
   * - G7
     - The va pairs sat 43.0 and 6.1 um from the array centre, the vb pairs
       30.7 and 18.4 um.
     - medium
     - Each quad row split at the centre into two diffusions, order M1A
       M4B M3A M2B | M3B M2A M1B M4A, upper row turned about the centre.
     - f3db mismatch rows, thd_mismatch, LVS
     - fixed: quad A's va and vb pairs at 55.70/31.12 and 31.12/55.70 um,
       quad B's at 43.41/18.83 and 18.83/43.41 um
   * - G8
     - MFA's fingers had their own actives and MFB's one, and MPFA and MPFB
       were single fingers 5 um apart.
     - medium
     - MFA and MFB share no net, so each finger has an identical diffusion
       of its own, A B B A. MPFA, MPFB and MPB in one array, A A B B P P P
       P B B A A between dummies.
     - stability_fvf, trim
     - fixed
   * - G9
     - Single-finger pairs with opposite current directions, and the CMFB
       sense devices 17.2 um apart.
     - low
     - MT1 and MT2 two fingers each; MR1/MR3, MR2/MR4 and MD2/MD3 with the
       same drain side; CMFB row MC1 MC2 MC4 MC3 MC3 MC4 MC2 MC1 with its
       dummies in the same diffusion.
     - LVS
     - fixed
   * - G10
     - outp ran beside va and outn beside vb (22.2 and 20.1 fF).
     - low
     - Each output beside va in one quad row and vb in the other.
     - make caps
     - fixed: outp 15.27/13.97 fF and outn 15.34/13.91 fF to va/vb; every
       pair within 2.7% (doc/lubiq_gm_caps.rst)

The split rows cost the Va follower loop some margin, 49.5 degrees at fast on
the 1 MHz range against 53.6 with the old layout (stability_fvf, limit 45).

Driving-stage common mode
-------------------------

The sixth cut was run with the inputs' common mode held by a driving stage
that takes ``vcm`` at a gate, so that only gates loaded ``vcm``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - With only gates on vcm the vcm follower had -36 to -38 degrees at
       every corner, and vcm oscillated.
     - high
     - Three 30 x 30 um MIM units on vcm in lubiq_dac.
     - stability_vcm, function_stage, wake_stage
     - fixed
