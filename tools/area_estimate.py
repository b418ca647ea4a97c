#!/usr/bin/env python3
"""Derlo block area estimate from device area."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"([0-9.]+)([munp]?)")
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}

# Drawn area per device: a MOS of W*L needs its diffusion ends, contacts and spacing, about
# (W + 1)*(L + 1.2) um2; a rhigh or rsil unit its heads, (W + 1)*(L + 2); a MIM 1 um around.
# Routing, wells, taps and dummies come on top. For MOS the factor is the drawn op-amp's own
# (its layout area over its devices' area, with its passives at the passive factor); resistor
# and capacitor arrays abut, and take a fifth more.
OPAMP_DRAWN_UM2 = 18214.0
PASSIVE_FACTOR = 1.2


def microns(text):
    match = VALUE.fullmatch(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def device_area(line):
    fields = line.split()
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    model = [f for f in fields if "=" not in f][-1]
    if "w" not in params or "l" not in params:
        return model, 0.0
    w, l = microns(params["w"]), microns(params["l"])
    if model.startswith("sg13_"):
        return model, (w + 1.0) * (l + 1.2)
    if model in ("rhigh", "rsil", "rppd"):
        return model, (w + 1.0) * (l + 2.0)
    if model == "cap_cmim":
        return model, (w + 1.0) * (l + 1.0)
    return model, 0.0


def subcircuits(name):
    found, current = {}, None
    for line in (ROOT / "blocks" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and line[:1].upper() == "X":
            found[current].append(line)
    return found


def block_area(name):
    """Devices, MOS area and passive area of derlo_NAME, local cells expanded."""
    cells = subcircuits(name)

    def walk(cell):
        devices, mos, passive = 0, 0.0, 0.0
        for line in cells[cell]:
            master = [f for f in line.split() if "=" not in f][-1]
            if master in cells:
                d, m, p = walk(master)
                devices, mos, passive = devices + d, mos + m, passive + p
                continue
            model, area = device_area(line)
            if area > 0:
                devices += 1
                if model.startswith("sg13_"):
                    mos += area
                else:
                    passive += area
        return devices, mos, passive

    return walk(f"derlo_{name}")


def main():
    names = sys.argv[1:] or ["bias", "comp", "ladder", "rc", "ctl", "buf", "ls"]
    _, opamp_mos, opamp_passive = block_area("opamp")
    mos_factor = (OPAMP_DRAWN_UM2 - PASSIVE_FACTOR * opamp_passive) / opamp_mos
    print(f"area estimate: MOS factor {mos_factor:.2f} from the drawn op-amp, passive factor {PASSIVE_FACTOR}",
          file=sys.stderr)
    total = 0.0
    print("| block | devices | MOS area (um2) | resistor and MIM area (um2) | estimate (um2) |")
    print("|---|---|---|---|---|")
    for name in names:
        devices, mos, passive = block_area(name)
        estimate = mos_factor * mos + PASSIVE_FACTOR * passive
        total += estimate
        print(f"| derlo_{name} | {devices} | {mos:,.0f} | {passive:,.0f} | {estimate:,.0f} |")
    print(f"| all estimated | | | | {total:,.0f} |")


if __name__ == "__main__":
    main()
