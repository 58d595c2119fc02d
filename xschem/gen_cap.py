#!/usr/bin/env python3
"""Writes the two capacitor bank schematics, lubiq_cap_bp.sch and lubiq_cap_lp.sch."""

import pathlib
import sys

from schematic_writer import Schematic

HERE = pathlib.Path(__file__).resolve().parent

# Unit MIM of 20 um x 20 um, 0.8 pF at 2 fF/um^2
UNIT = 20
SWITCHED_UNITS = 15

# Fixed units: the node's C on the 1 MHz range (near 12.5 pF a side) less the
# gate, junction, load and wire capacitance that the node already carries.
# The switched part equals the node's whole C on the 1 MHz range, so the
# 500 kHz range has exactly twice the C and both ranges trim at the same code.
BANKS = {
    "lubiq_cap_bp": (4, "BP node already carries about 12 pF of quad and replica gates (G2, G3) and CMFB gates"),
    "lubiq_cap_lp": (11, "LP node carries about 3 pF of G1 quad and replica gates, CMFB gates and the 0.2 pF output load"),
}


def schematic(cell, fixed, reason):
    sheet = Schematic("gen_cap.py")
    sheet.text(f"{cell}: {fixed} fixed and {SWITCHED_UNITS} switched MIM units of {UNIT} um x {UNIT} um", 0, -370)

    # Ports
    for number, (kind, net) in enumerate((("iopin", "top"), ("ipin", "vcm"), ("ipin", "wide"), ("ipin", "hold"),
                                          ("ipin", "holdb"), ("iopin", "vdd"), ("iopin", "vss"))):
        sheet.port(kind, net, -300, number * 30)

    # Fixed part
    for index in range(fixed):
        sheet.mim(f"CF{index + 1}", 100 + 120 * index, 0, UNIT, UNIT, "top", "vss")
    sheet.text(f"Fixed part: {reason}", 100, 50)

    # Switched part, 500 kHz range
    for index in range(SWITCHED_UNITS):
        sheet.mim(f"CS{index + 1}", 100 + 120 * index, 200, UNIT, UNIT, "top", "bot")
    sheet.text(f"Switched part: {SWITCHED_UNITS * 0.8:.1f} pF, added when wide is high", 100, 250)
    sheet.mos("nfet_01v8", "MW", 100, 400, 20, 0.15, "bot", "wide", "vss", "vss",
              f"W=20 L=0.15: about 100 Ohm, under 1 degree at 500 kHz against {SWITCHED_UNITS * 0.8:.1f} pF")

    # Hold gate to vcm
    # Standard-Vt devices do not conduct at ss, -40 C, 1.62 V with vcm near 0.97 V, so both are lvt.
    sheet.mos("nfet_01v8_lvt", "MHN", 100, 550, 5, 0.15, "top", "hold", "vcm", "vss",
              "W=5 L=0.15 lvt: carries the hold while vcm is below 0.7 V early in the wake")
    sheet.mos("pfet_01v8_lvt", "MHP", 100, 700, 20, 0.35, "top", "holdb", "vcm", "vdd",
              "W=20 L=0.35 lvt (shortest lvt pfet): 0.8 kOhm at slow with vcm at 0.97 V, "
              "where the nfet is off, so the cells' current moves the held output under 1 mV")
    sheet.text("Gate at most 1.5 kOhm over the wake ramp at slow: 50 ns with the node's 35 pF, "
               "far inside the hold count", 100, 800)

    # Wire estimates
    sheet.wire_cap("CW1", 100, 950, "top", "20f", note="wire estimate, bank top plate run")
    return sheet


def main():
    for cell, (fixed, reason) in BANKS.items():
        schematic(cell, fixed, reason).write(HERE / f"{cell}.sch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
