#!/usr/bin/env python3
"""Writes lubiq_dac.sch (string DAC, tap tree and vcm follower) next to this script."""

import os

from schematic_writer import Schematic

# res_high_po, from the kit model at tt (models_resistors.spice)
HEAD_SHEET = 345.8312
BODY_SHEET = 325.0
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0

# string
# Steps of 3% span 2.5 times over 31 codes in Vb - Va. The crossings of fast
# transistors with high R and C at 1.62 V and of slow transistors with low R
# and C need about 1.8 times in cutoff, with four codes spare at each end.
STRING_CURRENT = 5e-6
STEP_RATIO = 1.03
BASE_STEP = 0.0967 / STRING_CURRENT
OFFSET_RESISTANCE = 0.22 / STRING_CURRENT
TAPS = 32
SEGMENT_WIDTH = 5.73
LONG_WIDTH = 0.69

# vcm is buffered from this tap, so vcm - Vb is the standard-Vt follower's Vgs
# less dR(VCM_TAP) times the string current. A tap nearer vrb gives the Vb pair
# more overdrive and less HD3 (THD at fast -55 dBc at tap 10, -65 at tap 0), but
# lifts vcm and the loads' standing current, so at ff, 1.62 V the cutoff falls
# further (-2.6% at tap 0). Tap 3 gives -62 dBc and -2.3%.
VCM_TAP = 3

# string mirror
# At ff, 85 C, 1.62 V the top of the string sits at 1.34 V, 0.26 V under the
# source. At W/L = 10 that was 50 mV over vdsat, and the string current fell 2.3%
# from 1.98 to 1.62 V. W/L = 15 and the wider supply switch bring it to 1.4%.
MIRROR_W = 120
MIRROR_L = 8

# follower output mirror ratio
OUTPUT_UNITS = 8

# vcm compensation, 30 x 30 um MIM units
COMPENSATION_UNITS = 3


