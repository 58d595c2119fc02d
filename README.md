# Lubiq

Lubiq is a tunable, fully differential gm-C lowpass biquad for the baseband of a
duty-cycled low-IF receiver, on SKY130. It is a maximally flat second-order
channel filter with a 500 kHz and a 1 MHz range, a 5-bit tuning code that
trims the cutoff against process, and a sequencer that takes it from
power-down to filtering within 5 us. A real-number SystemVerilog model with
the same pins and the same sequencer serves receive-chain simulations. Three identical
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
`G = 2K(Vb - Va)`, the difference of the two quad source voltages. The DAC
holds Vb just under `vcm` and sets Va from the code. With C on each side of both nodes the response is
`2G^2/C^2 / (s^2 + s*2G/C + 2G^2/C^2)`: Q is 1/sqrt(2) by wiring, and the
lowpass DC gain is one.

## Results

From the sign-off run `signoff run signoff/lubiq.toml` of this revision,
tabled by `scripts/results_table.py` from its `spec/values.csv`, with the
status that signoff gave each row in its `report.json`. The
transconductor lubiq_gm is the extracted layout in all three filter positions;
the bias, the DAC and the banks are schematics with estimated wire loads.
Trimmed rows use the code that each bench finds at its own corner (15, 20
and 9 on the 500 kHz range and 15, 19 and 10 on 1 MHz at typical, slow and
fast); function, function_stage, power and
range_change run at code 16, untrimmed. Corners: typical (tt, 1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, high R and C), fast (ff, 1.98 V, 85 C, low R and C);
the rows named low_supply run at ff, 85 C, 1.62 V, and the rows named skew at
slow with the nfet_01v8_lvt and nfet_01v8 thresholds moved 25 mV apart each
way through the kit's own process parameters. A dash is a corner where the
row does not run. The own rows cm_loop_polarity, stability_vcm,
range_change, wake_release, thd_mismatch, the saturation, skew and
low-supply rows, va_loop_saturation, quad_saturation_mismatch, f3db_supply,
stopband and function_residual come from the design reviews, and
function_stage and wake_stage hold the function and wake rows with the
inputs' common mode held at `vcm` by a driving stage, so that only gates load
`vcm`. model_f3db
compares the model with the transistors at the trimmed code; the logic and
flow rows run once, on the sequencer's RTL and its routed block.

Each leaf has a configuration of its own with one row on the leaf alone:
`signoff/lubiq_gm.toml` (drawn, extracted), and `signoff/lubiq_dac.toml`,
`signoff/lubiq_bias.toml`, `signoff/lubiq_cap_bp.toml` and
`signoff/lubiq_cap_lp.toml`, whose rows run on the schematic until the leaf is
drawn (see the datasheet). Only `SIGNOFF PASS`, the last line of a run, is
signed off. On this revision `signoff/lubiq.toml` and `signoff/lubiq_gm.toml`
end in `SIGNOFF PASS`, and the four leaves that are not drawn yet end in
`SIGNOFF OPEN`, with their rows listed in `signoff/pending`. The same list
holds the project's target of 25 mV for quad_saturation_skew, whose row is met
at 1.3 mV, because the Vb pair's overdrive still rests on the difference of
the two NMOS flavours' thresholds (doc/design_notes.rst, fifth cut).

