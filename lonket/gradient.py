"""Ladder DNL under a sheet-resistance gradient"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import numpy as np

from lonket import measure

LAYOUT = Path("build/layout/lonket_testcharge.gds")
BITS = 7
CODES = 2 ** BITS
UNIT_OHM = 19.4e3
VREF = 0.8
GRADIENT = 0.01
CASES = [("x", GRADIENT), ("x", -GRADIENT), ("y", GRADIENT), ("y", -GRADIENT)]

# layers (number, datatype) of the kit
ACTIV, GATPOLY, POLYRES, CONT = (1, 0), (5, 0), (128, 0), (6, 0)
PSD, NWELL = (14, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


class LayoutError(ValueError):
    pass


def extract(path):
    """Return the ladder units as (net, net, x, y) in um, each leg's bit by its end net, and the box."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    # Extract flat, so that the devices of PCell subcells land in the top circuit.
    l2n = db.LayoutToNetlist(tops[0].name, layout.dbu)

    def shapes(spec):
        return db.RecursiveShapeIterator(layout, tops[0], layout.layer(*spec))

    def layer(spec, name):
        region = db.Region(shapes(spec))
        l2n.register(region, name)
        return region

    # derive device layers
    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    body = layer(POLYRES, "polyres")
    psd = layer(PSD, "psd")
    contact = layer(CONT, "cont")
    pgate = activ & poly & psd
    ngate = (activ & poly) - psd
    pdiffusion = (activ - poly) & psd
    ndiffusion = (activ - poly) - psd
    for region, name in [(pgate, "pgate"), (ngate, "ngate"), (pdiffusion, "pdiff"), (ndiffusion, "ndiff")]:
        l2n.register(region, name)
    metals = [layer(spec, f"metal{index + 1}") for index, spec in enumerate(METALS)]
    vias = [layer(spec, f"via{index + 1}") for index, spec in enumerate(VIAS)]
    texts = [db.Texts(shapes(spec)) for spec in TEXTS]
    for index, text in enumerate(texts):
        l2n.register(text, f"text{index + 1}")

    # extract devices
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiffusion, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiffusion, "G": ngate, "P": poly})

    # connect
    for region in [poly, pdiffusion, ndiffusion, contact] + metals + vias:
        l2n.connect(region)
    for region in [poly, pdiffusion, ndiffusion]:
        l2n.connect(region, contact)
    l2n.connect(contact, metals[0])
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(tops[0].name)
    units, transistors = [], []
    for device in circuit.each_device():
        kind = device.device_class().name
        if kind == "RES":
            nets = [device.net_for_terminal(terminal) for terminal in (0, 1)]
            x, y = device.trans.disp.x, device.trans.disp.y
            units.append((nets[0].expanded_name(), nets[1].expanded_name(), x, y))
        else:
            transistors.append([device.net_for_terminal(terminal).expanded_name() for terminal in (0, 1, 2)])
    if not units:
        raise LayoutError(f"{path}: no rppd unit")
    outline = body.bbox()
    box = tuple(value * layout.dbu for value in (outline.left, outline.bottom, outline.right, outline.top))
    return units, leg_bits(units, transistors), box


def leg_bits(units, transistors):
    """Return each leg's end net with its bit, found through its switch and driver."""
    ends = {}
    for first, second, _, _ in units:
        if first != second:
            for net in (first, second):
                ends[net] = ends.get(net, 0) + 1
    bits = {}
    for net, count in ends.items():
        gates = {gate for source, gate, drain in transistors if net in (source, drain)}
        if count != 1 or not gates:
            continue
        if len(gates) != 1:
            raise LayoutError(f"switch node {net} has gates {sorted(gates)}")
        gate = gates.pop()
        inputs = sorted({driver_gate for source, driver_gate, drain in transistors if gate in (source, drain)})
        if gate == "vdd":
            bits[net] = None
        elif len(inputs) == 1 and inputs[0] in [f"b{bit}" for bit in range(BITS)]:
            bits[net] = int(inputs[0][1:])
        else:
            raise LayoutError(f"switch node {net}: its gate {gate} is driven from {inputs}")
    found = sorted(bit for bit in bits.values() if bit is not None)
    if found != list(range(BITS)) or list(bits.values()).count(None) != 1:
        raise LayoutError(f"legs found for bits {found} and {list(bits.values()).count(None)} terminations")
    return bits


def degrees(pairs):
    """Return the sorted number of unit ends on each net, a fingerprint of the ladder."""
    count = {}
    for first, second in pairs:
        if first != second:
            for net in (first, second):
                count[net] = count.get(net, 0) + 1
    return sorted(count.values())


