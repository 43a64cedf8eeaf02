# ---------------------------------------------------------------------------
# schgen.py  writes xschem schematics from device lists
# ---------------------------------------------------------------------------
"""Leaf-cell schematics are typed out by short scripts beside them.

A device goes on the next grid slot, or at given coordinates. Its pins
carry net labels, except the nets that the script draws as wires; each
wired net carries one label of its own. A text beside each device gives
its size reason.
"""

import os
import re
import sys
from pathlib import Path

PR = "sky130_fd_pr"
STDCELLS = "sky130_stdcells"
DEVICES_PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH_X = 320
PITCH_Y = 140
COLUMNS = 6


def _symbol_pins(symbol):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem" / symbol
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


class Schematic:
    def __init__(self, name, generator):
        self.name = name
        self.generator = generator
        self.lines = []
        self.device_order = None
        self.slot = 0
        self.ports = []
        self.wired = set()
        self.port_x = -200

    # placement
    def _place(self):
        x = 200 + (self.slot % COLUMNS) * PITCH_X
        y = 200 + (self.slot // COLUMNS) * PITCH_Y
        self.slot += 1
        return x, y

    def _label(self, x, y, net, flip=0):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(self.lines)} lab={net}}}")

    # wires
    def wire(self, net, *points):
        """A run of segments through the points, each corner a wire end."""
        self.wired.add(net)
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def net_label(self, net, x, y, flip=0):
        """The one label of a wired net, on a wire end."""
        self._label(x, y, net, flip)

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    # ports, in subcircuit order
    def port(self, net, direction="inout"):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        x, y = self.port_x, 100 + 40 * len(self.ports)
        self.ports.append(net)
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name=p{len(self.ports)} lab={net} sim_pinnumber={len(self.ports)}}}")

    def ports_from(self, text, direction="inout"):
        for net in text.split():
            self.port(net, direction)

    # kit transistors
    def mos(self, model, name, d, g, s, b, w, l, note, nf=1, at=None, flip=False):
        """Place a kit transistor; returns its pin positions."""
        x, y = at if at else self._place()
        params = (f"name={name} W={w} L={l} nf={nf} mult=1 "
                  "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
                  "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                  "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
                  "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                  "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" "
                  f"sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        self.lines.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 {int(flip)} {{{params}}}")
        pins = {}
        for pin, net in zip("DGSB", (d, g, s, b)):
            px, py = DEVICES_PINS[model][pin]
            pins[pin] = (x - px if flip else x + px, y + py)
            if net not in self.wired:
                self._label(*pins[pin], net, int((pin != "G") != bool(flip)))
        if at:
            # Mirrored devices face their neighbours across the middle, so
            # their notes go one line lower to keep the two apart.
            self.lines.append(f"T {{{name}: {note}}} {x - 150 if flip else x + 35} {y + (52 if flip else 34)} "
                              "0 0 0.16 0.16 {}")
        else:
            self.lines.append(f"T {{{note}}} {x + 40} {y + 34} 0 0 0.18 0.18 {{}}")
        return pins

    def nmos(self, name, d, g, s, w, l, note, b="VSS", nf=1, at=None, flip=False):
        return self.mos("nfet_01v8", name, d, g, s, b, w, l, note, nf, at, flip)

    def pmos(self, name, d, g, s, w, l, note, b="VDD", nf=1, at=None, flip=False):
        return self.mos("pfet_01v8", name, d, g, s, b, w, l, note, nf, at, flip)

    # kit standard cells
    def cell(self, kind, name, note="", vdd="VDD", vss="VSS", **pins):
        symbol = f"{STDCELLS}/{kind}.sym"
        x, y = self._place()
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={name} VGND={vss} VNB={vss} VPB={vdd} VPWR={vdd} "
            "prefix=sky130_fd_sc_hd__ }")
        for pin, (px, py) in _symbol_pins(symbol).items():
            if pin not in pins:
                raise ValueError(f"{self.name}: {name} ({kind}) pin {pin} unconnected")
            self._label(x + px, y + py, pins.pop(pin))
        if pins:
            raise ValueError(f"{self.name}: {name} ({kind}) has no pin {', '.join(pins)}")
        if note:
            self.lines.append(f"T {{{note}}} {x - 40} {y + 40} 0 0 0.18 0.18 {{}}")

    def ordered_lines(self):
        """Device instances in device_order where one is given, every other line in place.

        xschem netlists instances in file order, and ngspice draws each
        device's mismatch in netlist order, so a redrawn cell keeps the order
        of its first netlist to keep every fixed-seed sample the same draw.
        """
        if not self.device_order:
            return self.lines
        slots = [n for n, line in enumerate(self.lines) if line.startswith(f"C {{{PR}/")]
        names = [re.search(r"\bname=(\w+)", self.lines[n]).group(1) for n in slots]
        if sorted(names) != sorted(self.device_order):
            raise ValueError(f"{self.name}: device order {self.device_order} does not match devices {names}")
        by_name = dict(zip(names, (self.lines[n] for n in slots)))
        lines = list(self.lines)
        for slot, name in zip(slots, self.device_order):
            lines[slot] = by_name[name]
        return lines

    def write(self, folder):
        text = HEADER + (f"T {{{self.name}: generated by {self.generator}, do not edit}} "
                         f"{self.port_x} 20 0 0 0.3 0.3 {{}}\n")
        text += "\n".join(self.ordered_lines()) + "\n"
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(text)
        return path


def main(build):
    """Run a cell script's build(schematic) and write its .sch beside it."""
    script = Path(sys.argv[0])
    sch = Schematic(script.stem, f"cells/{script.name}")
    build(sch)
    sch.write(script.parent)
