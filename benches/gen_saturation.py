#!/usr/bin/env python3
"""Writes saturation.sp, every conducting device of the three cells, the bias and the DAC copied onto a kit replica,
and the quad size for gm_saturation.sp."""

import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
NETLISTS = HERE.parent / "build" / "xschem"
NETLIST = NETLISTS / "lubiq_gm.spice"

CORE = HERE.parent / "spice" / "lubiq_core.spice"
CELLS = ("xg1", "xg2", "xg3")
SUPPORT = {"xbias": "lubiq_bias", "xdac": "lubiq_dac"}
QUADS = ("xm1a", "xm2a", "xm3a", "xm4a", "xm1b", "xm2b", "xm3b", "xm4b")
# The Va follower and its shunt, whose room is traded between ss, code 31 and ff, code 0
VA_LOOP = ("xmfa", "xmsa")
SWITCH_GATES = ("en", "enb")

# Bias and DAC devices that carry no current while the filter runs: switches on a control, the tap tree, the
# start-up circuit (off once the core runs) and the hold boost of the vcm follower (off with hold low)
CONTROL_GATE = re.compile(r"^(en|enb|hold|holdb|code\[\d\]|codeb\d)$")
IDLE = {"lubiq_bias": re.compile(r"^xms"), "lubiq_dac": re.compile(r"^xmt(b\d|s)$")}

CODES = 32
PEAK = 0.05


def devices(netlist, cell, keep=lambda name, gate: True):
    """Every MOSFET of a cell's netlist as (name, model, drain, gate, source, bulk, width, length) that keep takes."""
    if not netlist.exists():
        raise SystemExit(f"{netlist} is missing; run make netlists first")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM") or len(fields) < 6:
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        width = re.search(r"\bW=([\d.]+)", line)
        length = re.search(r"\bL=([\d.]+)", line)
        if not (width and length and model.startswith("sky130_fd_pr__")):
            raise SystemExit(f"can't read the device line of {cell}: {line[:80]}")
        if keep(name.lower(), gate):
            found.append((name.lower(), model, drain, gate, source, bulk, float(width[1]), float(length[1])))
    if not found:
        raise SystemExit(f"no device found in {netlist}")
    return found


def size(width, length):
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"L={length:g} W={width:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def instance_ports(cell, instances):
    """Each instance's pins mapped onto the nets of lubiq_core, read from its instance line."""
    netlist = (NETLISTS / f"{cell}.spice").read_text()
    header = re.search(rf"(?m)^\.subckt {cell} ([^\n]+)", netlist)
    core = CORE.read_text()
    top = re.search(r"(?m)^\.subckt lubiq_core ([^\n]+)", core)
    if not header or not top:
        raise SystemExit(f"can't find the {cell} or lubiq_core subckt line")
    pins = header[1].split()
    outer = top[1].split()
    ports = {}
    for instance in instances:
        line = re.search(rf"(?m)^{instance} ([^\n]+) {cell}\s*$", core)
        if not line or len(line[1].split()) != len(pins):
            raise SystemExit(f"can't read the instance {instance} in {CORE}")
        ports[instance] = {}
        for pin, net in zip(pins, line[1].split()):
            ports[instance][pin] = "0" if net == "vss" else net if net in outer else f"xcore.{net}"
    return ports


def node(ports, instance, net):
    return ports[instance].get(net, f"xcore.{instance}.{net}")


def fold(worst, value, label):
    """Control lines that keep the least of value in const.WORST, with the code and the device's name."""
    return [f"    if {value} < const.{worst}",
            f"      let const.{worst} = {value}",
            f"      let const.{worst}_code = $code",
            f"      set {worst}_name = {label}",
            "    end"]


