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
corner; function, power and range_change run at code 16, untrimmed. Corners:
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast
(ff, 1.98 V, 85 C, low R and C). A dash is a corner where the row does not run. The own rows
cm_loop_polarity, stability_vcm and range_change come from the design review.

| Row | Limit | Typical | Slow | Fast | Mismatch (20) | Status |
|---|---|---|---|---|---|---|
| f3db_500k | -5 to 5 % | 0.0855 | -0.9196 | -0.8957 | - | met |
| f3db_1m | -5 to 5 % | 0.3196 | -0.1401 | -1.048 | - | met |
| f3db_500k_mismatch | -5 to 5 % | - | - | - | -1.201 to 1.041 | met |
| f3db_1m_mismatch | -5 to 5 % | - | - | - | -1.112 to 1.23 | met |
| trim_span_500k | >= 2 codes | 6 | 3 | 10 | - | met |
| trim_span_1m | >= 2 codes | 15 | 14 | 13 | - | met |
| peaking_500k | <= 1.0 dB | 0 | 0 | 0 | - | met |
| peaking_1m | <= 1.0 dB | 1.047e-05 | 0 | 0 | - | met |
| thd | <= -35 dBc | -71.09 | -51.21 | -61.38 | - | met |
| thd_stretch (stretch) | <= -45 dBc | -71.09 | - | - | - | stretch, met |
| noise | <= 200 uV | 146.3 | 105.1 | 192.6 | - | met |
| power | <= 1000 uW | 794.7 | - | - | - | met |
| powerdown | <= 2 uA | - | - | 0.1531 | - | met |
| wake_500k | <= 10 us | 5.215 | 5.302 | 5.256 | - | met |
| wake_1m | <= 10 us | 4.252 | 3.563 | 4.288 | - | met |
| wake_500k_stretch (stretch) | <= 5 us | 5.215 | 5.302 | 5.256 | - | stretch, missed |
| wake_1m_stretch (stretch) | <= 5 us | 4.252 | 3.563 | 4.288 | - | stretch, met |
| function_typical | -1 to 1 dB | -0.5821 | - | - | - | met |
| function | -1 to 1 dB | -0.5821 | -0.5369 | -0.8416 | - | met |
| quad_saturation | >= 0 mV | 64 | 7.343 | 125.5 | - | met |
| stability_cmfb | >= 45 deg | 69.26 to 88.61 | 80.29 to 89.91 | 58.62 to 87.81 | - | met |
| stability_fvf | >= 45 deg | 63.59 to 69.11 | 66.1 to 69.9 | 64.71 to 65.04 | - | met |
| startup | <= 3 us | 2.586 | 2.621 | 2.613 | - | met |
| model_f3db | -3 to 3 % | - | - | - | - | open, not built |
| logic_bench | <= 0 failures | - | - | - | - | open, not built |
| logic_reset | <= 0 outputs | - | - | - | - | open, not built |
| flow_violations | <= 0 violations | - | - | - | - | open, not built |
| flow_setup_slow | >= 0 ns | - | - | - | - | open, not built |
| flow_setup_fast | >= 0 ns | - | - | - | - | open, not built |
| flow_hold_slow | >= 0 ns | - | - | - | - | open, not built |
| flow_hold_fast | >= 0 ns | - | - | - | - | open, not built |
| cm_loop_polarity | >= 1 V/V | 8.542 to 8.542 | 4.648 to 4.648 | 10.75 to 10.75 | - | met |
| stability_vcm | >= 45 deg | 68.35 to 69.05 | 71.21 to 71.38 | 66.83 to 68.04 | - | met |
| range_change | -1 to 1 dB | -0.5316 | - | - | - | met |

![LP response at typical, trimmed, schematic](doc/response.png)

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
runs `make check`. A whole `make check` takes about 10 minutes on 8 cores.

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
