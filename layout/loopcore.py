import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

try:
    import gdstk
except ImportError:
    sys.exit(f"layout/loopcore.py: gdstk is missing in {sys.executable} (pip install gdstk==1.0.2)")
try:
    import klayout.db as kdb
except ImportError:
    sys.exit(f"layout/loopcore.py: the klayout module is missing in {sys.executable}")

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/loopcore.gds"
PCELLS = ROOT / "build/layout/loopcore_pcells.gds"

# DEVICE TABLE
# Sizes in um as in the schematic. m is the number of units, ng the fingers of one unit.
# Nets are drain, gate, source and body; names with a dot are inside one block.
DEVICES = {
    # ea: logic inverters
    "ea.MCALP": ("p", 1, 0.5, 1, 1, "ea.CALB", "CAL_H", "VIN", "VIN"),
    "ea.MCALN": ("n", 0.5, 0.5, 1, 1, "ea.CALB", "CAL_H", "VSS", "VSS"),
    "ea.MHLDP": ("p", 1, 0.5, 1, 1, "ea.HOLDB", "HOLD_H", "VIN", "VIN"),
    "ea.MHLDN": ("n", 0.5, 0.5, 1, 1, "ea.HOLDB", "HOLD_H", "VSS", "VSS"),
    # ea: first stage
    "ea.MT": ("p", 4, 2, 30, 1, "ea.TAIL", "PBIAS", "VIN", "VIN"),
    "ea.MP1A": ("p", 50, 2, 1, 5, "S1A", "INP", "ea.TAIL", "VIN"),
    "ea.MP1B": ("p", 50, 2, 1, 5, "S1A", "INP", "ea.TAIL", "VIN"),
    "ea.MP2A": ("p", 50, 2, 1, 5, "S1B", "INN", "ea.TAIL", "VIN"),
    "ea.MP2B": ("p", 50, 2, 1, 5, "S1B", "INN", "ea.TAIL", "VIN"),
    "ea.MLA1": ("n", 10, 2, 1, 2, "S1A", "S1A", "VSS", "VSS"),
    "ea.MLA2": ("n", 10, 2, 1, 2, "S1A", "S1A", "VSS", "VSS"),
    "ea.MLB1": ("n", 10, 2, 1, 2, "S1B", "S1A", "VSS", "VSS"),
    "ea.MLB2": ("n", 10, 2, 1, 2, "S1B", "S1A", "VSS", "VSS"),
    # ea: second stage, adaptive load, Miller switch and hold
    "ea.M2": ("n", 5, 1, 5, 1, "ea.G2D", "S1B", "VSS", "VSS"),
    "ea.M2S": ("n", 40, 0.5, 1, 8, "GATE", "ea.HOLDB", "ea.G2D", "VSS"),
    "ea.ML2": ("p", 4, 2, 40, 1, "GATE", "PBIAS", "VIN", "VIN"),
    "ea.MAN": ("n", 2, 2, 2, 1, "ea.ADP", "NADAPT", "VSS", "VSS"),
    "ea.MAD": ("p", 10, 1, 1, 2, "ea.ADP", "ea.ADP", "VIN", "VIN"),
    "ea.MAO": ("p", 10, 1, 3, 2, "GATE", "ea.ADP", "VIN", "VIN"),
    "ea.MSW": ("n", 20, 0.5, 1, 4, "ea.CMX", "ea.CALB", "S1B", "VSS"),
    "ea.MSWP": ("p", 40, 0.5, 1, 8, "ea.CMX", "CAL_H", "S1B", "ea.CMX"),
    "ea.MSA": ("n", 1, 0.5, 1, 1, "ea.CMX", "CAL_H", "S1A", "VSS"),
    "ea.MHOLD": ("p", 20, 0.5, 1, 4, "GATE", "ea.HOLDB", "VIN", "VIN"),
    # fastpath: enable
    "fast.MENP": ("p", 1, 0.5, 1, 1, "fast.ENB", "EN_H", "VIN", "VIN"),
    "fast.MENN": ("n", 0.5, 0.5, 1, 1, "fast.ENB", "EN_H", "VSS", "VSS"),
    "fast.MOFFN": ("n", 0.5, 0.5, 1, 1, "fast.XN", "fast.ENB", "VSS", "VSS"),
    # fastpath: sense node
    "fast.MBN": ("p", 4, 2, 1, 1, "fast.XRN", "PBIAS", "VIN", "VIN"),
    "fast.MDN": ("n", 1, 2, 10, 1, "fast.XRN", "fast.XRN", "VSS", "VSS"),
    # fastpath: source and sink halves
    "fast.MN1": ("n", 1, 2, 40, 1, "fast.SRC", "fast.XN", "VSS", "VSS"),
    "fast.MSD": ("p", 5, 0.5, 1, 1, "fast.SRC", "fast.SRC", "VIN", "VIN"),
    "fast.MSO": ("p", 5, 0.5, 5, 1, "GATE", "fast.SRC", "VIN", "VIN"),
    "fast.MN2": ("n", 1, 2, 40, 1, "fast.SNK", "fast.XN", "VSS", "VSS"),
    "fast.MKS": ("p", 4, 2, 8, 1, "fast.SNK", "PBIAS", "VIN", "VIN"),
    "fast.MKD": ("n", 2.5, 0.5, 1, 1, "fast.SNK", "fast.SNK", "VSS", "VSS"),
    "fast.MKO": ("n", 2.5, 0.5, 5, 1, "GATE", "fast.SNK", "VSS", "VSS"),
    # trimdac: inverter, unit sinks and steering
    "trim.MCALP": ("p", 1, 0.5, 1, 1, "trim.CALB", "CAL_H", "VIN", "VIN"),
    "trim.MCALN": ("n", 0.5, 0.5, 1, 1, "trim.CALB", "CAL_H", "VSS", "VSS"),
    "trim.U4": ("n", 1, 27, 16, 1, "trim.SINK4", "NBIAS", "VSS", "VSS"),
    "trim.U3": ("n", 1, 27, 8, 1, "trim.SINK3", "NBIAS", "VSS", "VSS"),
    "trim.U2": ("n", 1, 27, 4, 1, "trim.SINK2", "NBIAS", "VSS", "VSS"),
    "trim.U1": ("n", 1, 27, 2, 1, "trim.SINK1", "NBIAS", "VSS", "VSS"),
    "trim.U0": ("n", 1, 27, 1, 1, "trim.SINK0", "NBIAS", "VSS", "VSS"),
    "trim.UF": ("n", 1, 78, 1, 1, "trim.SINKF", "NBIAS", "VSS", "VSS"),
    "trim.S4A": ("n", 1, 0.45, 1, 1, "S1A", "T4", "trim.SINK4", "VSS"),
    "trim.S4B": ("n", 1, 0.45, 1, 1, "S1B", "TB4", "trim.SINK4", "VSS"),
    "trim.S3A": ("n", 1, 0.45, 1, 1, "S1A", "T3", "trim.SINK3", "VSS"),
    "trim.S3B": ("n", 1, 0.45, 1, 1, "S1B", "TB3", "trim.SINK3", "VSS"),
    "trim.S2A": ("n", 1, 0.45, 1, 1, "S1A", "T2", "trim.SINK2", "VSS"),
    "trim.S2B": ("n", 1, 0.45, 1, 1, "S1B", "TB2", "trim.SINK2", "VSS"),
    "trim.S1A": ("n", 1, 0.45, 1, 1, "S1A", "T1", "trim.SINK1", "VSS"),
    "trim.S1B": ("n", 1, 0.45, 1, 1, "S1B", "TB1", "trim.SINK1", "VSS"),
    "trim.S0A": ("n", 1, 0.45, 1, 1, "S1A", "T0", "trim.SINK0", "VSS"),
    "trim.S0B": ("n", 1, 0.45, 1, 1, "S1B", "TB0", "trim.SINK0", "VSS"),
    "trim.SFA": ("n", 1, 0.45, 1, 1, "S1A", "trim.CALB", "trim.SINKF", "VSS"),
    "trim.SFB": ("n", 1, 0.45, 1, 1, "S1B", "CAL_H", "trim.SINKF", "VSS"),
    # limit: enable, replica and cascode, threshold and S1B sink
    "lim.MENP": ("p", 1, 0.5, 1, 1, "lim.ENB", "EN_H", "VIN", "VIN"),
    "lim.MENN": ("n", 0.5, 0.5, 1, 1, "lim.ENB", "EN_H", "VSS", "VSS"),
    "lim.MOFF": ("n", 1, 0.5, 1, 1, "lim.SENSE", "lim.ENB", "VSS", "VSS"),
    "lim.MR": ("p", 5, 0.5, 1, 1, "lim.RD", "GATE", "VIN", "VIN"),
    "lim.MC": ("p", 20, 0.5, 1, 4, "lim.SENSE", "lim.CASC", "lim.RD", "VIN"),
    "lim.MB": ("p", 1, 0.5, 1, 1, "lim.CASC", "lim.CASC", "VOUT", "VIN"),
    "lim.MBN": ("n", 2, 2, 1, 1, "lim.CASC", "NBIAS", "VSS", "VSS"),
    "lim.MTH": ("n", 10, 2, 15, 2, "lim.SENSE", "NBIAS", "VSS", "VSS"),
    "lim.MDX": ("n", 8, 1, 1, 2, "lim.SENSE", "lim.SENSE", "VSS", "VSS"),
    "lim.MS": ("n", 8, 1, 2, 2, "S1B", "lim.SENSE", "VSS", "VSS"),
    # limit: S1B clamp
    "lim.MRP": ("p", 4, 2, 2, 1, "lim.CRP", "PBIAS", "VIN", "VIN"),
    "lim.MRSW": ("p", 4, 0.5, 1, 1, "lim.CREF", "lim.ARMB", "lim.CRP", "VIN"),
    "lim.MRN": ("n", 0.5, 7, 1, 1, "lim.CREF", "lim.CREF", "VSS", "VSS"),
    "lim.MPD": ("p", 1, 0.5, 1, 1, "lim.CSH", "lim.CSH", "lim.CREF", "VIN"),
    "lim.MPN": ("n", 2, 2, 1, 1, "lim.CSN", "NBIAS", "VSS", "VSS"),
    "lim.MCL": ("p", 10, 0.5, 1, 2, "VSS", "lim.CSH", "S1B", "VIN"),
    "lim.MPS": ("n", 1, 0.5, 1, 1, "lim.CSH", "lim.ARM", "lim.CSN", "VSS"),
    "lim.MPU": ("p", 1, 0.5, 1, 1, "lim.CSH", "lim.ARM", "VIN", "VIN"),
    # limit: clamp arming
    "lim.MAN": ("n", 4, 0.5, 1, 1, "lim.ARMN", "lim.SENSE", "VSS", "VSS"),
    "lim.MAP": ("p", 4, 2, 1, 1, "lim.ARMN", "PBIAS", "VIN", "VIN"),
    "lim.MAC": ("p", 2, 0.5, 1, 1, "lim.ARM", "lim.ARMN", "VIN", "VIN"),
    "lim.MAH": ("p", 1, 0.5, 1, 1, "lim.ARMN", "EN_H", "VIN", "VIN"),
    "lim.MCA": ("n", 16, 16, 1, 1, "VSS", "lim.ARM", "VSS", "VSS"),
    "lim.MAD": ("n", 0.5, 10, 1, 1, "lim.ARM", "NBIAS", "VSS", "VSS"),
    "lim.MAE": ("n", 1, 0.5, 1, 1, "lim.ARM", "lim.ENB", "VSS", "VSS"),
    "lim.MIBP": ("p", 1, 0.5, 1, 1, "lim.ARMB", "lim.ARM", "VIN", "VIN"),
    "lim.MIBN": ("n", 0.5, 0.5, 1, 1, "lim.ARMB", "lim.ARM", "VSS", "VSS"),
}

