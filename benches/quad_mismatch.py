#!/usr/bin/env python3
"""Quad headroom on the filter's own devices: after the trim search, operating points at the trimmed code and at the
top code, each at zero input and at both input peaks, read from every quad finger of the extracted cells in place."""

import sys

import lubiq_bench
from measure import ngspice, quad, response

CORE = lubiq_bench.ROOT / "spice" / "lubiq_core.spice"
PEAK = 0.05
MARKER = "quad_op"
# The operating-point deck must simulate the same mismatch sample as the trim search; the cutoff at the trimmed code is
# compared between the two runs to this relative tolerance.
SAME_SAMPLE = 1e-4


def label(code, vin):
    return f"code{code}_vin{vin * 1e3:+.0f}mV"


def operating_points(corner, code, cells):
    """One deck: an AC run at the trimmed code, then an operating point at each code and input, each printing vgs, vds,
    vth and vdsat of every quad finger."""
    points = [(each, vin) for each in sorted({code, response.TOP_CODE}) for vin in (0.0, PEAK, -PEAK)]
    control = [lubiq_bench.AC_SWEEP, "let gain = db(v(outp) - v(outn))", "wrdata quad_ref.txt gain", "destroy all"]
    for each, vin in points:
        control += [f"alterparam code = {each}", f"alterparam vin_dc = {vin:g}", "reset", "op", f"echo {MARKER} {label(each, vin)}"]
        for instance, fingers in cells.items():
            for finger in fingers:
                control.append("print " + " ".join(quad.probe(f"xcore.{instance}", finger, name) for name in quad.QUANTITIES))
        control.append("destroy all")
    inputs = ["vinp inp_s vcm dc {vin_dc} ac 0.5", "vinn inn_s vcm dc {-vin_dc} ac 0.5 180"]
    text = lubiq_bench.deck(corner, f"Lubiq quad operating points at codes {code} and {response.TOP_CODE}", control,
                            code=code, inputs=inputs, body=[".param vin_dc=0"])
    log = ngspice.run(text, corner.folder, "quad_op")
    return points, log


def main():
    corner = lubiq_bench.corner(default_khz=500)
    netlist = quad.read_netlist(corner.netlist)
    instances = quad.cell_instances(CORE.read_text(), netlist)
    cells = quad.cells_fingers(netlist, instances)
    print(f"# quad fingers: {', '.join(f'{instance} {len(fingers)}' for instance, fingers in cells.items())}")

    code, cutoffs, _ = lubiq_bench.trim(corner)
    points, log = operating_points(corner, code, cells)

    reference = ngspice.read_table(corner.folder / "quad_ref.txt")
    same = response.f3db(reference["frequency"], reference["gain"])
    if abs(same - cutoffs[code]) > SAME_SAMPLE * cutoffs[code]:
        raise SystemExit(f"the operating-point deck's cutoff at code {code}, {same:.6g} Hz, is not the trim's "
                         f"{cutoffs[code]:.6g} Hz")

    blocks = quad.read_prints(log, MARKER)
    overdrives, drains, spread = [], [], {}
    for each, vin in points:
        block = blocks.get(label(each, vin))
        if block is None:
            raise SystemExit(f"operating point {label(each, vin)} is missing from {corner.folder / 'quad_op.log'}")
        for instance, fingers in cells.items():
            for finger in fingers:
                path = f"xcore.{instance}"
                values = {}
                for name in quad.QUANTITIES:
                    key = quad.probe(path, finger, name).lower()
                    if key not in block:
                        raise SystemExit(f"{key} was not read at {label(each, vin)} (see {corner.folder / 'quad_op.log'})")
                    values[name] = block[key]
                overdrive, drain = quad.finger_margins(values, finger.reversed)
                where = f"{path}.{finger.name} ({finger.model}, gate {finger.gate}, code {each}, vin_dc {vin:+g} V)"
                overdrives.append((overdrive, where))
                drains.append((drain, where))
                if each == code and vin == 0:
                    side = finger.drain if finger.reversed else finger.source
                    spread.setdefault(side, []).append(values["vth"])

    overdrive, drain = quad.least(overdrives), quad.least(drains)
    margin = quad.least([(overdrive.value, overdrive.where), (drain.value, drain.where)])
    lubiq_bench.say("code", code)
    lubiq_bench.say("overdrive_mv", overdrive.value * 1e3)
    lubiq_bench.say("drain_margin_mv", drain.value * 1e3)
    lubiq_bench.say("margin_mv", margin.value * 1e3)
    print(f"# least overdrive at {overdrive.where}")
    print(f"# least drain margin at {drain.where}")
    for side, values in sorted(spread.items()):
        print(f"# vth spread of the fingers on {side} at code {code}, zero input: {(max(values) - min(values)) * 1e6:.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
