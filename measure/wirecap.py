"""Net capacitances of an extracted cell: the total on each net, the coupling between two nets,
and the balance of a differential pair.

Reads the flat netlist that `signoff extract` writes (build/extracted/CELL.spice): one
subcircuit whose devices are X lines and whose wiring is two-terminal C lines. Run as

    python3 -m measure.wirecap build/extracted/lubiq_gm.spice --pair v1p:v1n --couple v1p:v2n

Any line that is neither a comment, a device, a capacitor nor the subcircuit's own lines
fails the read, as do a file with no capacitor or no closed subcircuit.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field

# SPICE scale suffixes, longest first so that "meg" wins over "m"
_SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix and unit letters: 1.5f, 2e-15, 3pF."""
    match = _NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in _SCALE:
        if suffix.startswith(name):
            suffix = suffix[len(name):]
            number *= scale
            break
    if suffix not in ("", "f"):
        raise NetlistError(f"{text!r} is not a capacitance")
    return number


@dataclass
class Wiring:
    """The capacitors of one cell, keyed by their unordered pair of nets, in farads."""
    cell: str
    ports: list
    nets: set = field(default_factory=set)
    pairs: dict = field(default_factory=dict)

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


def _lines(text):
    """Logical lines with their first line number, continuations joined."""
    logical = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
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
            if len(words) < 3:
                raise NetlistError(f"line {number}: a device with no nets")
            # Nets are the words up to the model, the first after them with no '='
            nets = [word for word in words[1:] if "=" not in word][:-1]
            wiring.nets.update(nets)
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


def _pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"{text!r} is not two nets as A:B")
    return tuple(nets)


def report(wiring, pairs=(), couples=()):
    """The report's lines, capacitances in fF."""
    lines = [f"cell {wiring.cell}: {len(wiring.nets)} nets, wiring {wiring.wiring() * 1e15:.2f} fF in all"]
    for net in sorted(wiring.nets):
        lines.append(f"total {net} {wiring.total(net) * 1e15:.2f} fF")
    for first, second in couples:
        lines.append(f"coupling {first} {second} {wiring.coupling(first, second) * 1e15:.3f} fF")
    for first, second in pairs:
        lines.append(f"pair {first} {second} {wiring.total(first) * 1e15:.2f} {wiring.total(second) * 1e15:.2f} fF"
                     f" mismatch {wiring.mismatch(first, second):+.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--pair", type=_pair, action="append", default=[],
                        help="A:B, a differential pair whose totals are compared")
    parser.add_argument("--couple", type=_pair, action="append", default=[],
                        help="A:B, two nets whose coupling is printed")
    args = parser.parse_args(argv)
    try:
        lines = report(read(args.netlist), args.pair, args.couple)
    except (OSError, NetlistError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