| Row | Limit | Typical | Slow | Fast | Mismatch (20) | Status |
|---|---|---|---|---|---|---|
| f3db_500k | -5 to 5 % | -1.144 | 1.413 | -1.119 | - | met |
| f3db_1m | -5 to 5 % | -1.322 | -0.2161 | -0.2638 | - | met |
| f3db_500k_mismatch | -5 to 5 % | - | - | - | -1.171 to 1.385 | met |
| f3db_1m_mismatch | -5 to 5 % | - | - | - | -1.312 to 1.363 | met |
| trim_span_500k | >= 2 codes | 15 | 11 | 9 | - | met |
| trim_span_1m | >= 2 codes | 15 | 12 | 10 | - | met |
| peaking_500k | <= 1.0 dB | 0 | 0 | 0 | - | met |
| peaking_1m | <= 1.0 dB | 0.005475 | 0 | 0.03133 | - | met |
| thd | <= -35 dBc | -66.6 | -64.82 | -65.62 | - | met |
| thd_stretch (stretch) | <= -45 dBc | -66.6 | - | - | - | stretch, met |
| noise | <= 200 uV | 124.5 | 100.9 | 146.1 | - | met |
| power | <= 1000 uW | 795.3 | - | - | - | met |
| powerdown | <= 2 uA | - | - | 0.1827 | - | met |
| wake_500k | <= 10 us | 4.732 | 4.636 | 4.759 | - | met |
| wake_1m | <= 10 us | 3.522 | 3.479 | 3.531 | - | met |
| wake_500k_stretch (stretch) | <= 5 us | 4.732 | 4.636 | 4.759 | - | stretch, met |
| wake_1m_stretch (stretch) | <= 5 us | 3.522 | 3.479 | 3.531 | - | stretch, met |
| function_typical | -1 to 1 dB | -0.4642 | - | - | - | met |
| function | -1 to 1 dB | -0.4642 | -0.5178 | -0.3514 | - | met |
| quad_saturation | >= 0 mV | 67.65 | 46.8 | 73.44 | - | met |
| stability_cmfb | >= 45 deg | 74.19 to 87.89 | 96.19 to 98.18 | 52.95 to 79.96 | - | met |
| stability_fvf | >= 45 deg | 51.17 to 56.39 | 61.48 to 62.36 | 48.96 to 55.48 | - | met |
| startup | <= 3 us | 1.862 | 2.126 | 1.749 | - | met |
| model_f3db | -3 to 3 % | -0.4145 to -0.09295 | -0.1137 to 0.1946 | -0.4533 to -0.02239 | - | met |
| logic_bench | <= 0 failures | 0 | - | - | - | met |
| logic_reset | <= 0 outputs | 0 | - | - | - | met |
| flow_violations | <= 0 violations | 0 | - | - | - | met |
| flow_setup_slow | >= 0 ns | 3.855 | - | - | - | met |
| flow_setup_fast | >= 0 ns | 4.605 | - | - | - | met |
| flow_hold_slow | >= 0 ns | 0.3765 | - | - | - | met |
| flow_hold_fast | >= 0 ns | 0.1031 | - | - | - | met |
| cm_loop_polarity | >= 1 V/V | 9.456 to 9.456 | 3.382 to 3.382 | 17.54 to 17.54 | - | met |
| function_residual | <= -40 dBc | -80.07 | -78.63 | -80.02 | - | met |
| stability_vcm | >= 45 deg | 61.4 to 61.7 | 66.36 to 66.71 | 55.99 to 56.15 | - | met |
| function_stage | -1 to 1 dB | -0.4642 | -0.5178 | -0.3514 | - | met |
| wake_stage | <= 10 us | 3.522 to 4.732 | 3.479 to 4.636 | 3.531 to 4.759 | - | met |
| range_change | -1 to 1 dB | -0.4462 | - | - | - | met |
| wake_release | <= 5 mV | 0.1025 to 0.1025 | 0.8151 to 0.8779 | 0.03668 to 0.03869 | - | met |
| function_low_supply | -1 to 1 dB | - | - | -0.806 | - | met |
| quad_saturation_low_supply | >= 0 mV | - | - | 71.22 | - | met |
| device_saturation | >= 0 mV | 77.2 | 35.62 | 19.76 | - | met |
| device_saturation_low_supply | >= 0 mV | - | - | 19.4 | - | met |
| va_loop_saturation | >= 25 mV | 77.2 | 35.62 | 112.9 | - | met |
| thd_mismatch | <= -35 dBc | - | - | - | -75.56 to -57.96 | met |
| quad_saturation_mismatch | >= 0 mV | - | - | - | 23.11 to 49.03 | met |
| f3db_supply | -2.5 to 2.5 % | -0.5519 to -0.5105 | 1.321 to 1.378 | -2.198 to -2.107 | - | met |
| stopband | -3 to 3 dB | -0.6143 to 0.1986 | -0.2019 to 0.4428 | -1.001 to -0.03737 | - | met |
| quad_saturation_skew | >= 0 mV | - | 1.254 to 92.54 | - | - | met |
| device_saturation_skew | >= 0 mV | - | 24.28 to 46.13 | - | - | met |
| support_saturation | >= 0 mV | 94.84 | 77.39 | 92.68 | - | met |
| support_saturation_low_supply | >= 0 mV | - | - | 44.64 | - | met |

![LP response at typical, trimmed, lubiq_gm extracted](doc/response.png)

The
datasheet figures, their sources and trim states are in
[doc/datasheet.rst](doc/datasheet.rst).

## Running it

On a machine with the tools below, from a clone:

```
make response     # the filter's response at typical: prints the -3 dB frequency of each range, writes build/response.png
make check        # builds everything, runs signoff on every configuration in signoff/, then the project's tests
```