# cap_cmim: w, l, top plate, bottom plate
CAPS = {
    "ea.CM": (48.4, 48.4, "ea.CMX", "GATE"),
    "ea.CFF": (48.4, 48.4, "ea.FFT", "VIN"),
    "fast.CCN": (51.6, 51.6, "VOUT", "fast.XN"),
}

# rhigh: w, l, segments in series, ends
RESISTORS = {
    "fast.RN": (0.5, 110, 2, "fast.XRN", "fast.XN"),
    "ea.RFF": (1, 14.7, 2, "ea.FFT", "S1A"),
}

PORTS = ("VIN VSS INP INN VOUT GATE S1A S1B NBIAS PBIAS NADAPT CAL_H HOLD_H EN_H "
         "T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0").split()

# FLOORPLAN
# Rows from the bottom of each block. An entry is a device, (device, "k/n") for the k-th of n
# near-equal parts of its units, or ("dummy", device) for a one-finger dummy of that device's
# finger, tied to its rail.
BLOCKS = {
    "ea": [
        [("dummy", "ea.MLA1"), "ea.MLA1", "ea.MLB1", "ea.MLB2", "ea.MLA2", ("dummy", "ea.MLA1"), "ea.M2"],
        ["ea.M2S", "ea.MSW", "ea.MSA", "ea.MAN", "ea.MCALN", "ea.MHLDN",
         "ea.MAD", "ea.MAO", "ea.MHOLD", "ea.MCALP", "ea.MHLDP", "ea.MSWP"],
        [("dummy", "ea.MP1A"), "ea.MP1A", "ea.MP2A", ("dummy", "ea.MP1A"), ("ea.ML2", "1/2")],
        [("dummy", "ea.MP1A"), "ea.MP2B", "ea.MP1B", ("dummy", "ea.MP1A"), ("ea.ML2", "2/2")],
        ["ea.MT"],
    ],
    "lim": [
        ["lim.MS", "lim.MDX", ("lim.MTH", "1/2"), "lim.MBN", "lim.MOFF", "lim.MENN"],
        ["lim.MCL", "lim.MPD", "lim.MRP", "lim.MPU", "lim.MAP", "lim.MAC", "lim.MAH"],
        [("lim.MTH", "2/2"), "lim.MRN", "lim.MPN", "lim.MPS"],
        ["lim.MCA", "lim.MAD", "lim.MAN", "lim.MAE", "lim.MIBN"],
        ["lim.MR", "lim.MC", "lim.MB", "lim.MENP", "lim.MRSW", "lim.MIBP"],
    ],
    "trim": [
        "array",
        ["trim.S4A", "trim.S4B", "trim.S3A", "trim.S3B", "trim.S2A", "trim.S2B", "trim.S1A", "trim.S1B",
         "trim.S0A", "trim.S0B", "trim.SFA", "trim.SFB", "trim.MCALN"],
        ["trim.MCALP"],
    ],
    "fast": [
        [("fast.MN1", "1/2"), "fast.MDN", ("fast.MN2", "1/2")],
        [("fast.MN1", "2/2"), ("fast.MN2", "2/2"), "fast.MKD", "fast.MKO", "fast.MENN", "fast.MOFFN"],
        ["fast.MSD", "fast.MSO", "fast.MBN", "fast.MENP", "fast.MKS"],
        ["fast.RN", "ea.RFF"],
    ],
}
# Where each cap goes: over its block, beside the block's last row, or left of the block's lane
CAP_PLACES = {"ea.CM": ("ea", "over"), "ea.CFF": ("fast", "left"), "fast.CCN": ("fast", "beside")}

