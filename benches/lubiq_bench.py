"""Pieces shared by the Lubiq command benches: the corner, the testbench around lubiq_core, and the trim search."""

import dataclasses
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ngspice, response  # noqa: E402

CODES = range(response.TOP_CODE + 1)
AC_SWEEP = "ac dec 40 10k 20meg"
# The static testbench drives wide high below 750 kHz, on the 500 kHz range.
WIDE_BELOW_HZ = 750e3


@dataclasses.dataclass
class Corner:
    folder: pathlib.Path
    header: str
    netlist: str
    vdd: float
    nominal_hz: float


def corner(default_khz=None):
    """The corner that signoff hands to a command bench, from its environment."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        khz = float(os.environ.get("SIGNOFF_BW_KHZ") or default_khz)
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"the bench needs the SIGNOFF_ corner variables: {error}")
    return Corner(folder, header, netlist, vdd, khz * 1e3)


def bits(code):
    if code not in CODES:
        raise ValueError(f"code {code} is outside the DAC")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def alter_code(code, vdd):
    return [f"alter vcode{4 - index} dc={vdd * bit}" for index, bit in enumerate(bits(code))]


STATIC = ROOT / "benches" / "lubiq_static.inc"


def static_sources(path=STATIC):
    """The independent voltage sources of the static testbench and the files it includes, as {name: value text}."""
    found = {}
    for line in path.read_text().splitlines():
        included = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)", line)
        if included:
            found.update(static_sources(path.parent / included[1]))
        elif re.match(r"(?i)^v\S*\s", line):
            name, _plus, _minus, *value = line.split()
            found[name.lower()] = " ".join(value)
    return found


def alter_supply(vdd, code, wide, enable=1, hold_level=0, testbench=STATIC):
    """Alter lines that move the supply and every logic-level source of the static testbench to vdd, as the deck's
    params would set them at that supply. Every source whose value names the param vdd must be among them."""
    lines = {"vdd": f"alter vdd dc={vdd:g}", "ven": f"alter ven dc={enable * vdd:g}",
             "vwide": f"alter vwide dc={vdd if wide else 0:g}", "vhold": f"alter vhold dc={hold_level * vdd:g}"}
    lines.update({line.split()[1]: line for line in alter_code(code, vdd)})
    carrying = {name for name, value in static_sources(testbench).items() if re.search(r"\bvdd\b", value, re.I)}
    if carrying != set(lines):
        raise SystemExit(f"the static testbench's sources on vdd, {sorted(carrying)}, are not the ones altered, "
                         f"{sorted(lines)}")
    return [lines[name] for name in sorted(lines)]


def wrap(corner, title, circuit, control):
    """A deck at the corner: the corner's models and cells, the circuit lines, and a control block that quits."""
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *circuit,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(corner, title, control, code=16, inputs=None, body=()):
    """A deck of the static testbench at the corner, with AC inputs unless others are given."""
    bits(code)
    inputs = inputs or ["vinp inp_s vcm dc 0 ac 0.5", "vinn inn_s vcm dc 0 ac 0.5 180"]
    circuit = [
        f'.include "{ROOT}/spice/lubiq_core.spice"',
        f'.include "{ROOT}/benches/lubiq_static.inc"',
        f".param code={code} bw_khz={corner.nominal_hz / 1e3:g} enable=1 hold_level=0",
        *inputs,
        *body,
    ]
    return wrap(corner, title, circuit, control)


def sequenced_deck(corner, title, control, code, inputs, en_at, stop):
    """A deck of the IP top with its sequencer through d_cosim, the clock and pins driven as in the function bench."""
    bits(code)
    # ngspice does not expand $ROOT, which signoff does for its own decks only.
    drive = (ROOT / "spice" / "lubiq_seq_drive.spice").read_text().replace("$ROOT", str(ROOT))
    (corner.folder / "lubiq_seq_drive.spice").write_text(drive)
    circuit = [
        f'.include "{ROOT}/spice/lubiq_core.spice"',
        f'.include "{corner.folder}/lubiq_seq_drive.spice"',
        f'.include "{ROOT}/spice/lubiq.spice"',
        f'.include "{ROOT}/benches/lubiq_drive.inc"',
        f".param code={code} range_1m={int(corner.nominal_hz > 750e3)} en_at={en_at:g} range_at=1",
        "vdd vdd 0 dc {vdd}",
        *inputs,
        "xip inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] range_1m en rst_n clk ready vdd 0 lubiq",
    ]
    return wrap(corner, title, circuit, [f"tran 5n {stop:g} 0 10n", *control])


def trim(corner, name="trim", every_code=False):
    """Search the codes by AC for the one nearest the nominal cutoff, or run every code. Returns it with
    {code: cutoff} and {code: peaking} of every code that was run; the response of each is in NAME_CODE.txt."""
    peakings = {}
    passes = []

    def evaluate(codes):
        control = []
        for code in codes:
            control += alter_code(code, corner.vdd)
            control += [AC_SWEEP, "let gain = db(v(outp) - v(outn))", f"wrdata {name}_{code:02d}.txt gain", "destroy all"]
        passes.append(codes)
        title = f"Lubiq trim search at {corner.nominal_hz / 1e3:g} kHz, codes {', '.join(map(str, codes))}"
        ngspice.run(deck(corner, title, control), corner.folder, f"{name}_pass{len(passes)}")
        cutoffs = {}
        for code in codes:
            table = ngspice.read_table(corner.folder / f"{name}_{code:02d}.txt")
            cutoffs[code] = response.f3db(table["frequency"], table["gain"])
            peakings[code] = response.peaking_db(table["frequency"], table["gain"])
        return cutoffs

    if every_code:
        cutoffs = evaluate(list(CODES))
        return response.nearest_code(cutoffs, corner.nominal_hz), cutoffs, peakings
    best, cutoffs = response.search_code(evaluate, corner.nominal_hz)
    return best, cutoffs, peakings


def mismatch_sample(corner):
    """Whether the run is a mismatch sample, from the switch that signoff sets in the header."""
    text = pathlib.Path(corner.header).read_text()
    found = re.findall(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise SystemExit(f"{corner.header} does not set MC_MM_SWITCH to 0 or 1 exactly once")
    return found[0] == "1"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)
