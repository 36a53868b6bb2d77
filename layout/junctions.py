"""A drawn block's extracted netlist with its isolated p-wells' pw2dn junctions added."""

import argparse
import os
import re
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)


def model_number(text, name):
    """First number of a model parameter's value, quoted expression or not."""
    match = re.search(rf"^\+\s*{name}\s*=\s*'?\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{name} not found in the pw2dn model")
    return float(match.group(1))


def kit_junction(pdk, corner, bias):
    """pw2dn capacitance per um2 and per um at the given reverse bias, in fF."""
    ngspice = os.path.join(pdk, "libs.tech", "ngspice")
    with open(os.path.join(ngspice, "parasitics",
                           "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice")) as handle:
        model = handle.read()
    with open(os.path.join(ngspice, "corners", corner, "nonfet.spice")) as handle:
        params = handle.read()

    def multiplier(name):
        match = re.search(rf"diode_pw2dn__{name}\s*=\s*([-+0-9.eE]+)", params)
        if not match:
            raise ValueError(f"pw2dn {name} not found for corner {corner}")
        return float(match.group(1))

    # cj in F/m2 and cjsw in F/m, as the model's leading coefficients
    cj = model_number(model, "cj") * 1e3 * multiplier("ajunction_mult")
    cjsw = model_number(model, "cjsw") * 1e9 * multiplier("pjunction_mult")
    area = cj / (1 + bias / model_number(model, "pb")) ** model_number(model, "mj")
    side = cjsw / (1 + bias / model_number(model, "php")) ** model_number(model, "mjsw")
    return area, side


def magic_well_cap(tech):
    """Magic's p-well to deep n-well overlap capacitance, fF per um2."""
    with open(tech) as handle:
        for line in handle:
            words = line.split()
            if words[:5] == ["defaultoverlap", "pwell", "well", "dnwell", "dwell"]:
                return float(words[5]) * 1e-3
    raise ValueError("no p-well to deep n-well overlap in the Magic tech file")


def read_wells(path):
    wells = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            group, part, net, x, y = line.split()
            wells.append((group, part, net, float(x), float(y)))
    if not wells:
        raise ValueError(f"{path} lists no wells")
    return wells


def measure_wells(gds, wells):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    dnwell = region(DNWELL)
    nwell = region(NWELL)
    pockets = (dnwell - nwell).merged()
    # Magic's p-well as its GDS input rules build it
    grow = int(round(0.13 / dbu))
    close = int(round(0.42 / dbu))
    magic_pwell = ((region(TAP) + region(DIFF)) - nwell).sized(grow).sized(close).sized(-close) & dnwell
    # Magic counts only an area overlap, and only on this p-well; the junction is the whole
    # pocket that the n-well walls enclose, with its sidewall.

    measured = []
    for group, part, net, x, y in wells:
        point = db.Point(int(round(x / dbu)), int(round(y / dbu)))
        found = [p for p in pockets.each() if p.inside(point)]
        if len(found) != 1:
            raise ValueError(f"well of {part} at ({x}, {y}) is not one isolated pocket")
        pocket = db.Region(found[0])
        area = pocket.area() * dbu * dbu
        perimeter = pocket.perimeter() * dbu
        magic_area = (magic_pwell & pocket).area() * dbu * dbu
        measured.append((group, part, net, area, perimeter, magic_area))
    return measured


def magic_caps_to(netlist_lines, net, other):
    total = 0.0
    for line in netlist_lines:
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and {words[1], words[2]} == {net, other}:
            total += float(words[3]) * 1e15
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", required=True, help="Magic's netlist from signoff extract")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--wells", required=True, help="the well list that the block's layout script writes")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pdk", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bias", type=float, default=1.1, help="reverse bias of the junctions, V")
    parser.add_argument("--supply", default="vdd")
    args = parser.parse_args()

    with open(args.extracted) as handle:
        lines = handle.read().splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{args.extracted} is not one extracted subcircuit")

    per_area, per_edge = kit_junction(args.pdk, args.corner, args.bias)
    magic_per_area = magic_well_cap(os.path.join(args.pdk, "libs.tech", "magic", "sky130A.tech"))
    measured = measure_wells(args.gds, read_wells(args.wells))

    added = []
    print(f"pw2dn at {args.bias} V reverse ({args.corner}): {per_area:.4f} fF/um2, {per_edge:.4f} fF/um; "
          f"Magic: {magic_per_area:.3f} fF/um2 of area only")
    print(f"{'well':24} {'net':16} {'area um2':>9} {'perim um':>9} {'Magic um2':>9} "
          f"{'Magic fF':>9} {'kit fF':>8} {'added fF':>9}")
    for group, part, net, area, perimeter, magic_area in measured:
        kit = per_area * area + per_edge * perimeter
        magic = magic_per_area * magic_area
        extra = kit - magic
        if extra <= 0:
            raise ValueError(f"{part}: Magic already holds {magic:.2f} fF against the kit's {kit:.2f} fF")
        added.append((part, net, extra))
        print(f"{part:24} {net:16} {area:9.2f} {perimeter:9.2f} {magic_area:9.2f} "
              f"{magic:9.2f} {kit:8.2f} {extra:9.2f}")

    for net in sorted({net for _, net, _ in added}):
        print(f"{net}: Magic's netlist holds {magic_caps_to(lines, net, args.supply):.2f} fF to {args.supply} in all")

    body = [f"Cw_junction_{part} {net} {args.supply} {extra * 1e-15:.5e}" for part, net, extra in added]
    cell = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    header = [f"* generated by layout/junctions.py from Magic's extraction of {cell}, with the isolated "
              f"p-wells' junctions added; edits are lost"]
    out = header + lines[:ends[0]] + ["* pw2dn junctions of the isolated p-wells"] + body + lines[ends[0]:]
    with open(args.out, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