# LAYERS
ACTIV, POLY, CONT, NSD, M1, PSD, V1, M2, V2, M3, V3, M4, V4, M5 = 1, 5, 6, 7, 8, 14, 19, 10, 29, 30, 49, 50, 66, 67
NWELL, TGO, TV1, TM1 = 31, 44, 125, 126
LABEL = 25

# SPACINGS
GRID = 0.005
PITCH = 0.6  # track and column pitch on Metal2 to Metal4
TRACK = 0.3
GATE_BAR = (0.1, 0.6)  # poly strap above the fingers, from the active's top
TAP_H = 0.62
ROW_GAP = 0.9


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# KIT PCELLS
def pcell_specs():
    """Every distinct device cell that the floorplan needs, keyed by its cell name."""
    specs = {}

    def mos(kind, wf, l, fingers):
        name = f"{kind}mosHV_w{wf:g}_l{l:g}_ng{fingers}".replace(".", "p")
        specs[name] = ("pmosHV" if kind == "p" else "nmosHV", {"w": f"{wf * fingers:g}u", "l": f"{l:g}u", "ng": fingers})
        return name

    for block, rows in BLOCKS.items():
        for row in rows:
            if row == "array":
                for name in ("trim.U4", "trim.UF"):
                    kind, w, l, *_ = DEVICES[name]
                    mos(kind, w, l, 1)
                continue
            for entry in row:
                piece = Piece(entry)
                if piece.kind in "np":
                    mos(piece.kind, piece.wf, piece.l, piece.fingers)
                else:
                    w, l, segments, *_ = RESISTORS[piece.name]
                    specs[piece.cell] = ("rhigh", {"w": f"{w:g}u", "l": f"{l / segments:g}u", "b": 0,
                                                   "NumberOfSegments": segments, "SegmentConnection": "Serial"})
    for name, (w, l, *_) in CAPS.items():
        specs[f"cmim_{w:g}x{l:g}".replace(".", "p")] = ("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    return specs


def make_pcells(specs):
    """Run the kit's PCells once each in KLayout and keep static copies in one GDS."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

    # The kit's library writes and deletes a fixed file name in the temp folder while it loads,
    # so two builds at once (the planted layout faults) break each other. Each load gets its own.
    private = tempfile.mkdtemp(prefix="loopcore_pycells_")
    tempfile.tempdir = private
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    tempfile.tempdir = None
    shutil.rmtree(private, ignore_errors=True)

    layout = kdb.Layout()
    layout.dbu = 0.001
    keep = []
    for name, (pcell, params) in sorted(specs.items()):
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            sys.exit(f"layout/loopcore.py: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        keep.append(cell.cell_index())
    options = kdb.SaveLayoutOptions()
    options.clear_cells()
    for index in keep:
        options.add_cell(index)
    PCELLS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(PCELLS), options)
    return {cell.name: cell for cell in gdstk.read_gds(str(PCELLS)).cells if cell.name in specs}


# DRAWING
class Drawing:
    def __init__(self):
        self.shapes = []
        self.refs = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def ref(self, cell, x, y, rotation=0):
        self.refs.append(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def label(self, text, layer, x, y):
        self.labels.append(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=LABEL))

    def via1(self, x, y):
        self.rect(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.rect(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via3(self, x, y):
        self.rect(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via4(self, x, y):
        self.rect(V4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def hline(self, layer, xa, xb, y, half=0.15):
        """A wire from xa to xb that covers a via at either end."""
        self.rect(layer, min(xa, xb) - half, y - half, max(xa, xb) + half, y + half)

    def pad(self, layer, x, y, half=0.2):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def contacts(self, x0, y0, x1, y1, pitch=0.4):
        """A row or grid of contacts inside a box, centred."""
        nx = max(1, int((x1 - x0 - 0.16) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 0.16) / pitch + 1e-6) + 1)
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(CONT, cx + i * pitch - 0.08, cy + j * pitch - 0.08, cx + i * pitch + 0.08, cy + j * pitch + 0.08)

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate tie (n rows) or an n-well tie (p rows) with its contacts and Metal1."""
        self.rect(ACTIV, x0, y0, x1, y1)
        if kind == "n":
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.rect(M1, x0, y0, x1, y1)


class Piece:
    """One placed part of a device: a MOS PCell of some fingers, a dummy, or a resistor."""

    def __init__(self, entry):
        self.dummy = isinstance(entry, tuple) and entry[0] == "dummy"
        name, part = (entry[1], None) if self.dummy else (entry if isinstance(entry, tuple) else (entry, None))
        self.name = name
        if name in RESISTORS:
            self.kind, self.body = "r", "VSS"
            w, l, segments, *_ = RESISTORS[name]
            self.cell = f"rhigh_w{w:g}_l{l:g}_s{segments}".replace(".", "p")
            return
        self.kind, w, self.l, m, ng, d, g, s, b = DEVICES[name]
        self.wf = w / ng
        if self.dummy:
            rail = "VIN" if self.kind == "p" else "VSS"
            self.fingers, self.nets, self.body, self.units = 1, (rail, rail, rail), rail, 0
        else:
            k, n = map(int, (part or "1/1").split("/"))
            self.units = m * k // n - m * (k - 1) // n
            self.fingers = self.units * ng
            self.nets, self.body = (d, g, s), b
        self.cell = f"{self.kind}mosHV_w{self.wf:g}_l{self.l:g}_ng{self.fingers}".replace(".", "p")

    @property
    def width(self):
        if self.kind == "r":
            return 2.5
        return self.fingers * (self.l + 0.38) + 0.3

    @property
    def height(self):
        return RESISTORS[self.name][1] / RESISTORS[self.name][2] + 0.82 if self.kind == "r" else self.wf

    def strips(self):
        """(x offset of the strip's centre, net) for every source or drain strip, left to right."""
        if self.kind == "r":
            _, _, _, a, b = RESISTORS[self.name]
            return [(0.25, a), (2.25, b)]
        d, _, s = self.nets
        return [(0.15 + k * (self.l + 0.38), s if k % 2 == 0 else d) for k in range(self.fingers + 1)]

    def gates(self):
        """x offsets of the finger centres."""
        return [0.34 + self.l / 2 + k * (self.l + 0.38) for k in range(self.fingers)]


class Channel:
    """Horizontal Metal2 tracks, one a net, fed by Metal1 risers from one side."""

    def __init__(self, from_above):
        self.from_above = from_above
        self.pins = []  # (x, net, y where the riser starts)
        self.order = []
        self.y0 = None

    def add(self, x, net, y):
        self.pins.append((x, net, y))
        if net not in self.order:
            self.order.append(net)

    def nets(self):
        return list(self.order)

    @property
    def height(self):
        return len(self.order) * PITCH + 0.3 if self.order else 0

    def track_y(self, net):
        k = self.order.index(net)
        # The track nearest the devices comes first.
        if self.from_above:
            return self.y0 + self.height - 0.15 - PITCH / 2 - k * PITCH
        return self.y0 + 0.15 + PITCH / 2 + k * PITCH

    def draw(self, out, columns):
        for net in self.order:
            y = self.track_y(net)
            xs = [x for x, n, _ in self.pins if n == net] + [columns[net]]
            out.rect(M2, min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
            out.via2(columns[net], y)
        for x, net, start in self.pins:
            y = self.track_y(net)
            out.rect(M1, x - 0.08, start, x + 0.08, y)
            out.via1(x, y)


class Row:
    def __init__(self, entries):
        self.pieces = [Piece(entry) for entry in entries]
        self.sd = Channel(from_above=True)
        self.gate = Channel(from_above=False)

    def place(self, out, cells, x0, y0, block, placed):
        """Place the pieces from (x0, y0) upwards; returns the top of the row."""
        pieces = self.pieces
        # Horizontal places: wider gaps where the well or its net changes.
        xs, x = [], x0
        for k, piece in enumerate(pieces):
            if k:
                before = pieces[k - 1]
                if before.kind == piece.kind and before.body == piece.body:
                    x += 0.8 if piece.kind != "r" else 1.5
                elif "p" in (before.kind, piece.kind) and before.kind == piece.kind:
                    x += 3.4
                else:
                    x += 2.6
            xs.append(x)
            x += piece.width
        self.x0, self.x1 = x0, x

        # Segments of the tie strip, one for each run of equal well and body.
        segments = []
        for piece, px in zip(pieces, xs):
            key = (piece.kind if piece.kind != "r" else "n", piece.body if piece.kind != "r" else "VSS")
            if segments and segments[-1][0] == key:
                segments[-1][2] = px + piece.width
            else:
                segments.append([key, px, px + piece.width])

        # Pins of the two channels
        for piece, px in zip(pieces, xs):
            body = "VSS" if piece.kind == "r" else piece.body
            primary = (piece.kind if piece.kind != "r" else "n", body) == segments[0][0]
            for dx, net in piece.strips():
                if net != body or not primary:
                    self.sd.add(px + dx, net, None)
            if piece.kind in "np":
                self.gate.add(px + piece.gates()[0], piece.nets[1], piece.wf)

        ytap = y0
        self.sd.y0 = ytap + TAP_H + 0.5
        ydev = self.sd.y0 + self.sd.height + 0.6
        top = max(piece.height for piece in pieces)
        self.gate.y0 = ydev + top + 0.9
        row_top = self.gate.y0 + self.gate.height + ROW_GAP

        # Pins now have their starting heights.
        self.sd.pins = [(x, net, ydev + 0.1) for x, net, _ in self.sd.pins]
        self.gate.pins = [(x, net, ydev + wf + 0.3) for x, net, wf in self.gate.pins]

        # Devices
        for piece, px in zip(pieces, xs):
            if piece.kind == "r":
                out.ref(cells[piece.cell], px, ydev + 0.41)
                for dx, net in piece.strips():
                    out.rect(M1, px + dx - 0.08, ydev, px + dx + 0.08, ydev + 0.2)
                continue
            out.ref(cells[piece.cell], px, ydev)
            placed[piece.name] = placed.get(piece.name, 0) + piece.units
            g0, g1 = piece.gates()[0], piece.gates()[-1]
            yb = ydev + piece.wf
            out.rect(POLY, px + g0 - piece.l / 2, yb + GATE_BAR[0], px + g1 + piece.l / 2, yb + GATE_BAR[1])
            for g in piece.gates():
                out.rect(CONT, px + g - 0.08, yb + 0.27, px + g + 0.08, yb + 0.43)
            out.rect(M1, px + g0 - 0.13, yb + 0.22, px + g1 + 0.13, yb + 0.48)
            # Straps to the rail: straight down to the tie.
            for dx, net in piece.strips():
                if net == piece.body:
                    out.rect(M1, px + dx - 0.08, ytap + 0.3, px + dx + 0.08, ydev + 0.1)

        # Ties, wells and implants
        for (kind, body), sx0, sx1 in segments:
            out.tap(kind, sx0, ytap, sx1, ytap + TAP_H)
            if kind == "p":
                out.rect(NWELL, sx0 - 0.62, ytap - 0.62, sx1 + 0.62, ydev + top + 0.62)
                out.rect(PSD, sx0 - 0.18, ydev - 0.4, sx1 + 0.18, ydev + top + 0.4)
            if (kind, body) == segments[0][0]:
                block.rails.append((body, ytap + TAP_H / 2, sx0))
            elif body not in self.sd.order:
                sys.exit(f"layout/loopcore.py: the tie of {body} in a row has no strip of its own net to reach it")
        self.ytap = ytap
        self.top = row_top
        return row_top


class Array:
    """The trim DAC's unit sinks: one row of vertical units, dummies at both ends."""

    PITCH = 2.0

    def __init__(self):
        order = []
        count = sum(DEVICES[f"trim.U{bit}"][3] for bit in range(5))
        # Binary ruler order: every bit is centred on the middle unit.
        for i in range(1, count + 1):
            zeros = (i & -i).bit_length() - 1
            order.append(f"trim.U{4 - zeros}")
        self.order = order
        self.channel = Channel(from_above=False)
        for name in order:
            self.channel.add(0, DEVICES[name][5], None)
        self.channel.add(0, DEVICES["trim.UF"][5], None)
        self.channel.pins = []

    def place(self, out, cells, x0, y0, block, placed):
        unit_cell = cells[pcell_name("trim.U4")]
        frac_cell = cells[pcell_name("trim.UF")]
        length = DEVICES["trim.U4"][2]
        frac = DEVICES["trim.UF"][2]
        if len({DEVICES[f"trim.U{bit}"][2] for bit in range(5)}) > 1 or frac < length:
            sys.exit("layout/loopcore.py: the array wants one l for every unit and a longer fractional unit")
        ytap = y0
        ya = ytap + TAP_H + 0.35
        gate_y = ya + 0.34 + length - 0.45
        x = x0 + 1.2

        units = [("dummy", length)] + [(name, length) for name in self.order] + [("dummy", length), ("tie", None), ("trim.UF", frac), ("dummy", frac)]
        for name, l in units:
            if name == "tie":
                # Tie column beside the fractional unit, which is too long for the ends alone.
                out.tap("n", x + 0.1, ytap + TAP_H, x + 0.6, ya + frac + 0.68)
                x += 1.3
                continue
            cell = unit_cell if l == length else frac_cell
            out.ref(cell, x + 1.0, ya, rotation=math.pi / 2)
            drain_y = ya + l + 0.45
            # Gate tab to the right, at one height for every unit.
            out.rect(POLY, x + 1.0, gate_y - 0.25, x + 1.61, gate_y + 0.45)
            out.rect(CONT, x + 1.38, gate_y - 0.08, x + 1.54, gate_y + 0.08)
            # Source straight down to the tie
            out.rect(M1, x + 0.35, ytap + 0.3, x + 0.65, ya + 0.23)
            if name == "dummy":
                out.rect(M1, x + 1.33, ytap + 0.3, x + 1.59, gate_y + 0.13)
                out.rect(M1, x + 0.9, drain_y, x + 1.59, drain_y + 0.16)
                out.rect(M1, x + 1.33, gate_y, x + 1.59, drain_y + 0.16)
            else:
                out.rect(M1, x + 1.315, gate_y - 0.13, x + 1.605, gate_y + 0.5)
                out.via1(x + 1.46, gate_y + 0.33)
                self.channel.pins.append((x + 0.5, DEVICES[name][5], drain_y))
                placed[name] = placed.get(name, 0) + 1
                block.nbias_x.append(x + 1.46)
            x += self.PITCH
        self.x0, self.x1 = x0, x
        # Top tie over the long units, with contacts between the drain risers
        yt = ya + length + 0.68 + 0.35
        tie_x0, tie_x1 = x0 + 1.2, x0 + 1.2 + (len(self.order) + 2) * self.PITCH - 0.6
        out.rect(ACTIV, tie_x0, yt, tie_x1, yt + 0.5)
        out.rect(PSD, tie_x0 - 0.1, yt - 0.1, tie_x1 + 0.1, yt + 0.6)
        for k in range(len(self.order) + 2):
            cx = tie_x0 + k * self.PITCH + 1.5
            if cx + 0.2 > tie_x1:
                continue
            out.rect(CONT, cx - 0.08, yt + 0.17, cx + 0.08, yt + 0.33)
            out.rect(M1, cx - 0.13, yt + 0.07, cx + 0.13, yt + 0.43)
        # Bottom tie under every unit
        out.tap("n", x0 + 1.2, ytap, x - 0.2, ytap + TAP_H)
        block.rails.append(("VSS", ytap + TAP_H / 2, x0 + 1.2))
        # Gate line on Metal2 across the units, to NBIAS in the lane
        block.nbias_y = gate_y + 0.33
        self.channel.y0 = ya + frac + 0.68 + 1.0
        self.top = self.channel.y0 + self.channel.height + ROW_GAP
        return self.top


def pcell_name(device):
    kind, w, l, m, ng, *_ = DEVICES[device]
    return f"{kind}mosHV_w{w / ng:g}_l{l:g}_ng{ng}".replace(".", "p")


class Block:
    def __init__(self, name, rows):
        self.name = name
        self.rows = [Array() if row == "array" else Row(row) for row in rows]
        self.rails = []  # (net, y, x where the tie starts)
        self.nbias_x = []
        self.nbias_y = None
        self.columns = {}
        self.spans = {}

    def channels(self):
        for row in self.rows:
            if isinstance(row, Array):
                yield row.channel
            else:
                yield row.sd
                yield row.gate

    def nets(self):
        found = {"VSS", "VIN"}
        for row in self.rows:
            if isinstance(row, Row):
                for piece in row.pieces:
                    if piece.kind == "r":
                        found.update(RESISTORS[piece.name][3:5])
                    else:
                        found.update(piece.nets)
                        found.add(piece.body)
            else:
                found.update(row.channel.order)
                found.add("NBIAS")
        for cap, (block, _) in CAP_PLACES.items():
            if block == self.name:
                found.update(CAPS[cap][2:4])
        return found


def widen(span, y):
    return (y, y) if span is None else (min(span[0], y), max(span[1], y))


def build():
    specs = pcell_specs()
    cells = make_pcells(specs)
    out = Drawing()
    blocks = [Block(name, rows) for name, rows in BLOCKS.items()]
    count = {}
    for block in blocks:
        for net in block.nets():
            count[net] = count.get(net, 0) + 1
    band = sorted(net for net, n in count.items() if n > 1)
    band.sort(key=lambda net: (net not in ("VSS", "VIN"), net))

    ring_in = 1.5  # clearance inside the ring
    ring_x0, ring_y0 = 0.0, 0.0
    band_y0 = ring_y0 + 1.0 + ring_in
    band_y = {net: band_y0 + 0.3 + k * PITCH for k, net in enumerate(band)}
    rows_y0 = band_y0 + len(band) * PITCH + 1.5

    x = ring_x0 + 1.0 + ring_in
    placed = {}
    for block in blocks:
        nets = sorted(block.nets(), key=lambda net: (net not in ("VSS", "VIN"), net))
        for k, net in enumerate(nets):
            block.columns[net] = x + 0.3 + k * PITCH
        block.lane_x0 = x
        lane_end = x + len(nets) * PITCH + 0.8
        y = rows_y0
        block.x0 = lane_end
        for row in block.rows:
            y = row.place(out, cells, lane_end + 0.62, y, block, placed)
        block.x1 = max(row.x1 for row in block.rows)
        block.top = y
        x = block.x1 + 3.0

    # Every unit of the table exactly once
    for name, (_, _, _, m, *_) in DEVICES.items():
        if placed.get(name) != m:
            sys.exit(f"layout/loopcore.py: the floorplan places {placed.get(name, 0)} units of {name}, the table has {m}")

    # Tracks, rails and columns
    for block in blocks:
        span = {}

        def reach(net, y):
            lo, hi = span.get(net, (y, y))
            span[net] = (min(lo, y), max(hi, y))

        for channel in block.channels():
            channel.draw(out, block.columns)
            for net in channel.order:
                reach(net, channel.track_y(net))
        for net, y, sx in block.rails:
            cx = block.columns[net]
            out.rect(M1, cx - 0.3, y - TAP_H / 2, sx + 0.2, y + TAP_H / 2)
            out.via1(cx, y)
            out.pad(M2, cx, y, 0.25)
            out.via2(cx, y)
            reach(net, y)
        if block.nbias_y is not None:
            cx = block.columns["NBIAS"]
            out.rect(M2, cx - 0.15, block.nbias_y - 0.15, max(block.nbias_x) + 0.15, block.nbias_y + 0.15)
            out.via2(cx, block.nbias_y)
            reach("NBIAS", block.nbias_y)
        for net in band:
            if net in block.columns:
                reach(net, band_y[net])
        block.spans = span

    # Capacitors: the Miller cap over the amplifier, the coupling caps beside the resistors
    boxes = [(row.x0, row.x1, row.top) for block in blocks for row in block.rows]
    cap_y = {}
    for cap, (w, l, top_net, bottom_net) in CAPS.items():
        name, where = CAP_PLACES[cap]
        block = next(b for b in blocks if b.name == name)
        cx0 = {"over": block.x0 + 4.0, "beside": block.rows[-1].x1 + 4.0, "left": block.lane_x0 - 3.0 - w}[where]
        cy0 = max(top for bx0, bx1, top in boxes if bx0 < cx0 + w + 2.0 and bx1 > cx0 - 2.0) + 2.0
        out.ref(cells[f"cmim_{w:g}x{l:g}".replace(".", "p")], cx0, cy0)
        boxes.append((cx0 - 0.6, cx0 + w + 0.6, cy0 + l + 1.6))
        cap_y[cap] = (cx0, cy0, w, l)

    # Plates to the lane, through Metal4 under the caps
    stub = {}
    for cap, (cx0, cy0, w, l) in cap_y.items():
        _, _, top_net, bottom_net = CAPS[cap]
        block = next(b for b in blocks if b.name == CAP_PLACES[cap][0])
        offset = stub.get(block.name, 0)
        near = 1 if block.lane_x0 < cx0 else -1  # the plate edge towards the lane
        edge = cx0 if near == 1 else cx0 + w
        # bottom plate
        y = cy0 + 2.0 + offset
        col = block.columns[bottom_net]
        out.hline(M4, col, edge + near * 1.8, y)
        out.via3(col, y)
        out.via4(edge + near * 1.8, y)
        block.spans[bottom_net] = widen(block.spans.get(bottom_net), y)
        # top plate: a TopMetal1 tab to a TopVia1 left of the bottom plate
        yt = cy0 + 6.0 + offset
        tv = edge - near * 1.8
        out.rect(TM1, tv - near * 1.0, yt - 1.0, edge + near * 1.0, yt + 1.0)
        out.rect(TV1, tv - 0.21, yt - 0.21, tv + 0.21, yt + 0.21)
        out.rect(M5, tv - 0.4, yt - 0.4, tv + 0.4, yt + 0.4)
        out.via4(tv, yt)
        col = block.columns[top_net]
        out.hline(M4, col, tv, yt)
        out.pad(M4, tv, yt, 0.2)
        out.via3(col, yt)
        block.spans[top_net] = widen(block.spans.get(top_net), yt)
        stub[block.name] = offset + 10.0

    for block in blocks:
        for net, (lo, hi) in block.spans.items():
            cx = block.columns[net]
            out.rect(M3, cx - 0.15, lo - 0.15, cx + 0.15, max(hi + 0.15, lo + 0.45))

    # Band of Metal4 tracks joining the blocks
    for net in band:
        xs = [b.columns[net] for b in blocks if net in b.columns]
        y = band_y[net]
        out.rect(M4, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        for cx in xs:
            out.via3(cx, y)

    # Ring of substrate ties
    x_max = max(max(b.x1 for b in blocks), max(cx0 + w for cx0, cy0, w, l in cap_y.values()) + 0.6) + ring_in
    y_max = max(max(b.top for b in blocks), max(cy0 + l for cx0, cy0, w, l in cap_y.values()) + 0.6) + ring_in
    rx0, ry0, rx1, ry1 = ring_x0, ring_y0, x_max + 1.0, y_max + 1.0
    for a in ((rx0, ry0, rx1, ry0 + 1.0), (rx0, ry1 - 1.0, rx1, ry1), (rx0, ry0 + 1.0, rx0 + 1.0, ry1 - 1.0), (rx1 - 1.0, ry0 + 1.0, rx1, ry1 - 1.0)):
        out.rect(ACTIV, *a)
        out.rect(M1, *a)
    out.rect(PSD, rx0 - 0.1, ry0 - 0.1, rx1 + 0.1, ry0 + 1.1)
    out.rect(PSD, rx0 - 0.1, ry1 - 1.1, rx1 + 0.1, ry1 + 0.1)
    out.rect(PSD, rx0 - 0.1, ry0 - 0.1, rx0 + 1.1, ry1 + 0.1)
    out.rect(PSD, rx1 - 1.1, ry0 - 0.1, rx1 + 0.1, ry1 + 0.1)
    out.contacts(rx0 + 0.2, ry0 + 0.2, rx1 - 0.2, ry0 + 0.8)
    out.contacts(rx0 + 0.2, ry1 - 0.8, rx1 - 0.2, ry1 - 0.2)
    out.contacts(rx0 + 0.2, ry0 + 1.2, rx0 + 0.8, ry1 - 1.2)
    out.contacts(rx1 - 0.8, ry0 + 1.2, rx1 - 0.2, ry1 - 1.2)
    for block in blocks:
        cx = block.columns["VSS"]
        lo, hi = block.spans["VSS"]
        out.rect(M3, cx - 0.15, ry0 + 0.3, cx + 0.15, lo)
        out.via2(cx, ry0 + 0.5)
        out.pad(M2, cx, ry0 + 0.5, 0.25)
        out.via1(cx, ry0 + 0.5)
    out.rect(TGO, rx0 - 0.4, ry0 - 0.4, rx1 + 0.4, ry1 + 0.4)

    # Port labels
    # A port that no device reaches still gets its pin, on a pad above the ring, so that a
    # drawing with that port left open (a planted wiring fault) extracts with the port open.
    open_x = rx0 + 2.0
    for port in PORTS:
        holders = [b for b in blocks if port in b.columns]
        if port in band:
            out.label(port, M4, min(b.columns[port] for b in holders), band_y[port])
        elif holders:
            lo, hi = holders[0].spans[port]
            out.label(port, M3, holders[0].columns[port], (lo + hi) / 2)
        else:
            out.rect(M3, open_x - 0.5, ry1 + 1.0, open_x + 0.5, ry1 + 2.0)
            out.label(port, M3, open_x, ry1 + 1.5)
            open_x += 2.0

    library = gdstk.Library("loopcore", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("loopcore")
    for cell in cells.values():
        library.add(cell)
    for shape in out.shapes:
        top.add(shape)
    for ref in out.refs:
        top.add(ref)
    for text in out.labels:
        top.add(text)
    library.add(top)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    width, height = rx1 - rx0, ry1 - ry0
    print(f"wrote {OUT.relative_to(ROOT)}: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    build()