`.ci/run` installs the Python packages and any missing system packages, checks
that the tools are present, then runs `make check`. On a clean clone with an
empty HOME, the whole `.ci/run` took 25 minutes on 8 cores: 15.5 minutes for
the filter's rows, most of them in the 20 trimmed mismatch samples of the
quad_saturation_mismatch, thd_mismatch and cutoff rows, 8.5 minutes for its
planted faults, and about a minute for the build, the leaves' configurations
and the project's tests.

Longer runs are make targets outside CI, with their results recorded in
`doc/`:

| Target | What it does | Record |
|---|---|---|
| `make model-params` | the model bench at each corner and range; writes `rtl/model/lubiq_*.params` | `doc/model_sweep.rst` |
| `make model-sweep` | the model's cutoff at every code on both ranges at each corner, against the transistors | `doc/model_sweep.rst` |
| `make model-spectrum` | 10 ms spectra through the model: THD at 100 kHz and a two-tone test | `doc/model_spectrum.rst` |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at slow and fast | `doc/datasheet.rst` |
| `make -j 7 crossings` | each block's shortest bench at the crossings of supply, temperature and passives | `doc/crossings.rst` |
| `make layout` | draws lubiq_gm in Magic and extracts it | `doc/datasheet.rst` |
| `make sweeps` | THD against input level at typical, the cutoff at the trimmed code against supply at each corner, and the figure of merit | `doc/sweeps.rst` |
| `make caps` | net capacitances, couplings and pair balance of lubiq_gm from the netlist of the last `signoff run signoff/lubiq_gm.toml` | `doc/lubiq_gm_caps.rst` |
| `make plots` | the datasheet's plots from the last `make signoff` and `make model-sweep` | `doc/*.png` |

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off command: runs every bench at every corner and judges each row against `signoff/lubiq.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | all circuit simulation, with d_cosim for the sequencer |
| xschem | netlists of the leaf cells |
| Magic and KLayout | the transconductor's layout and its picture; signoff runs their DRC, Magic's extraction and netgen's LVS |
| Verilator (through `ngspice vlnggen`) | the sequencer inside transistor benches, and the model |
| Icarus Verilog | the sequencer's testbenches, the model's testbench and the reset test |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys and OpenROAD | the sequencer on sky130_fd_sc_hd |
| SKY130A PDK at `$PDK_ROOT` | device models and the standard cells' transistor netlists |
| Python 3 with NumPy, Matplotlib, pytest | measurements, plots and tests |

## Pins

| Pin | Dir | Function |
|---|---|---|
| `inp inn` | in | differential input from up to 1 kOhm a side, its common mode returned to `vcm` or held at `vcm` by the driving stage |
| `outp outn` | out | LP output, for a high-impedance load of up to 0.2 pF a side |
| `bpp bpn` | out | BP node, observation only |
| `vcm` | out | common-mode reference for the driving stage, 0 to 10 pF of load |
| `code[4:0]` | in | tuning code, 0 for the lowest cutoff |
| `range_1m` | in | 1 selects the 1 MHz range |
| `en rst_n clk` | in | wake request, reset (active low), 10 MHz clock |
| `ready` | out | filter settled |
| `vdd vss` | | 1.62 to 1.98 V |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `lubiq_gm` and `lubiq_bias` (hand-written), `lubiq_dac` (written by `gen_dac.py`), `lubiq_cap_bp` and `lubiq_cap_lp` (written by `gen_cap.py`); both generators share one schematic writer |
| `layout/` | the Magic script that draws `lubiq_gm` with the kit's device generators, and one that extracts each of its MIM sizes alone |
| `spice/` | hand-written levels above: `lubiq_core`, the IP top `lubiq`, and the sequencer's d_cosim drive |
| `rtl/` | the sequencer, its d_cosim wrapper, the model `lubiq_model.sv` with its parameter files in `rtl/model/`, and the testbenches in `rtl/tb/` |
| `model/` | scripts that run the model for the model bench, the code sweep and the long spectra |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and timing script |
| `benches/` | ngspice decks and the command benches of every row (`saturation.sp` is written by `gen_saturation.py`); `benches/blocks/` holds the cells' own design decks |
| `measure/` | cutoff, trim search, supply and stopband, THD, noise, settling, loop-gain, tone, cell-fit, flow-report, quad-margin, flavour-skew, DAC step, admittance, net-capacitance and sweep measurements, tested in `tests/` |
| `signoff/` | the configurations (`lubiq.toml` for the filter, one for each leaf: `lubiq_gm.toml` for the drawn transconductor, `lubiq_dac.toml`, `lubiq_bias.toml`, `lubiq_cap_bp.toml` and `lubiq_cap_lp.toml`), their locked limits and the pending list |
| `doc/` | datasheet, design review, design notes (with the crossings table) and the plots |