def check_netlist(units, path):
    """Fail unless the extracted netlist holds the same ladder as the layout read here."""
    pairs = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[0][0] in "Xx" and words[4] == "rppd":
            pairs.append((words[1], words[2]))
    drawn = degrees([unit[:2] for unit in units])
    extracted = degrees(pairs)
    if drawn != extracted:
        raise LayoutError(f"{path}: its rppd ladder ({len(extracted) } nets) is not the one in the layout "
                          f"({len(drawn)} nets)")


def node(case, net):
    """Return a ngspice node name for a layout net in one case's ladder."""
    if net == "vss":
        return "0"
    return f"c{case}_" + "".join(char if char.isalnum() else "_" for char in net)


def ladder_deck(units, bits, box, cases=CASES):
    """Write one ngspice deck that sweeps every code through a ladder for each case."""
    if not any("vdac" in unit[:2] for unit in units):
        raise LayoutError("no unit reaches the vdac label")
    left, bottom, right, top = box
    centre = ((left + right) / 2, (bottom + top) / 2)
    span = {"x": right - left, "y": top - bottom}
    lines = ["Lonket ladder under a sheet-resistance gradient", "Vcode code 0 0"]
    for bit in range(BITS):
        lines.append(f"Bbit{bit} d{bit} 0 v = {VREF} * (floor(floor(v(code)+0.5)/{2 ** bit})"
                     f" - 2*floor(floor(v(code)+0.5)/{2 ** (bit + 1)}))")

    # one ladder a case, shorted dummies left out
    for case, (axis, gradient) in enumerate(cases):
        index = 0 if axis == "x" else 1
        for unit, (first, second, x, y) in enumerate(units):
            if first == second:
                continue
            scale = 1.0 + gradient * ((x, y)[index] - centre[index]) / span[axis]
            nodes = [node(case, net) for net in (first, second)]
            lines.append(f"R{case}_{unit} {nodes[0]} {nodes[1]} {UNIT_OHM * scale:.6f}")
        for net, bit in bits.items():
            drive = "0" if bit is None else f"d{bit}"
            lines.append(f"V{node(case, net)} {node(case, net)} {drive} 0")
    saved = " ".join(f"v(c{case}_vdac)" for case in range(len(cases)))
    lines += [".control", "set num_threads=1", "dc Vcode 0 127 1", "set wr_vecnames", "set wr_singlescale",
              f"wrdata gradient_levels.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(deck, folder):
    """Run the deck in ngspice and return the levels of each case, in code order."""
    deck_path = Path(folder) / "gradient.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "gradient.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (Path(folder) / "gradient_levels.txt").exists():
        raise RuntimeError(f"ngspice failed, see {Path(folder) / 'gradient.log'}")
    vectors = measure.read_wrdata(str(Path(folder) / "gradient_levels.txt"))
    levels = [vector for name, vector in vectors.items() if name.startswith("v(c")]
    if any(level.size != CODES for level in levels):
        raise RuntimeError("ngspice wrote levels of the wrong length")
    return levels


def worst_dnl(levels_by_case):
    """Return the largest DNL magnitude in LSB of each case and over all cases."""
    each = [float(np.max(np.abs(measure.dnl_inl(levels)[0]))) for levels in levels_by_case]
    return each, max(each)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else LAYOUT
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="gradient_")
    print(f"gradient: reading {path}", file=sys.stderr)
    try:
        units, bits, box = extract(path)
        live = [unit for unit in units if unit[0] != unit[1]]
        print(f"gradient: {len(live)} units, {len(units) - len(live)} shorted dummies, "
              f"array {box[2] - box[0]:.1f} um x {box[3] - box[1]:.1f} um", file=sys.stderr)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            check_netlist(units, netlist)
            print(f"gradient: the ladder matches {netlist}", file=sys.stderr)
        else:
            print("gradient: no extracted netlist given, so the ladder is not compared with one", file=sys.stderr)
        levels = simulate(ladder_deck(units, bits, box), folder)
        if len(levels) != len(CASES):
            raise RuntimeError(f"ngspice wrote {len(levels)} cases, expected {len(CASES)}")
        each, worst = worst_dnl(levels)
    except (ValueError, RuntimeError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    for (axis, gradient), value in zip(CASES, each):
        print(f"gradient: {gradient * 100:+.0f} % in {axis}, DNL {value:.5f} LSB", file=sys.stderr)
    print(f"dnl_lsb = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
