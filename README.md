# Lubiq

Lubiq is a tunable, fully differential gm-C lowpass biquad for the baseband of a
duty-cycled low-IF receiver, on SKY130. It is a maximally flat second-order
channel filter with a 500 kHz and a 1 MHz range, a 5-bit tuning code that
trims the cutoff against process, and a sequencer that takes it from
power-down to filtering in a few microseconds. Three identical
transconductors, each a pair of cross-coupled NMOS quads (Mahmoud and
Soliman, "New CMOS fully differential difference transconductors and
application to fully differential filters suitable for VLSI", section 3.2),
drive four grounded MIM banks in the lowpass-bandpass biquad of section 4.1 of
the same paper.

## Block diagram

```
                 +------------------------- lubiq_core -------------------------+
 inp/inn --1k--> |  G1 (v1 = in, v2 = LP) --> BP <-- G3 (BP, crossed, damping)   |
                 |                            |                                 |
                 |                            +--> G2 (BP, BP crossed) --> LP --+--> outp/outn
                 |  C_bp banks on BP        C_lp banks on LP                    |
                 |  lubiq_bias --ib--> G1..G3, DAC     lubiq_dac --vra vrb vcm--+--> vcm
 code[4:0] ----> |----------------------------------------^                     |
                 +--------------^--------------^--------------^-----------------+
                             bias_en          wide           hold
 clk rst_n en range_1m --> lubiq_seq (SystemVerilog) ----------------------------> ready
```

Each transconductor gives `Io = G*((v1p - v1n) - (v2p - v2n))` with
`G = 2K(Vb - Va)`, the difference of the two quad source voltages, which the
DAC sets from the code. With C on each side of both nodes the response is
`2G^2/C^2 / (s^2 + s*2G/C + 2G^2/C^2)`: Q is 1/sqrt(2) by wiring, and the
lowpass DC gain is one.

## Results

Schematic (no layout yet), from the sign-off run `signoff run signoff/lubiq.toml`
of this revision, tabled by `scripts/results_table.py` from its
`spec/values.csv`. Trimmed rows use the code that each bench finds at its own
corner; function, power and range_change run at code 16. Corners:
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast
(ff, 1.98 V, 85 C, low R and C). A dash is a corner where the row does not run. The own rows
cm_loop_polarity, stability_vcm and range_change come from the design review.

| Row | Limit | Typical | Slow | Fast | Mismatch (20) | Status |
|---|---|---|---|---|---|---|
| f3db_500k | -5 to 5 % | 0.06081 | -0.553 | 1.049 | - | met |
| f3db_1m | -5 to 5 % | 0.3693 | -0.9715 | -0.8493 | - | met |
| f3db_500k_mismatch | -5 to 5 % | - | - | - | -1.105 to 1.309 | met |
| f3db_1m_mismatch | -5 to 5 % | - | - | - | -1.078 to 1.304 | met |
| trim_span_500k | >= 2 codes | 14 | 12 | 14 | - | met |
| trim_span_1m | >= 2 codes | 14 | 13 | 14 | - | met |
| peaking_500k | <= 1.0 dB | 0 | 0 | 0 | - | met |
| peaking_1m | <= 1.0 dB | 0 | 0 | 0 | - | met |
| thd | <= -35 dBc | -64.05 | -55.77 | -62.47 | - | met |
| thd_stretch (stretch) | <= -45 dBc | -64.05 | - | - | - | stretch, met |
| noise | <= 200 uV | 203.5 | 148.3 | 258.4 | - | open |
| power | <= 1000 uW | 667.9 | - | - | - | met |
| powerdown | <= 2 uA | - | - | 0.1312 | - | met |
| wake_500k | <= 10 us | 5.173 | 4.457 | 5.14 | - | met |
| wake_1m | <= 10 us | 4.229 | 3.582 | 4.254 | - | met |
| wake_500k_stretch (stretch) | <= 5 us | 5.173 | 4.457 | 5.14 | - | stretch, missed |
| wake_1m_stretch (stretch) | <= 5 us | 4.229 | 3.582 | 4.254 | - | stretch, met |
| function_typical | -1 to 1 dB | -0.763 | - | - | - | met |
| function | -1 to 1 dB | -0.763 | -0.6667 | -1.078 | - | open at fast |
| quad_saturation | >= 0 mV | 64.04 | 7.096 | 126.2 | - | met |
| stability_cmfb | >= 45 deg | 64.9 to 79.43 | 70.96 to 82.66 | 60.57 to 77.09 | - | met |
| stability_fvf | >= 45 deg | 66.78 to 68.42 | 69.23 to 70.13 | 67.94 to 72.18 | - | met |
| startup | <= 3 us | 2.586 | 2.621 | 2.613 | - | met |
| model_f3db | -3 to 3 % | - | - | - | - | not built |
| logic_bench | <= 0 failures | - | - | - | - | not built |
| logic_reset | <= 0 outputs | - | - | - | - | not built |
| flow_violations | <= 0 violations | - | - | - | - | not built |
| flow_setup_slow | >= 0 ns | - | - | - | - | not built |
| flow_setup_fast | >= 0 ns | - | - | - | - | not built |
| flow_hold_slow | >= 0 ns | - | - | - | - | not built |
| flow_hold_fast | >= 0 ns | - | - | - | - | not built |
| cm_loop_polarity | >= 1 V/V | 10.91 to 10.91 | 5.727 to 5.727 | 16.94 to 16.94 | - | met |
| stability_vcm | >= 45 deg | 64.62 to 64.91 | 67.12 to 67.4 | 63.38 to 63.41 | - | met |
| range_change | -1 to 1 dB | -0.7271 | - | - | - | met |

Rows marked open stand in `signoff/pending` with their reasons. The
datasheet figures, their sources and trim states are in
[doc/datasheet.rst](doc/datasheet.rst).

## Running it

On a machine with the tools below, from a clone:

```
make response     # the filter's response at typical: prints the -3 dB frequency of each range, writes build/response.png
make check        # builds everything, runs signoff on every configuration in signoff/, then the project's tests
```

`.ci/run` installs the Python packages and any missing system packages, then
runs `make check`. A whole `make check` takes about 15 minutes on 8 cores.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off command: runs every bench at every corner and judges each row against `signoff/lubiq.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | all circuit simulation, with d_cosim for the sequencer |
| xschem | netlists of the leaf cells |
| Verilator (through `ngspice vlnggen`) | the sequencer inside transistor benches |
| Icarus Verilog | the sequencer's self-checking testbench |
| SKY130A PDK at `$PDK_ROOT` | device models and the standard cells' transistor netlists |
| Python 3 with NumPy, Matplotlib, pytest | measurements, plots and tests |

## Pins

| Pin | Dir | Function |
|---|---|---|
| `inp inn` | in | differential input, common mode at `vcm`, from up to 1 kOhm a side |
| `outp outn` | out | LP output, for a high-impedance load of up to 0.2 pF a side |
| `bpp bpn` | out | BP node, observation only |
| `vcm` | out | common-mode reference for the driving stage, at most 10 pF of load |
| `code[4:0]` | in | tuning code, 0 for the lowest cutoff |
| `range_1m` | in | 1 selects the 1 MHz range |
| `en rst_n clk` | in | wake request, reset (active low), 10 MHz clock |
| `ready` | out | filter settled |
| `vdd vss` | | 1.62 to 1.98 V |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `lubiq_gm` (hand-written), `lubiq_bias` (written by `gen_bias.py`), `lubiq_dac` (written by `gen_dac.py`), `lubiq_cap_bp` and `lubiq_cap_lp` (written by `gen_cap.py`) |
| `spice/` | hand-written levels above: `lubiq_core`, the IP top `lubiq`, and the sequencer's d_cosim drive |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus testbench |
| `benches/` | ngspice decks and the command benches of every row (`saturation.sp` is written by `gen_saturation.py`); `benches/blocks/` holds the cells' own design decks |
| `measure/` | cutoff, trim, THD, noise, settling and loop-gain measurements, tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
