# =============================================================================
# dac_array.py  --  drawn unit array of the current DAC
# =============================================================================

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# One character a site, top row first: 0 to 6 a unit of that bit, M a master
# unit, D a shorted dummy (the ring and the spare site of the core).  Every
# active site and its partner across the core's centre hold the same symbol,
# so the master and bits 1 to 6 have their centroid at the centre.  Bit 0
# sits beside the centre, across from the spare.  Each bit's units are
# dealt out from the centre outwards in proportion to its weight, so every
# bit also sees the same mean square distance from the centre.

PLACEMENT = """
DDDDDDDDDDDDDD
D645M56M656MMD
D5M6456566466D
D6M645M66M565D
D6M6MMM654M63D
DM362M6536MM4D
D653665MM46M5D
D266546D66516D
D615660645662D
D5M64MM566356D
D4MM6356M263MD
D36M456MMM6M6D
D565M66M546M6D
D6646656546M5D
DMM656M65M546D
DDDDDDDDDDDDDD
"""

# -----------------------------------------------------------------------------
# Site, all sizes in um
# -----------------------------------------------------------------------------
# A site is 11.0 um by 7.9 um.  From the bottom up it holds the Metal2
# tracks of its row, the cascode (1 / 0.8) under the drain end of the unit
# source (0.72 / 8.6), and the row's ntap strip with its Metal1 rail.  Three
# Metal1 stubs run down every site into the tracks (source gate, cascode
# gate, cascode drain), and one Via1 on each picks the net, so every site
# carries the same metal.

SITE_X, SITE_Y = 11.0, 7.9
SOURCE_AT  = (0.30, 6.40)              # the source's Activ, lower left
CASCODE_AT = (9.28, 4.90)              # its source contacts under the source's drain
STUB_BOTTOM = 0.20
STUB_WIDTH  = 0.26

SOURCE_GATE_X   = 4.94                 # stub centres
CASCODE_GATE_X  = 10.02
CASCODE_DRAIN_X = 10.61

TRACK_FIRST, TRACK_PITCH, TRACK_WIDTH = 0.25, 0.42, 0.20
TRACKS = ["BIT0", "BIT1", "BIT2", "BIT3", "BIT4", "BIT5", "BIT6", "VDD", "VBP", "VBPC"]

TAP_BOTTOM, TAP_TOP   = 7.50, 7.86     # ntap Activ of the row
RAIL_BOTTOM, RAIL_TOP = 7.53, 7.83     # Metal1 rail over it
TAP_CONTACT_Y = 7.68                   # centre of the tap's contacts

# Source gate, cascode gate and drain of each kind of site
WIRING = {"M": ("VBP", "VBPC", "VBP"), "D": ("VDD", "VDD", "VDD")}
WIRING.update({str(bit): ("VBP", "VBPC", f"BIT{bit}") for bit in range(7)})

PORTS = ["VDD", "VBP", "VBPC", "BIT0", "BIT1", "BIT2", "BIT3", "BIT4", "BIT5", "BIT6"]

# Ring and risers
RING_WIDTH = 0.36
RING_GAP   = 0.30                      # from the site grid to the ring's Activ
WELL_MARGIN = 0.40
RISER_X, RISER_PITCH, RISER_WIDTH = -1.50, 0.60, 0.30
PIN_BOTTOM, PIN_HEIGHT = -2.00, 0.50

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_array")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
          "Metal3.label": (30, 25), "pSD": (14, 0), "NWell": (31, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(left, bottom, right, top_edge))


def contact(name, x, y, size):
    half = size / 2
    box(name, x - half, y - half, x + half, y + half)


# -----------------------------------------------------------------------------
# Sites
# -----------------------------------------------------------------------------

rows = PLACEMENT.split()[::-1]
columns = len(rows[0])
if any(len(row) != columns for row in rows) or set("".join(rows)) - set(WIRING):
    sys.exit("dac_array.py: the placement table is not rectangular or has an unknown symbol")

# The kit's PCells, each drawn once and placed at every site.
source = layout.create_cell("pmos", "SG13_dev", {"w": "0.72u", "l": "8.6u", "ng": "1"})
cascode = layout.create_cell("pmos", "SG13_dev", {"w": "1u", "l": "0.8u", "ng": "1"})

track_end = {}
vias = []