def checks(replica, model, kind, label, figures):
    """Control lines that fold one replica's margins into the running worst of each figure."""
    probe = f"@m.xr_{replica}.m{model}"
    sign = "" if kind == "n" else "-"
    lines = [f"    let drain = {sign}(v(d_{replica}) - v(s_{replica})) - {probe}[vdsat]"]
    if "quad" in figures:
        lines.append(f"    let gate = {sign}(v(g_{replica}) - v(s_{replica})) - {probe}[vth]")
        lines += fold("quad_worst", "gate", label) + fold("quad_worst", "drain", label)
    for worst in figures:
        if worst != "quad":
            lines += fold(worst, "drain", label)
    return lines


def replicas(instance, ports, cell_devices, figures_of):
    """Bench lines and control lines for every device of one instance."""
    lines, control = [], []
    for name, model, drain, gate, source, bulk, width, length in cell_devices:
        replica = f"{instance[1:]}{name[1:]}"
        kind = "p" if "pfet" in model else "n"
        terminals = []
        for role, net in zip("dgsb", (drain, gate, source, bulk)):
            lines.append(f"e{role}_{replica} {role}_{replica} 0 {node(ports, instance, net)} 0 1")
            terminals.append(f"{role}_{replica}")
        lines.append(f"xr_{replica} {' '.join(terminals)} {model} {size(width, length)}")
        control += checks(replica, model, kind, f"{instance[1:]}_{name}", figures_of(name))
    return lines, control