def poly_resistance(width, length, temp=27.0):
    """Resistance of one res_high_po device as the kit model computes it."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    dt = temp - BODY_TNOM
    body = BODY_SHEET * (1 + BODY_TC1 * dt + BODY_TC2 * dt * dt)
    return HEAD_SHEET / (weff + 0.1558) + body * (length + 0.247) / weff


def length_for(width, ohms):
    """Drawn length (0.01 um grid) that gives the wanted resistance."""
    low, high = 0.0, 2000.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        if poly_resistance(width, mid) < ohms:
            low = mid
        else:
            high = mid
    return round(0.5 * (low + high), 2)


def tap_resistance(k):
    """Resistance from the vra tap up to Vb tap k."""
    return BASE_STEP * STEP_RATIO ** k


def build():
    sheet = Schematic("gen_dac.py", expressions=True)

    # ports, in subckt order
    ports = [("ipin", f"code[{bit}]") for bit in (4, 3, 2, 1, 0)]
    ports += [("ipin", "ibd"), ("ipin", "en"), ("ipin", "enb")]
    ports += [("opin", "vra"), ("opin", "vrb"), ("opin", "vcm"), ("ipin", "vfb"), ("ipin", "hold")]
    ports += [("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, -500, index * 40)

    # string current mirror
    sheet.text("String current mirror", 0, -200, size=0.4)
    sheet.mos("pfet_01v8_lvt", "MPD", 0, 0, MIRROR_W, MIRROR_L, "ibd", "ibd", "vdds", "vdd",
              "diode of the bias unit current, 5 uA at tt")
    sheet.mos("pfet_01v8_lvt", "MPS", 500, 0, MIRROR_W, MIRROR_L, "vrb", "ibd", "vdds", "vdd",
              "string source, 1:1")
    sheet.mos("pfet_01v8", "MPW", 1000, 0, 40, 0.5, "vdds", "enb", "vdd", "vdd",
              "cuts the mirror in power-down, 5 mV at 17 uA (ff, 85 C)")
    sheet.mos("nfet_01v8", "MNED", 1500, 0, 0.42, 0.5, "ibd", "enb", "vss", "vss",
              "off switch, minimum size")
    sheet.text("ibd is held low in power-down, so at enable the diode charges its 11 pF of gate at\n"
               "a large current. Released from vdd, the unit current alone took 2.7 us at slow.", 0, -150)

    # resistor string, top down
    sheet.text("Geometric tap string, res_high_po", 0, 200, size=0.4)
    length = length_for(LONG_WIDTH, BASE_STEP)
    sheet.res(LONG_WIDTH, "RB0", 0, 400, length, "vrb", "t0", "vss",
              "dR0 = 19.3 kohm, 97 mV at 5 uA")
    y = 500
    for k in range(1, TAPS):
        ohms = tap_resistance(k) - tap_resistance(k - 1)
        length = length_for(SEGMENT_WIDTH, ohms)
        sheet.res(SEGMENT_WIDTH, f"RS{k}", 0, y, length, f"t{k - 1}", f"t{k}", "vss",
                  f"{ohms:.1f} ohm puts tap {k} at dR0*r^{k} under vrb, wide poly for a short segment")
        y += 100
    half = length_for(LONG_WIDTH, OFFSET_RESISTANCE / 2)
    sheet.res(LONG_WIDTH, "RA1", 0, y, half, f"t{TAPS - 1}", "vram", "vss",
              "half of 44 kohm, tap 31 0.22 V over the replica")
    y += 100
    sheet.res(LONG_WIDTH, "RA2", 0, y, half, "vram", "rep", "vss",
              "half of 44 kohm, tap 31 0.22 V over the replica")
    y += 200

    # replica of the follower device
    sheet.text("Follower replica", 0, y - 80, size=0.4)
    sheet.mos("nfet_01v8", "MR1", 0, y, 8, 2, "rep", "rep", "vss", "vss",
              "copy of one follower device at 5 uA")
    sheet.mos("nfet_01v8", "MRE", 1000, y, 0.42, 0.5, "rep", "enb", "vss", "vss",
              "off switch, minimum size")

    # tap tree, one level per code bit
    sheet.text("Tap tree, lvt transmission gates", 2200, -200, size=0.4)
    nodes = [f"t{k}" for k in range(TAPS)]
    for level in range(5):
        x = 2200 + level * 1100
        pitch = 180 * 2 ** level
        outputs = []
        for index, node in enumerate(nodes):
            out = "vra" if level == 4 else f"s{level}_{index // 2}"
            if index % 2 == 0:
                outputs.append(out)
            high = index % 2 == 1
            ngate = f"code[{level}]" if high else f"codeb{level}"
            pgate = f"codeb{level}" if high else f"code[{level}]"
            ypos = index * pitch + pitch // 2
            sheet.mos("nfet_01v8_lvt", f"MSN{level}_{index}", x, ypos, 0.42, 0.15,
                      out, ngate, node, "vss")
            sheet.mos("pfet_01v8_lvt", f"MSP{level}_{index}", x + 400, ypos, 0.42, 0.35,
                      node, pgate, out, "vdd",
                      "minimum lvt pair, drives gates only")
        nodes = outputs

    # code complements
    sheet.text("Code inverters", 7800, -200, size=0.4)
    for bit in range(5):
        ypos = bit * 300
        sheet.mos("pfet_01v8", f"MIP{bit}", 7800, ypos, 0.84, 0.5,
                  f"codeb{bit}", f"code[{bit}]", "vdd", "vdd",
                  "L=0.5: at L=0.15 it leaks 37 nA at ff, 85 C")
        sheet.mos("nfet_01v8", f"MIN{bit}", 7800, ypos + 120, 0.42, 0.5,
                  f"codeb{bit}", f"code[{bit}]", "vss", "vss",
                  "L=0.5 to match MIP")

    # vcm follower: current-mirror OTA in unity feedback
    x0 = 9000
    sheet.text("vcm follower, current-mirror OTA", x0, -200, size=0.4)
    sheet.mos("nfet_01v8_lvt", "MI1", x0, 300, 16, 4, "d1", f"t{VCM_TAP}", "tail", "vss",
              "lvt keeps the tail saturated at ss, 1.62 V; 16/4 for a quarter of the 4/1 pair's offset variance")
    sheet.mos("nfet_01v8_lvt", "MI2", x0 + 500, 300, 16, 4, "d2", "vfb", "tail", "vss",
              "lvt keeps the tail saturated at ss, 1.62 V")
    sheet.text("vfb is joined to vcm outside the cell, where the stability bench breaks the loop", x0 + 500, 420)
    sheet.mos("nfet_01v8", "MT1", x0, 550, 8, 2, "tail", "rep", "vss", "vss",
              "replica device, 5 uA")
    sheet.mos("nfet_01v8", "MT2", x0 + 500, 550, 8, 2, "tail", "rep", "vss", "vss",
              "second replica device: the 10 uA tail gives the slew without a larger mirror ratio")
    sheet.text("Hold boost", x0 + 2000, 550, size=0.3)
    for index in range(4):
        sheet.mos("nfet_01v8", f"MTB{index + 1}", x0 + 2000 + index * 500, 700, 8, 2, "tail", "rep", "boost", "vss",
                  "20 uA more tail while hold is high: 3 x the slew into the held banks")
    sheet.mos("nfet_01v8", "MTS", x0 + 4000, 700, 4, 0.5, "boost", "hold", "vss", "vss",
              "boost switch, 10 mV at 20 uA")
    sheet.mos("pfet_01v8_lvt", "MP1", x0, 0, 4, 1, "d1", "d1", "vdda", "vdd",
              "lvt for headroom at 1.62 V")
    sheet.mos("pfet_01v8_lvt", "MP2", x0 + 500, 0, 4, 1, "d2", "d2", "vdda", "vdd",
              "lvt for headroom at 1.62 V")
    sheet.mos("pfet_01v8_lvt", "MP3", x0 + 1000, 0, 4, 1, "n5", "d2", "vdda", "vdd",
              "unit mirror")
    sheet.mos("nfet_01v8", "MN5", x0 + 1000, 300, 2, 1, "n5", "n5", "vss", "vss",
              "unit sink mirror")
    for unit in range(1, OUTPUT_UNITS + 1):
        x = x0 + 1000 + unit * 500
        sheet.mos("pfet_01v8_lvt", f"MOP{unit}", x, 0, 4, 1, "vcm", "d1", "vdda", "vdd",
                  f"unit {unit} of {OUTPUT_UNITS}: slew {OUTPUT_UNITS} x 10 uA, 47 uA at ss, -40 C")
        sheet.mos("nfet_01v8", f"MON{unit}", x, 300, 2, 1, "vcm", "n5", "vss", "vss",
                  f"unit {unit} of {OUTPUT_UNITS}")

    # compensation
    sheet.text("vcm compensation", x0 + 5500, 550, size=0.3)
    for unit in range(1, COMPENSATION_UNITS + 1):
        sheet.mim(f"CC{unit}", x0 + 5000 + unit * 500, 700, 30, 30, "vcm", "vss",
                  f"unit {unit} of {COMPENSATION_UNITS}: the dominant pole when vcm carries only gates")
    sheet.text("Once hold falls vcm carries only the CMFB reference gates, and the follower's unity gain\n"
               "passed 100 MHz, beyond the mirror poles at d1, d2 and n5. 5.5 pF keeps 56 degrees at fast.",
               x0 + 5500, 900)

    # power-down
    sheet.text("Power-down switches", x0, 900, size=0.4)
    sheet.mos("pfet_01v8", "MPH", x0 - 500, 1100, 20, 0.5, "vdda", "enb", "vdd", "vdd",
              "cuts 90 nA of lvt leakage at ff, 85 C and drops 30 mV")
    sheet.mos("pfet_01v8", "MPE1", x0, 1100, 0.42, 0.5, "d1", "en", "vdd", "vdd",
              "off switch, minimum size")
    sheet.mos("pfet_01v8", "MPE2", x0 + 500, 1100, 0.42, 0.5, "d2", "en", "vdd", "vdd",
              "off switch, minimum size")
    sheet.mos("nfet_01v8", "MNE5", x0 + 1000, 1100, 0.42, 0.5, "n5", "enb", "vss", "vss",
              "off switch, minimum size")
    sheet.mos("nfet_01v8", "MNEV", x0 + 1500, 1100, 1, 0.5, "vcm", "enb", "vss", "vss",
              "discharges the banks in a few us")

    # wire estimates
    sheet.text("Wire estimates", x0, 1400, size=0.4)
    wires = [("ibd", "5f"), ("vdds", "5f"), ("vra", "10f"), ("vrb", "5f"),
             ("rep", "5f"), ("vcm", "10f"), ("d1", "3f"), ("n5", "3f"),
             ("code[4]", "5f"), ("codeb4", "5f")]
    for index, (net, value) in enumerate(wires):
        sheet.wire_cap(f"CW{index + 1}", x0 + index * 250, 1600, net, value)

    return sheet


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    build().write(os.path.join(here, "lubiq_dac.sch"))