for row, symbols in enumerate(rows):
    for column, symbol in enumerate(symbols):
        x, y = column * SITE_X, row * SITE_Y

        # devices
        for device, (dx, dy) in ((source, SOURCE_AT), (cascode, CASCODE_AT)):
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x + dx, y + dy)))

        # source gate contact, below the gate
        box("GatPoly", x + 4.79, y + 5.83, x + 5.09, y + 6.30)
        contact("Cont", x + SOURCE_GATE_X, y + 5.98, 0.16)

        # cascode gate contact, below the gate
        box("GatPoly", x + 9.87, y + 4.33, x + 10.17, y + 4.80)
        contact("Cont", x + CASCODE_GATE_X, y + 4.48, 0.16)

        # stubs into the tracks
        half = STUB_WIDTH / 2
        box("Metal1", x + SOURCE_GATE_X - half, y + STUB_BOTTOM, x + SOURCE_GATE_X + half, y + 6.11)
        box("Metal1", x + CASCODE_GATE_X - half, y + STUB_BOTTOM, x + CASCODE_GATE_X + half, y + 4.61)
        box("Metal1", x + CASCODE_DRAIN_X - half, y + STUB_BOTTOM, x + CASCODE_DRAIN_X + half, y + 4.95)

        # source drain to cascode source, and source to the rail
        box("Metal1", x + 9.35, y + 5.90, x + 9.51, y + 6.40)
        box("Metal1", x + 0.37, y + 7.12, x + 0.53, y + RAIL_BOTTOM + 0.05)
        if symbol == "D":
            box("Metal1", x + 9.35, y + 7.12, x + 9.51, y + RAIL_BOTTOM + 0.05)

        # one Via1 on each stub picks its net
        for stub_x, net in zip((SOURCE_GATE_X, CASCODE_GATE_X, CASCODE_DRAIN_X), WIRING[symbol]):
            track_end[row, net] = x + stub_x + 0.20
            vias.append((x + stub_x, y + TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH + TRACK_WIDTH / 2))

for via_x, via_y in vias:
    contact("Via1", via_x, via_y, 0.19)

# -----------------------------------------------------------------------------
# Ntap strips and ring
# -----------------------------------------------------------------------------
# The PCells' pSD of a cascode and of the next site's source come 0.18 um
# apart (pSD.b), so each row gets one pSD strip over all its devices.
# The ring alone leaves the core up to 70 um from a tie, and LU.a allows
# 20 um, so every row also carries its own ntap strip under its VDD rail.

width, height = columns * SITE_X, len(rows) * SITE_Y
outer = db.DBox(-RING_GAP - RING_WIDTH, -RING_GAP - RING_WIDTH, width + RING_GAP + RING_WIDTH, height + RING_GAP + RING_WIDTH)
inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
for name in ("Activ", "Metal1"):
    top.shapes(layer[name]).insert(ring)

for row in range(len(rows)):
    y = row * SITE_Y
    box("pSD", SOURCE_AT[0] - 0.18, y + CASCODE_AT[1] - 0.30, width - SITE_X + CASCODE_AT[0] + 1.66, y + SOURCE_AT[1] + 1.02)
    box("Activ", outer.left, y + TAP_BOTTOM, outer.right, y + TAP_TOP)
    box("Metal1", outer.left, y + RAIL_BOTTOM, outer.right, y + RAIL_TOP)
    for step in range(int(width)):
        contact("Cont", 0.5 + step, y + TAP_CONTACT_Y, 0.16)

middle = RING_WIDTH / 2
for step in range(int(height) + 1):
    for ring_x in (outer.left + middle, outer.right - middle):
        contact("Cont", ring_x, outer.bottom + middle + step, 0.16)
for step in range(1, int(width)):
    for ring_y in (outer.bottom + middle, outer.top - middle):
        contact("Cont", step, ring_y, 0.16)

box("NWell", outer.left - WELL_MARGIN, outer.bottom - WELL_MARGIN, outer.right + WELL_MARGIN, outer.top + WELL_MARGIN)

# -----------------------------------------------------------------------------
# Metal2 tracks along the rows, Metal3 risers down the left edge
# -----------------------------------------------------------------------------
# A track ends just past the last site that it serves, which keeps the bit
# lines light.  VDD runs on to the ring at both ends.

risers = {net: RISER_X - index * RISER_PITCH for index, net in enumerate(PORTS)}
track_left = min(risers.values()) - RISER_WIDTH / 2 - 0.10
riser_top = {}

for (row, net), right in sorted(track_end.items()):
    bottom = row * SITE_Y + TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH
    if net == "VDD":
        right = outer.right
        for ring_x in (outer.left + middle, outer.right - middle):
            contact("Via1", ring_x, bottom + TRACK_WIDTH / 2, 0.19)
    box("Metal2", track_left, bottom, right, bottom + TRACK_WIDTH)
    contact("Via2", risers[net], bottom + TRACK_WIDTH / 2, 0.19)
    riser_top[net] = max(riser_top.get(net, PIN_BOTTOM), bottom + TRACK_WIDTH + 0.05)

# -----------------------------------------------------------------------------
# Pins, on Metal3 at the bottom edge
# -----------------------------------------------------------------------------

for net in PORTS:
    left, right = risers[net] - RISER_WIDTH / 2, risers[net] + RISER_WIDTH / 2
    box("Metal3", left, PIN_BOTTOM, right, riser_top.get(net, PIN_BOTTOM + PIN_HEIGHT))
    box("Metal3.pin", left, PIN_BOTTOM, right, PIN_BOTTOM + PIN_HEIGHT)
    top.shapes(layer["Metal3.label"]).insert(db.DText(net, db.DTrans(risers[net], PIN_BOTTOM + PIN_HEIGHT / 2)))

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac_array.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
