"""Net capacitances of an extracted cell: the total on each net, the coupling between two nets,
and the balance of a differential pair.

Reads the flat netlist that `signoff extract` writes (build/extracted/CELL.spice): one
subcircuit whose devices are X lines and whose wiring is two-terminal C lines. Run as

    python3 -m measure.wirecap build/extracted/lubiq_gm.spice --pair v1p:v1n --couple v1p:v2n

Any line that is neither a comment, a device, a capacitor nor the subcircuit's own lines
fails the read, as do a file with no capacitor or no closed subcircuit.

Magic counts the fringe between a MIM's top plate and its own bottom plate as wiring. A lone
MIM of the same size, extracted the same way (--plate), gives that part, which a pair can then
be compared without. With --rst and the signoff run's report.json the tables are written as
reStructuredText for the datasheet (make caps).
"""

import argparse
import json
import re
import shlex
import sys
from dataclasses import dataclass, field

# SPICE scale suffixes, longest first so that "meg" wins over "m"
_SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit letters, and the unit letters left."""
    match = _NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    amount, suffix = float(match.group(1)), match.group(2)
    for name, scale in _SCALE:
        if suffix.startswith(name):
            suffix = suffix[len(name):]
            amount *= scale
            break
    return amount, suffix


def value(text):
    """A capacitance: 1.5f, 2e-15, 3pF."""
    farads, unit = spice_number(text)
    if unit not in ("", "f"):
        raise NetlistError(f"{text!r} is not a capacitance")
    return farads


@dataclass
class Device:
    name: str
    model: str
    nets: list
    parameters: dict

    @property
    def mim(self):
        return "cap_mim" in self.model.lower()

    def size(self):
        """Model, w and l of a MIM, which identify its plate capacitance."""
        for key in ("w", "l"):
            if key not in self.parameters:
                raise NetlistError(f"MIM {self.name} has no {key}")
        width, length = (round(spice_number(self.parameters[key])[0], 6) for key in ("w", "l"))
        return self.model.lower(), width, length


@dataclass
class Wiring:
    """The capacitors of one cell, keyed by their unordered pair of nets, in farads."""
    cell: str
    ports: list
    nets: set = field(default_factory=set)
    pairs: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def _known(self, net):
        if net not in self.nets:
            raise NetlistError(f"net {net!r} is not in cell {self.cell}")

    def total(self, net):
        """All capacitance with one plate on net; a capacitor with both plates on it counts nothing."""
        self._known(net)
        return sum(c for (a, b), c in self.pairs.items() if net in (a, b) and a != b)

    def coupling(self, first, second):
        """Capacitance between two different nets."""
        self._known(first)
        self._known(second)
        if first == second:
            raise NetlistError(f"a coupling needs two different nets, not {first} twice")
        return self.pairs.get(tuple(sorted((first, second))), 0.0)

    def mismatch(self, first, second):
        """Signed difference of the totals of two nets, in % of their mean."""
        a, b = self.total(first), self.total(second)
        if a + b <= 0:
            raise NetlistError(f"{first} and {second} carry no capacitance")
        return 100.0 * (a - b) / ((a + b) / 2.0)

    def wiring(self):
        """All capacitance in the cell."""
        return sum(self.pairs.values())

    def mims(self, net):
        """The MIMs whose top plate is on net."""
        self._known(net)
        return [device for device in self.devices if device.mim and device.nets[0] == net]

    def less_plates(self, net, plates):
        """The total of net without the plate capacitance of the MIMs on it; plates maps a MIM size to farads."""
        own = 0.0
        for device in self.mims(net):
            if device.size() not in plates:
                raise NetlistError(f"no plate is given for MIM {device.name} ({' '.join(map(str, device.size()))})")
            own += plates[device.size()]
        return self.total(net) - own

    def mismatch_less_plates(self, first, second, plates):
        a, b = self.less_plates(first, plates), self.less_plates(second, plates)
        if a + b <= 0:
            raise NetlistError(f"{first} and {second} carry no capacitance besides their MIMs")
        return 100.0 * (a - b) / ((a + b) / 2.0)


def _lines(text):
    """Logical lines with their first line number, continuations joined."""
    logical = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        # ngspice reads a $ after a space as the start of a comment
        stripped = re.split(r"\s\$", stripped, maxsplit=1)[0].rstrip()
        if stripped.startswith("+"):
            if not logical or logical[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            logical[-1][1] += " " + stripped[1:]
        else:
            logical.append([number, stripped])
    return logical


def parse(text):
    """The wiring of the one subcircuit in an extracted netlist."""
    wiring = None
    closed = False
    for number, line in _lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if closed:
            raise NetlistError(f"line {number}: text after the subcircuit's end")
        if head == ".subckt":
            if wiring is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            if len(words) < 2:
                raise NetlistError(f"line {number}: a subcircuit with no name")
            wiring = Wiring(words[1], words[2:], set(words[2:]))
            continue
        if wiring is None:
            raise NetlistError(f"line {number}: {words[0]!r} before the subcircuit")
        if head == ".ends":
            closed = True
        elif head[0] == "x":
            # Nets, then the model, then parameters as key=value
            names = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    parameters[key.lower()] = text
            if len(names) < 2:
                raise NetlistError(f"line {number}: a device with no nets")
            wiring.devices.append(Device(words[0], names[-1], names[:-1], parameters))
            wiring.nets.update(names[:-1])
        elif head[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line[:60]!r}")
            farads = value(words[3])
            if not farads >= 0:
                raise NetlistError(f"line {number}: a negative capacitance")
            key = tuple(sorted(words[1:3]))
            wiring.nets.update(key)
            wiring.pairs[key] = wiring.pairs.get(key, 0.0) + farads
        else:
            raise NetlistError(f"line {number}: not a device, capacitor or subcircuit line: {line[:60]!r}")
    if wiring is None:
        raise NetlistError("no subcircuit")
    if not closed:
        raise NetlistError(f"subcircuit {wiring.cell} has no .ends")
    if not wiring.pairs:
        raise NetlistError(f"subcircuit {wiring.cell} has no capacitor")
    return wiring


def read(path):
    with open(path) as file:
        return parse(file.read())


def read_plate(path):
    """The size of the one MIM in a lone extracted MIM, and the capacitance on its top plate."""
    lone = read(path)
    if len(lone.devices) != 1 or not lone.devices[0].mim:
        raise NetlistError(f"{path} must hold one MIM and nothing else")
    device = lone.devices[0]
    return device.size(), lone.total(device.nets[0])


def plates_of(wiring, paths):
    """{MIM size: farads} from lone MIM netlists, each of a size that the cell uses."""
    plates = {}
    used = {device.size() for device in wiring.devices if device.mim}
    for path in paths:
        size, farads = read_plate(path)
        if size in plates:
            raise NetlistError(f"{path} repeats the plate of {' '.join(map(str, size))}")
        if size not in used:
            raise NetlistError(f"{path} is a plate of {' '.join(map(str, size))}, which cell {wiring.cell} has no MIM of")
        plates[size] = farads
    return plates


def read_run(path):
    """Name, verdict and layout hashes of the signoff run whose report.json is at path."""
    try:
        with open(path) as file:
            run = json.load(file)
        name, verdict, inputs = run["name"], run["verdict"], run["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path} is not a signoff report: {error}") from None
    if not (isinstance(name, str) and isinstance(verdict, str) and isinstance(inputs, dict)):
        raise NetlistError(f"{path} lacks the run's name, verdict or inputs")
    layouts = {source: digest for source, digest in inputs.items() if source.endswith(".gds")}
    if not layouts:
        raise NetlistError(f"{path} names no layout among the run's inputs")
    return name, verdict, layouts


def _pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"{text!r} is not two nets as A:B")
    return tuple(nets)


def _has_mims(wiring, *nets):
    return any(wiring.mims(net) for net in nets)


def report(wiring, pairs=(), couples=(), plates=None):
    """The report's lines, capacitances in fF."""
    lines = [f"cell {wiring.cell}: {len(wiring.nets)} nets, wiring {wiring.wiring() * 1e15:.2f} fF in all"]
    for net in sorted(wiring.nets):
        lines.append(f"total {net} {wiring.total(net) * 1e15:.2f} fF")
    for first, second in couples:
        lines.append(f"coupling {first} {second} {wiring.coupling(first, second) * 1e15:.3f} fF")
    for first, second in pairs:
        lines.append(f"pair {first} {second} {wiring.total(first) * 1e15:.2f} {wiring.total(second) * 1e15:.2f} fF"
                     f" mismatch {wiring.mismatch(first, second):+.2f} %")
        if plates is not None and _has_mims(wiring, first, second):
            lines.append(f"pair {first} {second} less MIM plates {wiring.less_plates(first, plates) * 1e15:.2f}"
                         f" {wiring.less_plates(second, plates) * 1e15:.2f} fF"
                         f" mismatch {wiring.mismatch_less_plates(first, second, plates):+.2f} %")
    return lines


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _femto(farads):
    return f"{farads * 1e15:.2f}"


