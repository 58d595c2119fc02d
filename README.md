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
Trimmed rows use the code that each bench finds at its own corner (500 kHz
range: 16, 21, 9 at typical, slow, fast; 1 MHz range: 16, 20, 10);
function, power and range_change run at code 16, untrimmed. Corners: typical
(tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast (ff, 1.98 V,
85 C, low R and C); the rows named low_supply run at ff, 85 C, 1.62 V. A dash
is a corner where the row does not run. The own rows cm_loop_polarity,
stability_vcm, range_change, wake_release, thd_mismatch, the saturation
and low-supply rows, quad_saturation_mismatch, f3db_supply and stopband come
from the design review. model_f3db compares the
model with the transistors at the trimmed code; the logic and flow rows run
once, on the sequencer's RTL and its routed block. The drawn cell has its own
configuration, `signoff/lubiq_gm.toml`, with one row on the cell alone (see
the datasheet). Only `SIGNOFF PASS`, the last line of a run, is signed off.
On this revision both configurations end in `SIGNOFF PASS`, and
`signoff/pending` holds no open item. The project's own design targets are
met as well: THD of -60 dBc or better at every corner and -50 dBc over the
mismatch samples, noise of 160 uV or less at fast, and 25 mV of quad headroom
at slow, nominal and over the mismatch samples.

| Row | Limit | Typical | Slow | Fast | Mismatch (20) | Status |
|---|---|---|---|---|---|---|
| f3db_500k | -5 to 5 % | 0.1755 | 1.05 | 0.1891 | - | met |
| f3db_1m | -5 to 5 % | 0.1533 | -0.5275 | 1.081 | - | met |
| f3db_500k_mismatch | -5 to 5 % | - | - | - | -1.362 to 1.322 | met |
| f3db_1m_mismatch | -5 to 5 % | - | - | - | -1.255 to 1.378 | met |
| trim_span_500k | >= 2 codes | 15 | 10 | 9 | - | met |
| trim_span_1m | >= 2 codes | 15 | 11 | 10 | - | met |
| peaking_500k | <= 1.0 dB | 0 | 0 | 1.15e-06 | - | met |
| peaking_1m | <= 1.0 dB | 0.004094 | 0 | 0.03089 | - | met |
| thd | <= -35 dBc | -65.86 | -68.82 | -63.38 | - | met |
| thd_stretch (stretch) | <= -45 dBc | -65.86 | - | - | - | stretch, met |
| noise | <= 200 uV | 124.7 | 103.2 | 145.2 | - | met |
| power | <= 1000 uW | 775.8 | - | - | - | met |
| powerdown | <= 2 uA | - | - | 0.1743 | - | met |
| wake_500k | <= 10 us | 4.704 | 4.637 | 4.736 | - | met |
| wake_1m | <= 10 us | 3.506 | 3.481 | 3.518 | - | met |
| wake_500k_stretch (stretch) | <= 5 us | 4.704 | 4.637 | 4.736 | - | stretch, met |
| wake_1m_stretch (stretch) | <= 5 us | 3.506 | 3.481 | 3.518 | - | stretch, met |
| function_typical | -1 to 1 dB | -0.4689 | - | - | - | met |
| function | -1 to 1 dB | -0.4689 | -0.558 | -0.3404 | - | met |
| quad_saturation | >= 0 mV | 67.23 | 51.32 | 70.41 | - | met |
| stability_cmfb | >= 45 deg | 69.69 to 85.6 | 89.25 to 92.73 | 53.5 to 78.52 | - | met |
| stability_fvf | >= 45 deg | 54.7 to 61.32 | 66.53 to 68.44 | 53.67 to 60.4 | - | met |
| startup | <= 3 us | 1.666 | 2.252 | 1.8 | - | met |
| model_f3db | -3 to 3 % | -0.4659 to -0.143 | -0.1458 to 0.123 | -0.6415 to -0.3077 | - | met |
| logic_bench | <= 0 failures | 0 | - | - | - | met |
| logic_reset | <= 0 outputs | 0 | - | - | - | met |
| flow_violations | <= 0 violations | 0 | - | - | - | met |
| flow_setup_slow | >= 0 ns | 3.855 | - | - | - | met |
| flow_setup_fast | >= 0 ns | 4.605 | - | - | - | met |
| flow_hold_slow | >= 0 ns | 0.3765 | - | - | - | met |
| flow_hold_fast | >= 0 ns | 0.1031 | - | - | - | met |
| cm_loop_polarity | >= 1 V/V | 10.59 to 10.59 | 4.362 to 4.362 | 17.94 to 17.95 | - | met |
| stability_vcm | >= 45 deg | 76.67 to 77.08 | 77.81 to 78.18 | 74.82 to 75.34 | - | met |
| range_change | -1 to 1 dB | -0.4495 | - | - | - | met |
| wake_release | <= 5 mV | 0.1037 to 0.104 | 0.8618 to 0.9308 | 0.0374 to 0.03927 | - | met |
| function_low_supply | -1 to 1 dB | - | - | -0.7963 | - | met |
| quad_saturation_low_supply | >= 0 mV | - | - | 68.32 | - | met |
| device_saturation | >= 0 mV | 42.85 | 9.434 | 11.74 | - | met |
| device_saturation_low_supply | >= 0 mV | - | - | 18.31 | - | met |
| thd_mismatch | <= -35 dBc | - | - | - | -66.09 to -60.22 | met |
| quad_saturation_mismatch | >= 0 mV | - | - | - | 33.57 to 71.22 | met |
| f3db_supply | -2.5 to 2.5 % | -0.6272 to -0.5896 | 1.587 to 1.606 | -2.39 to -2.188 | - | met |
| stopband | -3 to 3 dB | -0.5575 to 0.2251 | -0.1143 to 0.4982 | -0.961 to -0.04961 | - | met |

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
empty HOME, the whole `.ci/run` took 51 minutes on 8 cores: 36 minutes for the
filter's rows, most of them in the 20 trimmed mismatch samples of the
quad_saturation_mismatch, thd_mismatch and cutoff rows, and 14 minutes for its
planted faults.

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
| `xschem/` | leaf cells: `lubiq_gm` and `lubiq_bias` (hand-written), `lubiq_dac` (written by `gen_dac.py`), `lubiq_cap_bp` and `lubiq_cap_lp` (written by `gen_cap.py`); both generators share one schematic writer |
| `layout/` | the Magic script that draws `lubiq_gm` with the kit's device generators, and one that extracts each of its MIM sizes alone |
| `spice/` | hand-written levels above: `lubiq_core`, the IP top `lubiq`, and the sequencer's d_cosim drive |
| `rtl/` | the sequencer, its d_cosim wrapper, the model `lubiq_model.sv` with its parameter files in `rtl/model/`, and the testbenches in `rtl/tb/` |
| `model/` | scripts that run the model for the model bench, the code sweep and the long spectra |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and timing script |
| `benches/` | ngspice decks and the command benches of every row (`saturation.sp` is written by `gen_saturation.py`); `benches/blocks/` holds the cells' own design decks |
| `measure/` | cutoff, trim, supply and stopband, THD, noise, settling, loop-gain, tone, cell-fit, flow-report, quad-margin, net-capacitance and sweep measurements, tested in `tests/` |
| `signoff/` | the configurations (`lubiq.toml` for the filter, `lubiq_gm.toml` for the drawn transconductor), their locked limits and the pending list |
| `doc/` | datasheet, design review, design notes (with the crossings table) and the plots |
