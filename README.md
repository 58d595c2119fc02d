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

Schematic (no layout yet), sign-off run `signoff run signoff/lubiq.toml` of
this revision, trimmed code found by each bench at its own corner. Corners:
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast
(ff, 1.98 V, 85 C, low R and C). A dash is a row that does not run yet.

RESULTS_TABLE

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
| `xschem/` | leaf cells: `lubiq_gm`, `lubiq_bias`, `lubiq_dac` (written by `gen_dac.py`), `lubiq_cap_bp` and `lubiq_cap_lp` (written by `gen_cap.py`) |
| `spice/` | hand-written levels above: `lubiq_core`, the IP top `lubiq`, and the sequencer's d_cosim drive |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus testbench |
| `benches/` | ngspice decks and the command benches of every row (`saturation.sp` is written by `gen_saturation.py`); `benches/blocks/` holds the cells' own design decks |
| `measure/` | cutoff, trim, THD, noise, settling and loop-gain measurements, tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