def rst(wiring, netlist, run, command, tool, pairs=(), couples=(), plates=None, plate_paths=()):
    """The datasheet's tables of one extracted cell, with the command and the signoff run they came from."""
    name, verdict, layouts = run
    hashes = ", ".join(f"``{path}`` sha256 {digest[:12]}" for path, digest in sorted(layouts.items()))
    run_line = f"``{command}``, which runs ``{tool}``" if command != tool else f"``{tool}``"
    text = (f".. Written by {command} from {netlist}, which signoff run {name} wrote with verdict {verdict};"
            " generated, not edited by hand.\n\n"
            f":Run: {run_line}\n"
            f":Source: ``{netlist}`` from signoff run {name}, verdict {verdict}, on {hashes}\n"
            f":Wiring: {_femto(wiring.wiring())} fF in all over {len(wiring.nets)} nets\n")
    if plates:
        for (model, width, length), farads in sorted(plates.items()):
            text += f":MIM plate: {_femto(farads)} fF for each {width:g} x {length:g} um {model}\n"
        text += f":Plates from: {', '.join(f'``{path}``' for path in plate_paths)}\n"

    header = ["Pair", "First (fF)", "Second (fF)", "Mismatch (%)"]
    rows = []
    for first, second in pairs:
        rows.append([f"{first} / {second}", _femto(wiring.total(first)), _femto(wiring.total(second)),
                     f"{wiring.mismatch(first, second):+.2f}"])
    with_plates = [(first, second) for first, second in pairs if plates is not None and _has_mims(wiring, first, second)]
    if with_plates:
        header += ["Less MIM plates (fF)", "Mismatch less plates (%)"]
        for row, (first, second) in zip(rows, pairs):
            if (first, second) in with_plates:
                row += [f"{_femto(wiring.less_plates(first, plates))} / {_femto(wiring.less_plates(second, plates))}",
                        f"{wiring.mismatch_less_plates(first, second, plates):+.2f}"]
            else:
                row += ["", ""]
    if rows:
        text += "\n" + list_table(f"Pairs of {wiring.cell}, extracted wiring capacitance", header, rows)
    if couples:
        rows = [[f"{first} / {second}", f"{wiring.coupling(first, second) * 1e15:.3f}"] for first, second in couples]
        text += "\n" + list_table(f"Couplings of {wiring.cell}", ["Nets", "Coupling (fF)"], rows)
    rows = [[net, _femto(wiring.total(net))] for net in sorted(wiring.nets)]
    text += "\n" + list_table(f"Net totals of {wiring.cell}", ["Net", "Total (fF)"], rows)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--pair", type=_pair, action="append", default=[],
                        help="A:B, a differential pair whose totals are compared")
    parser.add_argument("--couple", type=_pair, action="append", default=[],
                        help="A:B, two nets whose coupling is printed")
    parser.add_argument("--plate", action="append", default=[],
                        help="a lone MIM extracted as the cell was, whose top-plate capacitance a pair is compared without")
    parser.add_argument("--rst", help="write the tables here as reStructuredText instead of printing the report")
    parser.add_argument("--report", help="report.json of the signoff run that wrote the netlist, needed with --rst")
    parser.add_argument("--command", help="the command named in the table's first line (default: this one)")
    args = parser.parse_args(argv)
    if args.rst and not args.report:
        parser.error("--rst needs --report, the signoff run that the table comes from")
    try:
        wiring = read(args.netlist)
        plates = plates_of(wiring, args.plate) if args.plate else None
        if args.rst:
            tool = shlex.join(["python3", "-m", "measure.wirecap", *argv])
            text = rst(wiring, args.netlist, read_run(args.report), args.command or tool, tool,
                       args.pair, args.couple, plates, args.plate)
        else:
            lines = report(wiring, args.pair, args.couple, plates)
    except (OSError, NetlistError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    if args.rst:
        with open(args.rst, "w") as file:
            file.write(text)
    else:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
