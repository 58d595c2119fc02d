#!/usr/bin/env python3
"""Model bench: the model's parameters from block simulations at the corner, then the model against the trimmed transistors."""

import os
import sys

import numpy as np

import lubiq_bench
from measure import cell, ngspice, response, tones

sys.path.insert(0, str(lubiq_bench.ROOT / "model"))
import simulate  # noqa: E402

AC_HZ = 100e3
PORTS = {"out": ("vsop", "vson"), "pair1": ("vs1p", "vs1n"), "pair2": ("vs2p", "vs2n")}
# Output load of every testbench, lubiq_pins.inc
LOAD_F = 0.2e-12
MID_CODE = 16
LEVEL_PASSES = 3
LEVEL_TOLERANCE = 1e-3

# Ramps of blocks.inc, pair 1 then pair 2, and the step that samples them
RAMPS = ((10e-6, 90e-6), (110e-6, 190e-6))
RAMP_STOP = 200e-6
RAMP_STEP = 0.5e-6
# Largest disagreement allowed between the ramps' slope and the AC transconductance
RAMP_TOLERANCE = 0.01


def block_deck(corner, control):
    circuit = [f".param code={MID_CODE}", f'.include "{lubiq_bench.ROOT}/benches/model/blocks.inc"']
    return lubiq_bench.wrap(corner, "Lubiq model parameters: lubiq_gm with its bias and DAC, and the banks",
                            circuit, control)


def ac_lines(name):
    """The differential current into each port of the cell at AC_HZ."""
    # A second point a decade up, because "ac lin 2" writes one row and read_table takes one row as no data
    lines = [f"ac dec 1 {AC_HZ:g} {AC_HZ * 10:g}"]
    for port, (plus, minus) in PORTS.items():
        lines += [f"let {port}_re = real(i({plus}) - i({minus}))", f"let {port}_im = imag(i({plus}) - i({minus}))"]
    return lines + [f"wrdata {name} out_re out_im pair1_re pair1_im pair2_re pair2_im", "destroy all"]


def block_control(corner):
    control = []
    for code in lubiq_bench.CODES:
        control += lubiq_bench.alter_code(code, corner.vdd)
        for _ in range(LEVEL_PASSES):
            control += ["op", "let offset = v(tie) - v(vcm)", "alter vincm dc = $&offset", "destroy all"]
        for drive, name in (("vd1", "pair1"), ("vd2", "pair2"), ("vdo", "out")):
            control += [f"alter {drive} acmag=1", *ac_lines(f"ac_{name}_{code:02d}.txt"), f"alter {drive} acmag=0"]
        control += [f"tran {RAMP_STEP:g} {RAMP_STOP:g} 0 {RAMP_STEP:g}", "let out = i(vsop) - i(vson)",
                    "let level = v(vcm)", "let offset = v(tie) - v(in)",
                    f"wrdata ramp_{code:02d}.txt v(d1) v(d2) out level offset", "destroy all"]

    # Banks at the mid code, both ranges
    control += lubiq_bench.alter_code(MID_CODE, corner.vdd)
    control += ["alter vdb acmag=1"]
    for wide, name in ((corner.vdd, "500k"), (0, "1m")):
        control += [f"alter vwide dc={wide:g}", f"ac dec 1 {AC_HZ:g} {AC_HZ * 10:g}",
                    "let bp_re = real(i(vsbpp) - i(vsbpn))", "let bp_im = imag(i(vsbpp) - i(vsbpn))",
                    "let lp_re = real(i(vslpp) - i(vslpn))", "let lp_im = imag(i(vslpp) - i(vslpn))",
                    f"wrdata bank_{name}.txt bp_re bp_im lp_re lp_im", "destroy all"]
    return control


def admittances(folder, code):
    """The cell's differential admittance matrix at AC_HZ, rows and columns (out, pair 1, pair 2)."""
    matrix = np.zeros((3, 3), complex)
    for column, name in enumerate(PORTS):
        table = ngspice.read_table(folder / f"ac_{name}_{code:02d}.txt")
        if abs(table["frequency"][0] - AC_HZ) > 1e-6 * AC_HZ:
            raise ngspice.SimulationError(f"ac_{name}_{code:02d}.txt does not start at {AC_HZ:g} Hz")
        for row, port in enumerate(PORTS):
            matrix[row, column] = table[f"{port}_re"][0] + 1j * table[f"{port}_im"][0]
    return matrix


def ramp_terms(folder, code):
    """Transconductance and cubic term of each input pair from the quasi-static ramps."""
    table = ngspice.read_table(folder / f"ramp_{code:02d}.txt")
    time, out = table["time"], table["out"]
    first = (time >= RAMPS[0][0]) & (time <= RAMPS[0][1])
    second = (time >= RAMPS[1][0]) & (time <= RAMPS[1][1])
    # Currents are into the cell, so pair 1 (the noninverting input) gives a falling current
    pair1 = cell.transconductance(table["v(d1)"][first], -out[first])
    pair2 = cell.transconductance(table["v(d2)"][second], out[second])
    return pair1, pair2, float(np.median(table["level"])), abs(float(table["offset"][0]))