def main():
    cell_devices = devices(NETLIST, "lubiq_gm", lambda name, gate: gate not in SWITCH_GATES)
    # Skew probes of the sizes of a quad device and of a standard-Vt follower of the first cut
    probe_sizes = {"sky130_fd_pr__nfet_01v8_lvt": (17.0, 12.0), "sky130_fd_pr__nfet_01v8": (8.0, 2.0)}
    lines = [
        "* Lubiq headroom: every conducting device of the three cells, the bias and the DAC copied onto a kit replica,",
        "* all codes, both input peaks, with the two NMOS flavours' thresholds skewed by vth_skew_mv in opposite ways",
        "* Generated by gen_saturation.py from the cells' netlists; edit the script, not this file.",
        "",
        ".include ../spice/lubiq_core.spice",
        ".include lubiq_static.inc",
        f".param code=0 bw_khz=500 enable=1 hold_level=0 vin_dc={PEAK:g} vth_skew_mv=0",
        ".csparam supply = {vdd}",
        ".csparam skew = {vth_skew_mv*1e-3}",
        "",
        "vinp inp_s vcm dc {vin_dc}",
        "vinn inn_s vcm dc {-vin_dc}",
        "",
        "* One device of each NMOS flavour shows how far the skew moved its threshold.",
        "vprobe probe 0 dc 0.6",
        f"xprobe_lvt probe probe 0 0 sky130_fd_pr__nfet_01v8_lvt {size(*probe_sizes['sky130_fd_pr__nfet_01v8_lvt'])}",
        f"xprobe_svt probe probe 0 0 sky130_fd_pr__nfet_01v8 {size(*probe_sizes['sky130_fd_pr__nfet_01v8'])}",
        "",
        "* Replicas read vth and vdsat, which the devices of an extracted cell no longer give by name.",
    ]
    control = []
    ports = instance_ports("lubiq_gm", CELLS)
    for instance in CELLS:
        bench, checked = replicas(instance, ports, cell_devices,
                                  lambda name: ("quad", "device_worst") if name in QUADS
                                  else ("device_worst", "va_worst") if name in VA_LOOP else ("device_worst",))
        lines += bench
        control += checked
    for instance, cell in SUPPORT.items():
        idle = IDLE[cell]
        support = devices(NETLISTS / f"{cell}.spice", cell,
                          lambda name, gate: not CONTROL_GATE.match(gate) and not idle.match(name))
        bench, checked = replicas(instance, instance_ports(cell, [instance]), support, lambda name: ("support_worst",))
        lines += bench
        control += checked

    probe_lvt = "@m.xprobe_lvt.msky130_fd_pr__nfet_01v8_lvt[vth]"
    probe_svt = "@m.xprobe_svt.msky130_fd_pr__nfet_01v8[vth]"
    lines += ["", ".control", "set num_threads=1", "set numdgt=7",
              "",
              "* flavour skew, first, because reset clears every vector",
              "op",
              f"let threshold = {probe_lvt}",
              'set lvt_nominal = "$&threshold"',
              f"let threshold = {probe_svt}",
              'set svt_nominal = "$&threshold"',
              "let lvt_shift = skew",
              "let svt_shift = -skew",
              "alterparam sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc = $&lvt_shift",
              "alterparam sw_vth0_sky130_fd_pr__nfet_01v8_mc = $&svt_shift",
              "reset",
              "op",
              "let skew_intended_mv = skew * 1000",
              f"let skew_lvt_mv = ({probe_lvt} - $lvt_nominal) * 1000",
              f"let skew_svt_mv = ({probe_svt} - $svt_nominal) * 1000",
              "print skew_intended_mv skew_lvt_mv skew_svt_mv",
              "destroy all",
              "",
              "* running worsts, in the const plot so that they outlive each operating point",
              "setplot const",
              "let quad_worst = 10", "let quad_worst_code = -1", "set quad_worst_name = none",
              "let device_worst = 10", "let device_worst_code = -1", "set device_worst_name = none",
              "let va_worst = 10", "let va_worst_code = -1", "set va_worst_name = none",
              "let support_worst = 10", "let support_worst_code = -1", "set support_worst_name = none",
              "let hi = supply",
              "",
              "* codes and input peaks, by alter so that the skew stays",
              "foreach code " + " ".join(str(code) for code in range(CODES)),
              *(f"  let level = const.hi * (floor($code/{2 ** bit}) - 2*floor($code/{2 ** (bit + 1)}))\n"
                f"  alter vcode{bit} dc = level" for bit in range(4, -1, -1)),
              f"  foreach vin {PEAK:g} {-PEAK:g}",
              "    let inverse = -$vin",
              "    alter vinp dc = $vin",
              "    alter vinn dc = inverse",
              "    op",
              *control,
              "    destroy all",
              "  end",
              "end"]
    lines += ["let margin_mv = const.quad_worst * 1000",
              "let device_margin_mv = const.device_worst * 1000",
              "let va_margin_mv = const.va_worst * 1000",
              "let support_margin_mv = const.support_worst * 1000",
              "print margin_mv", "print const.quad_worst_code",
              "print device_margin_mv", "print const.device_worst_code",
              "print va_margin_mv", "print const.va_worst_code",
              "print support_margin_mv", "print const.support_worst_code",
              "echo worst quad $quad_worst_name",
              "echo worst device $device_worst_name",
              "echo worst Va follower or shunt $va_worst_name",
              "echo worst bias or DAC device $support_worst_name",
              "quit", ".endc", ".end"]
    (HERE / "saturation.sp").write_text("\n".join(lines) + "\n")

    # The drawn quad device is two fingers of W/2, as in the layout
    sizes = {(width, length) for name, _, _, _, _, _, width, length in cell_devices if name in QUADS}
    if len(sizes) != 1:
        raise SystemExit(f"the quad devices differ in size: {sorted(sizes)}")
    (width, length), = sizes

    # ngspice takes no model name from a parameter, so gm_saturation.sp names
    # the replicas' model itself and must agree with the cell
    models = {model for name, model, *_ in cell_devices if name in QUADS}
    deck = (HERE / "gm_saturation.sp").read_text()
    named = set(re.findall(r"(?m)^xr\w+ .*?\b(sky130_fd_pr__\w+) ", deck))
    named |= set(re.findall(r"@m\.xr\S*?\.m(sky130_fd_pr__\w+)\[", deck))
    if len(models) != 1 or named != models:
        raise SystemExit(f"gm_saturation.sp replicas are {sorted(named)} but the quads are {sorted(models)}")
    (HERE / "quad_size.inc").write_text(
        "* Quad device size for gm_saturation.sp, generated by gen_saturation.py from the lubiq_gm netlist\n"
        f".param w_quad={width:g} l_quad={length:g} nf_quad=2\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
