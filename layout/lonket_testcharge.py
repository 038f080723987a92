# Lonket test-charge layout

import json
import os
import re
import subprocess
import sys
from pathlib import Path

# Make one kit PCell and exit. KLayout runs this same file with pcell_* set.
if "pcell_name" in globals():
    import pya

    library = pya.Library.library_by_name("SG13_dev")
    made = pya.Layout()
    made.dbu = 0.001
    pcell = made.create_cell(pcell_name, "SG13_dev", json.loads(pcell_params))
    wrapper = made.create_cell(pcell_cell)
    wrapper.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    wrapper.flatten(True)
    made.write(pcell_out)
    sys.exit(0)

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS = BUILD / "lonket_testcharge.gds"

# layers (number, datatype)
GATPOLY, CONT = (5, 0), (6, 0)
NWELL, PSD = (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
METAL2_TEXT = (10, 25)
TOPMETAL1_TEXT = (126, 25)

# ladder placement, one dummy at each end
ORDER = ["dummy",
         "XRta", "XR0a", "XR1a", "XR2a", "XR3a", "XR4a", "XR5a", "XR6a",
         "XRs1", "XRs3", "XRs5", "XRs4", "XRs2", "XRs0",
         "XR6b", "XR5b", "XR4b", "XR3b", "XR2b", "XR1b", "XR0b", "XRtb",
         "dummy"]
# units keep the leg middles and odd series nets at the bottom
BOTTOM_RANK = {"m0": 0, "m1": 0, "m2": 0, "m3": 0, "m4": 0, "m5": 0, "m6": 0, "mt": 0, "n1": 1, "n3": 1, "n5": 1}
UNIT_PITCH = 3.0
UNIT_LENGTH = 150.0
TRACK_PITCH = 0.6
WIRE = 0.3
STUB = 0.26
LOGIC_X = 111.0
PORTS = ["vdd", "vss", "vref", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "inj", "vdac"]


def make_pcells(wanted):
    """Write each kit PCell to build/layout/pcells with KLayout, one run per PCell."""
    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    cells = {}
    for name, (kind, params) in wanted.items():
        path = folder / f"{name}.gds"
        stamp = folder / f"{name}.json"
        recipe = json.dumps([kind, params])

        # reuse a PCell made earlier from the same recipe
        if not (path.exists() and stamp.exists() and stamp.read_text() == recipe):
            print(f"layout: making {kind} {params}", flush=True)
            subprocess.run(["klayout", "-zz",
                            "-rd", f"pcell_name={kind}", "-rd", f"pcell_cell={name}",
                            "-rd", f"pcell_params={json.dumps(params)}", "-rd", f"pcell_out={path}",
                            "-r", str(Path(__file__).resolve())],
                           check=True, env=environment, stdout=subprocess.DEVNULL)
            stamp.write_text(recipe)
        cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
        cell.name = name
        cell.remove(*cell.labels)
        cells[name] = cell
    return cells


def read_devices():
    """Return the MOS devices and resistors of the two netlists, in file order."""
    devices, resistors = [], {}
    for file_name in ["lonket_dac.spice", "lonket_inject.spice"]:
        for line in (ROOT / "netlist" / file_name).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].startswith("X"):
                continue
            values = dict(word.split("=") for word in words if "=" in word)
            if words[5:6] and words[5].startswith("sg13_lv_"):
                devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                                "kind": words[5][8:], "w": values["w"], "l": values["l"],
                                "ng": values.get("ng", "1")})
            elif words[4:5] == ["rppd"]:
                resistors[words[0]] = (words[1], words[2])
    return devices, resistors


def um(value):
    return float(re.sub("u$", "", value))