def characterise(corner):
    """Run the block deck and reduce it to the model's parameters."""
    ngspice.run(block_deck(corner, block_control(corner)), corner.folder, "blocks")
    folder = corner.folder
    codes, levels, offsets, disagreements, capacitances = [], [], [], [], []
    for code in lubiq_bench.CODES:
        matrix = admittances(folder, code)
        g_in = -matrix[cell.OUT, cell.PAIR1].real
        g_fb = matrix[cell.OUT, cell.PAIR2].real
        g_out = matrix[cell.OUT, cell.OUT].real
        (ramp_in, cubic_in), (ramp_fb, cubic_fb), level, offset = ramp_terms(folder, code)
        codes.append((g_in, g_fb, g_out, 0.5 * (cubic_in + cubic_fb)))
        levels.append(level)
        offsets.append(offset)
        disagreements.append(max(abs(ramp_in / g_in - 1), abs(ramp_fb / g_fb - 1)))
        capacitances.append([[cell.capacitance(AC_HZ, value) for value in row] for row in matrix])

    # The gates' capacitance moves a little with the code. The model takes the mean.
    mean_cell = np.mean(capacitances, axis=0)
    banks = {}
    for name in ("500k", "1m"):
        table = ngspice.read_table(folder / f"bank_{name}.txt")
        bp = cell.capacitance(AC_HZ, table["bp_re"][0] + 1j * table["bp_im"][0])
        lp = cell.capacitance(AC_HZ, table["lp_re"][0] + 1j * table["lp_im"][0])
        banks[f"c_bp_{name}"] = cell.bp_capacitance(mean_cell, bp)
        banks[f"c_lp_{name}"] = cell.lp_capacitance(mean_cell, lp, LOAD_F)
    spread = [abs(cell.bp_capacitance(c, 0) - cell.bp_capacitance(mean_cell, 0)) for c in capacitances]
    return {"codes": codes, "vcm": float(np.mean(levels)), **banks, "gate_spread_f": max(spread),
            "level_error": max(offsets), "ramp_disagreement": max(disagreements)}


def extracted(corner):
    """Whether the netlist that signoff hands over carries lubiq_gm as extracted by Magic."""
    text = open(corner.netlist).read()
    start = text.find(".subckt lubiq_gm ")
    return start > 0 and "extracted by Magic" in text[max(0, start - 200):start]


def write_params(path, corner, params):
    name = os.environ.get("SIGNOFF_CORNER", "unknown")
    where = (f"{os.environ.get('SIGNOFF_PROCESS', '?')}, {corner.vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
    lines = [
        f"# Generated by benches/model.py (make model-params) from block simulations at the {name} corner "
        f"({where}), lubiq_gm {'extracted' if extracted(corner) else 'schematic'}. Do not edit.",
        f"corner {name}",
        f"vcm {params['vcm']:.6e}",
        *(f"{key} {params[key]:.6e}" for key in ("c_bp_500k", "c_bp_1m", "c_lp_500k", "c_lp_1m")),
        "# code g_in g_fb g_out cubic",
        *(f"code {code} {g_in:.6e} {g_fb:.6e} {g_out:.6e} {cubic:.6e}"
          for code, (g_in, g_fb, g_out, cubic) in enumerate(params["codes"])),
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = lubiq_bench.corner()
    name = os.environ.get("SIGNOFF_CORNER", "unknown")

    params = characterise(corner)
    if params["level_error"] > LEVEL_TOLERANCE:
        raise SystemExit(f"the input pairs sit {params['level_error'] * 1e3:.3g} mV off the cell's output level")
    if params["ramp_disagreement"] > RAMP_TOLERANCE:
        raise SystemExit(f"the ramps' slope and the AC transconductance differ by {params['ramp_disagreement']:.2%}")
    params_path = corner.folder / f"lubiq_{name}.params"
    write_params(params_path, corner, params)

    # make model-params asks for every code, which make model-sweep compares the model with; the sign-off's
    # row needs only the trimmed one
    every_code = os.environ.get("LUBIQ_MODEL_EVERY_CODE") == "1"
    code, cutoffs, _ = lubiq_bench.trim(corner, every_code=every_code)
    reference = ngspice.read_table(corner.folder / f"trim_{code:02d}.txt")
    transistors_hz = cutoffs[code]

    plan = simulate.tone_plan(transistors_hz)
    record = simulate.run(corner.folder, params_path, plan, code, range_1m=corner.nominal_hz > 750e3)
    gains = tones.gains_db(record["time"], record["vin"], record["vout"], plan.frequencies, plan.window)
    model_hz = tones.cutoff(plan.frequencies, gains)

    g_in, g_fb, g_out, _ = params["codes"][code]
    suffix = "1m" if corner.nominal_hz > 750e3 else "500k"
    lubiq_bench.say("code", code)
    lubiq_bench.say("f3db_khz", transistors_hz / 1e3)
    lubiq_bench.say("model_f3db_khz", model_hz / 1e3)
    lubiq_bench.say("f3db_err_pct", response.error_pct(model_hz, transistors_hz))
    lubiq_bench.say("gain_db", reference["gain"][0])
    lubiq_bench.say("model_gain_db", gains[0])
    lubiq_bench.say("g_us", 0.5 * (g_in + g_fb) * 1e6)
    lubiq_bench.say("g_out_us", g_out * 1e6)
    lubiq_bench.say("c_bp_pf", params[f"c_bp_{suffix}"] * 1e12)
    lubiq_bench.say("c_lp_pf", params[f"c_lp_{suffix}"] * 1e12)
    lubiq_bench.say("gate_spread_ff", params["gate_spread_f"] * 1e15)
    lubiq_bench.say("level_error_mv", params["level_error"] * 1e3)
    lubiq_bench.say("ramp_disagreement_pct", params["ramp_disagreement"] * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
