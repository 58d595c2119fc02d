"""The quad devices of the transconductor cells: found in a netlist by their terminals, probed by name in ngspice, and
their least overdrive and drain margin over a set of operating points."""

import dataclasses
import math
import pathlib
import re

OUTPUTS = ("outp", "outn")
GATES = ("v1p", "v1n", "v2p", "v2n")
SOURCES = ("va", "vb")
QUANTITIES = ("vgs", "vds", "vth", "vdsat")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """One device line of a quad: its instance name, model, and whether the netlist names the output net as its source."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    reversed: bool


@dataclasses.dataclass(frozen=True)
class Margin:
    value: float
    where: str


def read_netlist(path, _seen=None):
    """The text of a netlist with its .include files put in place and its continuation lines joined."""
    path = pathlib.Path(path)
    seen = _seen if _seen is not None else set()
    if path.resolve() in seen:
        raise NetlistError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    lines = []
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        included = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if included:
            target = pathlib.Path(included[1])
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def subckt(text, name):
    """The port names and device lines of one subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise NetlistError(f"no subckt {name} in the netlist")
    ports = [word for word in found[1].split() if "=" not in word]
    return ports, [line for line in found[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def quad_fingers(lines):
    """Every quad device line: one channel end on outp or outn, the other on va or vb, the gate on an input.

    The extractor may name either channel end the drain, so both orders count; reversed marks the lines whose
    netlist source is the output net."""
    fingers = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm" or len(fields) < 6:
            continue
        name, drain, gate, source, _bulk, model = fields[:6]
        drain, gate, source = drain.lower(), gate.lower(), source.lower()
        if gate not in GATES:
            continue
        if drain in OUTPUTS and source in SOURCES:
            reversed_ = False
        elif source in OUTPUTS and drain in SOURCES:
            reversed_ = True
        else:
            continue
        if "=" in model or not re.fullmatch(r"[A-Za-z_][\w.]*", model):
            raise NetlistError(f"can't read the model of the device line: {line[:100]}")
        fingers.append(Finger(name.lower(), model.lower(), drain, gate, source, reversed_))
    return fingers


def cell_instances(core_text, netlist_text, core="lubiq_core"):
    """Each instance in the core of a subcircuit with a transconductor's ports (outp, outn and the four inputs),
    as (instance, subckt), in the core's order."""
    _, lines = subckt(core_text, core)
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        cell = [word for word in fields[1:] if "=" not in word][-1]
        try:
            ports, _ = subckt(netlist_text, cell)
        except NetlistError:
            continue
        if set(OUTPUTS + GATES) <= {port.lower() for port in ports}:
            found.append((fields[0].lower(), cell.lower()))
    if not found:
        raise NetlistError(f"no transconductor cell is instantiated in {core}")
    return found


def cells_fingers(netlist_text, instances):
    """The quad fingers of each cell instance, checked: at least one, and as many in every cell."""
    table = {}
    for instance, cell in instances:
        _, lines = subckt(netlist_text, cell)
        fingers = quad_fingers(lines)
        if not fingers:
            raise NetlistError(f"no quad device found in {cell} ({instance})")
        table[instance] = fingers
    if not table:
        raise NetlistError("no transconductor cell given")
    counts = {instance: len(fingers) for instance, fingers in table.items()}
    if len(set(counts.values())) != 1:
        raise NetlistError(f"the cells hold different numbers of quad fingers: {counts}")
    return table


def probe(path, finger, quantity):
    """The ngspice name of a quantity of the kit device inside one finger's subcircuit instance."""
    if quantity not in QUANTITIES:
        raise ValueError(f"unknown quantity {quantity}")
    return f"@m.{path}.{finger.name}.m{finger.model}[{quantity}]"


def read_prints(log, marker):
    """The blocks of an ngspice log that each start with an 'echo MARKER LABEL' line, as {label: {name: value}}."""
    blocks, current = {}, None
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for line in log.splitlines():
        start = re.match(rf"^{re.escape(marker)}\s+(\S+)\s*$", line.strip())
        if start:
            if start[1] in blocks:
                raise NetlistError(f"operating point {start[1]} appears twice in the log")
            current = blocks[start[1]] = {}
            continue
        value = re.match(rf"^\s*(@\S+)\s*=\s*({number})\s*$", line)
        if value and current is not None:
            current[value[1].lower()] = float(value[2])
    return blocks


def finger_margins(values, reversed_):
    """Overdrive and drain margin of one finger from the netlist-oriented vgs and vds and the device's vth and vdsat.

    A reversed line's channel end on the output is the real drain: vgs is then taken to the other end."""
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    if missing:
        raise NetlistError(f"values missing: {missing}")
    if not all(math.isfinite(values[quantity]) for quantity in QUANTITIES):
        raise NetlistError(f"a value is not finite: {values}")
    vgs, vds = values["vgs"], values["vds"]
    if reversed_:
        vgs, vds = vgs - vds, -vds
    return vgs - values["vth"], vds - values["vdsat"]


def least(margins):
    """The least of (value, where) pairs; the first on a tie."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margin to pick from")
    for value, _ in margins:
        if not math.isfinite(value):
            raise ValueError(f"margin {value} is not finite")
    return Margin(*min(margins, key=lambda pair: pair[0]))