class Drawing:
    """Top cell with the channel tracks collected per net.

    Every net owns one horizontal Metal2 track in its channel, and each terminal
    reaches it by a vertical Metal3 stub, so wires cross only on other layers.
    """

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.channels = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation))

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with pads between."""
        for level in range(low, high):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if level > low:
                self.box(METAL[level], x - 0.13, y - 0.3, x + 0.13, y + 0.3)

    def add_channel(self, name, nets, first_y, step):
        self.channels[name] = {net: {"y": first_y + step * index, "xs": []} for index, net in enumerate(nets)}

    def stub(self, channel, net, x, y):
        """Metal3 from a terminal at (x, y), already stacked to Metal3, to the net's track."""
        track = self.channels[channel][net]
        low, high = sorted([y, track["y"]])
        self.box(METAL[3], x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
        self.stack(x, track["y"], 2, 3)
        track["xs"].append(x)

    def draw_tracks(self):
        for tracks in self.channels.values():
            for net, track in tracks.items():
                if not track["xs"]:
                    continue
                self.box(METAL[2], min(track["xs"]) - 0.15, track["y"] - WIRE / 2,
                         max(track["xs"]) + 0.15, track["y"] + WIRE / 2)


def ladder(drawing, unit, resistors):
    """Place the R-2R units and stub every head to its channel."""
    units = {}
    for index, name in enumerate(ORDER):
        x = UNIT_PITCH * index
        drawing.place(unit, x, 0)
        if name == "dummy":
            bottom = top = "vss"
        else:
            bottom, top = sorted(resistors[name], key=lambda net: BOTTOM_RANK.get(net, 2))
            if BOTTOM_RANK.get(bottom, 2) == 2:
                raise ValueError(f"{name}: neither {bottom} nor {top} may run at the bottom")
            units[name] = x + 1.0
        for net, channel, y in [(bottom, "bottom", -0.28), (top, "top", UNIT_LENGTH + 0.28)]:
            drawing.stack(x + 1.0, y, 1, 3)
            drawing.stub(channel, net, x + 1.0, y)
    return units


def print_centroids(units):
    """Print each bit's centroid offset from the array centre in units."""
    centre = UNIT_PITCH * (len(ORDER) - 1) / 2 + 1.0
    groups = {}
    for name, x in units.items():
        key = name[:-1] if name[-1] in "ab" else name
        groups.setdefault(key, []).append(x)
    for key in sorted(groups):
        offset = (sum(groups[key]) / len(groups[key]) - centre) / UNIT_PITCH
        print(f"layout: {key} centroid offset {offset:+.2f} units")


def switch(drawing, cell, device, x, y, channel, stubs):
    """Place a multi-finger switch with Metal2 straps and a gate bar on top."""
    drawing.place(cell, x, y)
    fingers = int(device["ng"])
    finger_w = um(device["w"]) / fingers
    strips = [x + 0.15 + 0.51 * index for index in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]

    # source and drain straps
    for net, group, strap_y in [(device["drain"], drains, y + 1.0), (device["source"], sources, y + finger_w - 1.0)]:
        for strip in group:
            drawing.box(METAL[1], strip - 0.13, strap_y - 0.18, strip + 0.13, strap_y + 0.18)
            drawing.stack(strip, strap_y, 1, 2)
        drawing.box(METAL[2], min(group[0], stubs[net]) - 0.2, strap_y - 0.2,
                    max(group[-1], stubs[net]) + 0.2, strap_y + 0.2)
        drawing.stack(stubs[net], strap_y, 2, 3)
        drawing.stub(channel, net, stubs[net], strap_y)

    # gate bar
    first, last = x + 0.19, x + 0.34 + 0.51 * (fingers - 1) + 0.28
    bar = y + finger_w + 0.18
    drawing.box(GATPOLY, first, bar, last, bar + 0.44)
    for index in range(fingers):
        centre = x + 0.405 + 0.51 * index
        drawing.box(CONT, centre - 0.08, bar + 0.14, centre + 0.08, bar + 0.30)
    gate_x = stubs[device["gate"]]
    drawing.box(METAL[1], min(first, gate_x - 0.2), bar + 0.09, max(last, gate_x + 0.2), bar + 0.35)
    drawing.stack(gate_x, bar + 0.22, 1, 3)
    drawing.stub(channel, device["gate"], gate_x, bar + 0.22)
    return bar + 0.62


def logic_device(drawing, cell, device, x, y, channel):
    """Place a one-finger device with its gate contact below and stub all three terminals."""
    drawing.place(cell, x, y)
    length, width = um(device["l"]), um(device["w"])
    source_x, drain_x = x + 0.15, x + 0.53 + length
    gate_x = x + 0.34 + length / 2
    gate_stub = drain_x + 0.6

    # source and drain
    for net, strip in [(device["source"], source_x), (device["drain"], drain_x)]:
        drawing.box(METAL[1], strip - 0.13, y + width / 2 - 0.18, strip + 0.13, y + width / 2 + 0.18)
        drawing.stack(strip, y + width / 2, 1, 3)
        drawing.stub(channel, net, strip, y + width / 2)

    # gate contact
    drawing.box(GATPOLY, x + 0.34, y - 0.32, x + 0.34 + length, y)
    drawing.box(GATPOLY, min(gate_x - 0.15, x + 0.34), y - 0.62, max(gate_x + 0.15, x + 0.34 + length), y - 0.32)
    drawing.box(CONT, gate_x - 0.08, y - 0.55, gate_x + 0.08, y - 0.39)
    drawing.box(METAL[1], gate_x - 0.13, y - 0.62, gate_stub + 0.2, y - 0.32)
    drawing.stack(gate_stub, y - 0.47, 1, 3)
    drawing.stub(channel, device["gate"], gate_stub, y - 0.47)
    return logic_pitch(device)


def logic_pitch(device):
    return round(1.7 + um(device["l"]), 1)


def tap(drawing, cell, x, y, stub_x, net, channel):
    """Place a tap strip and stub it to its supply."""
    drawing.place(cell, x, y)
    drawing.box(METAL[1], stub_x - 0.2, y + 0.1, stub_x + 0.2, y + 0.9)
    drawing.stack(stub_x, y + 0.5, 1, 3)
    drawing.stub(channel, net, stub_x, y + 0.5)


def main():
    devices, resistors = read_devices()
    by_name = {device["name"]: device for device in devices}
    sizes = sorted({(d["kind"], d["w"], d["l"], d["ng"]) for d in devices})
    wanted = {"rppd_unit": ("rppd", {"w": "2u", "l": "150u"}),
              "cmim_2p": ("cmim", {"w": "36.45u", "l": "36.45u"})}
    for kind, w, l, ng in sizes:
        wanted[f"{kind}_{w}_{l}_{ng}".replace(".", "p")] = (kind, {"w": w, "l": l, "ng": ng})

    # tap strips sized to their groups
    logic = [d for d in devices if d["ng"] == "1"]
    pmos_logic = [d for d in logic if d["kind"] == "pmos"]
    nmos_logic = [d for d in logic if d["kind"] == "nmos"]
    pmos_width = sum(logic_pitch(d) for d in pmos_logic)
    nmos_width = sum(logic_pitch(d) for d in nmos_logic)
    strips = {"ptap_array": ("ptap1", 78.0), "ntap_switch": ("ntap1", 73.0), "ptap_switch": ("ptap1", 33.0),
              "ntap_logic": ("ntap1", pmos_width + 1.0), "ptap_logic": ("ptap1", nmos_width + 1.0)}
    for name, (kind, length) in strips.items():
        wanted[name] = (kind, {"w": f"{length:.2f}u", "l": "1u"})
    cells = make_pcells(wanted)

    def cell_of(device):
        key = f"{device['kind']}_{device['w']}_{device['l']}_{device['ng']}".replace(".", "p")
        return cells[key]

    drawing = Drawing("lonket_testcharge")

    # channels below and above the array
    bottom_nets = ["mt", "m0", "m1", "m2", "m3", "m4", "m5", "m6", "n1", "n3", "n5", "vss"]
    drawing.add_channel("bottom", bottom_nets, -1.2, -TRACK_PITCH)
    inject_nets = ["inj", "inj_b", "phg", "gx", "tg_late", "pht", "tx", "gsw_late", "gbar", "gsw",
                   "tgp", "tgn", "tg_mid", "gsw_mid", "bot"]
    top_nets = (["n0", "n1", "n2", "n3", "n4", "n5", "vdac", "st", "s0", "s1", "s2", "s3", "s4", "s5", "s6",
                 "vss", "vdd", "vref", "g0", "g1", "g2", "g3", "g4", "g5", "g6",
                 "b0", "b1", "b2", "b3", "b4", "b5", "b6"] + inject_nets)
    drawing.add_channel("top", top_nets, UNIT_LENGTH + 1.2, TRACK_PITCH)
    row = UNIT_LENGTH + 1.2 + TRACK_PITCH * len(top_nets) + 1.2

    units = ladder(drawing, cells["rppd_unit"], resistors)
    print_centroids(units)

    # cross the odd series nets and vss past the left end
    for offset, net in enumerate(["n1", "n3", "n5"]):
        x = -2.0 - offset
        drawing.stub("bottom", net, x, drawing.channels["top"][net]["y"])
        drawing.stack(x, drawing.channels["top"][net]["y"], 2, 3)
        drawing.channels["top"][net]["xs"].append(x)
    array_tap_y = drawing.channels["bottom"]["vss"]["y"] - 2.0
    tap(drawing, cells["ptap_array"], -6.0, array_tap_y, -5.0, "vss", "bottom")
    drawing.stub("top", "vss", -5.0, drawing.channels["bottom"]["vss"]["y"])

    # Put the switch stubs over the array at 3i or 3i + 2 um. The unit stubs
    # hold 3i + 1 um of the same channel, and a shared column would short them.
    top = 0.0
    for index, bit in enumerate(["t", "0", "1", "2", "3", "4", "5", "6"]):
        device = by_name[f"XMp{bit}"]
        x = 9.0 * index
        stubs = {device["drain"]: x + 3.0, device["source"]: x + 6.0, device["gate"]: x + 5.0}
        top = max(top, switch(drawing, cell_of(device), device, x + 0.27, row, "top", stubs))
    ntap_y = top + 0.6
    tap(drawing, cells["ntap_switch"], -0.2, ntap_y, 8.0, "vref", "top")
    drawing.box(NWELL, -0.6, row - 0.6, 73.2, ntap_y + 1.5)

    # Fill pSD between the switches, since the gaps are under its spacing.
    drawing.box(PSD, 0.09, row - 0.3, 71.91, row + 10.3)

    # nMOS switches
    x = 76.0
    for bit in ["t", "0", "1", "2", "3", "4", "5", "6"]:
        device = by_name[f"XMn{bit}"]
        stubs = {device["drain"]: x + 1.17, device["source"]: x - 0.45, device["gate"]: x + 2.75}
        top = switch(drawing, cell_of(device), device, x, row, "top", stubs)
        x += 4.0
    tap(drawing, cells["ptap_switch"], 74.2, top + 0.6, 74.6, "vss", "top")

    # logic pMOS in one well, then logic nMOS
    x = LOGIC_X
    for device in pmos_logic:
        x += logic_device(drawing, cell_of(device), device, x, row, "top")
    tap(drawing, cells["ntap_logic"], LOGIC_X - 0.5, row + 5.0, x, "vdd", "top")
    drawing.box(NWELL, LOGIC_X - 1.0, row - 0.6, x + 1.0, row + 6.5)
    x += 2.5
    nmos_left = x
    for device in nmos_logic:
        x += logic_device(drawing, cell_of(device), device, x, row, "top")
    tap(drawing, cells["ptap_logic"], nmos_left - 0.5, row + 3.0, x, "vss", "top")

    # injection capacitor under the channel, right of the array
    cap_x, cap_y = 80.0, UNIT_LENGTH - 40.0
    drawing.place(cells["cmim_2p"], cap_x, cap_y)
    cap_stub = 109.0
    drawing.box(METAL[5], cap_stub - 0.5, cap_y + 36.0, cap_stub + 0.5, cap_y + 38.6)
    drawing.stack(cap_stub, cap_y + 38.0, 3, 5)
    drawing.stub("top", "bot", cap_stub, cap_y + 38.0)
    drawing.cell.add(gdstk.Label("qout", (cap_x + 18.2, cap_y + 18.2), layer=TOPMETAL1_TEXT[0],
                                 texttype=TOPMETAL1_TEXT[1]))

    drawing.draw_tracks()

    # port labels on the Metal2 tracks
    for net in PORTS:
        track = drawing.channels["top"][net]
        drawing.cell.add(gdstk.Label(net, (min(track["xs"]), track["y"]),
                                     layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))
    (xmin, ymin), (xmax, ymax) = drawing.cell.bounding_box()
    print(f"layout: wrote {GDS.relative_to(ROOT)}, {xmax - xmin:.1f} um x {ymax - ymin:.1f} um")


if __name__ == "__main__":
    main()
