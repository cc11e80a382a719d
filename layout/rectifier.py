#----------------------------------------------------------------------
# rectifier.py  fanrect stage and rectifier core layout
#----------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rectifier.py
# -rd gds_folder=FOLDER writes elsewhere than build/gds.

import os

import pya

#----------------------------------------------------------------------
# layers (GDS layer, datatype)
#----------------------------------------------------------------------

GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
TEXT      = 25

#----------------------------------------------------------------------
# floorplan in um
#----------------------------------------------------------------------

# The pump caps abut from stage to stage, so their bottom plates form the
# rf feed themselves. A separate rf bus beside the hold caps added fringe
# and plate-to-plate capacitance at RF, where the L-match is most sensitive.
STAGE_WIDTH  = 33.2
PUMP_SIZE    = 32.0
PUMP_ORIGIN  = (0.6, 0.6)
HOLD_ORIGIN  = (3.6, 48.0)
DIODE_ONE    = (1.5, 38.5)
DIODE_TWO    = (16.5, 38.5)
CHAIN_Y      = 42.92
MID_X        = 14.3
MID_TAP_Y    = 35.5
OUT_TAP      = (27.5, 45.5)
TIE          = (31.0, 39.0)
VSS_BUS      = (74.6, 76.6)

# Pass device fingers, from the kit's pmos PCell for w=32u l=0.3u ng=8
FINGER_PITCH = 0.68
FINGERS      = 8
STRIP_X      = 0.07
GATE_X       = 0.34
ACTIVE_TOP   = 4.0

# Diode-local bars and the well drawn around one diode. The junctions in
# spice/fanrect_stage_wells.spice take their w and l from WELL_BOX, so a
# change of the well must be made there too.
ANODE_BAR    = (-0.62, -0.22)
CATHODE_BAR  = (4.22, 4.62)
BAR_RIGHT    = 9.9
WELL_BOX     = (-0.31, -0.31, 11.64, 4.31)
SELECTOR_A   = (6.6, 0.8)
SELECTOR_B   = (8.6, 2.8)
TAP_ORIGIN   = (10.4, 1.4)
WELL_TRACK_Y = 1.9


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, cell, spec, left, bottom, right, top):
        cell.shapes(self.layer(spec)).insert(pya.DBox(left, bottom, right, top))

    def label(self, cell, spec, text, x, y):
        cell.shapes(self.layer((spec[0], TEXT))).insert(pya.DText(text, x, y))

    def place(self, cell, device, params, x, y):
        # One PCell variant for each placement, as the kit's PCells expect
        variant = self.layout.create_cell(device, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit's library SG13_dev has no PCell {device}")
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        self.place(cell, "via_stack", {"b_layer": bottom, "t_layer": top,
                                       "vn_columns": columns, "vn_rows": rows}, x, y)

    def write(self, cell, path):
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(cell.cell_index())
        self.layout.write(path, options)


#----------------------------------------------------------------------
# body-switched diode
#----------------------------------------------------------------------

def draw_diode(drawing, cell, origin, anode_left, anode_right, cathode_left, cathode_right):
    """Pass PMOS with its selectors and well tap, anode bar below and cathode bar above."""
    ox, oy = origin

    def box(spec, left, bottom, right, top):
        drawing.box(cell, spec, ox + left, oy + bottom, ox + right, oy + top)

    # pass device, xp
    drawing.place(cell, "pmos", {"w": "32u", "l": "0.3u", "ng": "8"}, ox, oy)
    box(GATPOLY, GATE_X, ACTIVE_TOP + 0.18, GATE_X + (FINGERS - 1) * FINGER_PITCH + 0.3, ACTIVE_TOP + 0.48)
    for finger in range(FINGERS):
        gate = GATE_X + finger * FINGER_PITCH
        box(CONT, gate + 0.07, ACTIVE_TOP + 0.25, gate + 0.23, ACTIVE_TOP + 0.41)
    for strip in range(FINGERS + 1):
        left = STRIP_X + strip * FINGER_PITCH
        if strip % 2:
            box(METAL1, left, ACTIVE_TOP, left + 0.16, CATHODE_BAR[0])
        else:
            box(METAL1, left, ANODE_BAR[1], left + 0.16, 0.0)

    # anode and cathode bars
    box(METAL1, anode_left, ANODE_BAR[0], anode_right, ANODE_BAR[1])
    box(METAL1, cathode_left, CATHODE_BAR[0], cathode_right, CATHODE_BAR[1])

    # selector xa, drain at the anode, gate at the cathode
    ax, ay = SELECTOR_A
    drawing.place(cell, "pmos", {"w": "0.3u", "l": "0.5u", "ng": "1"}, ox + ax, oy + ay)
    box(METAL1, ax + 0.95, ANODE_BAR[1], ax + 1.11, ay)
    box(GATPOLY, ax + 0.34, ay + 0.48, ax + 0.84, ay + 0.80)
    box(CONT, ax + 0.51, ay + 0.57, ax + 0.67, ay + 0.73)
    box(METAL1, ax + 0.51, ay + 0.52, ax + 0.67, CATHODE_BAR[0])
    box(METAL1, ax + 0.07, ay + 0.3, ax + 0.23, WELL_TRACK_Y)
    drawing.via(cell, "Metal1", "Metal2", ox + ax + 0.15, oy + WELL_TRACK_Y)

    # selector xb, drain at the cathode, gate at the anode
    bx, by = SELECTOR_B
    drawing.place(cell, "pmos", {"w": "0.3u", "l": "0.5u", "ng": "1"}, ox + bx, oy + by)
    box(METAL1, bx + 0.95, by + 0.3, bx + 1.11, CATHODE_BAR[0])
    box(GATPOLY, bx + 0.34, by - 0.50, bx + 0.84, by - 0.18)
    box(CONT, bx + 0.51, by - 0.43, bx + 0.67, by - 0.27)
    box(METAL1, bx + 0.51, ANODE_BAR[1], bx + 0.67, by - 0.22)
    box(METAL1, bx + 0.07, WELL_TRACK_Y, bx + 0.23, by)
    drawing.via(cell, "Metal1", "Metal2", ox + bx + 0.15, oy + WELL_TRACK_Y)

    # well tap and well track
    tx, ty = TAP_ORIGIN
    drawing.place(cell, "ntap1", {"w": "1u", "l": "1u"}, ox + tx, oy + ty)
    drawing.via(cell, "Metal1", "Metal2", ox + tx + 0.5, oy + WELL_TRACK_Y)
    box(METAL2, ax, WELL_TRACK_Y - 0.15, tx + 0.8, WELL_TRACK_Y + 0.15)

    # one well for the whole diode
    box(NWELL, *WELL_BOX)
    return ox + tx + 0.5, oy + WELL_TRACK_Y


#----------------------------------------------------------------------
# fanrect_stage
#----------------------------------------------------------------------

def draw_stage(drawing):
    cell = drawing.layout.create_cell("fanrect_stage")
    box = lambda spec, *corners: drawing.box(cell, spec, *corners)

    # capacitors, top plate (PLUS) on TopMetal1
    drawing.place(cell, "cmim", {"w": "32u", "l": "32u"}, *PUMP_ORIGIN)
    drawing.place(cell, "cmim", {"w": "26u", "l": "26u"}, *HOLD_ORIGIN)

    # diodes
    one_x, one_y = DIODE_ONE
    two_x, two_y = DIODE_TWO
    well_one = draw_diode(drawing, cell, DIODE_ONE, 0.35 - one_x, BAR_RIGHT, 0.36, MID_X + 0.3 - one_x)
    well_two = draw_diode(drawing, cell, DIODE_TWO, MID_X - 0.3 - two_x, BAR_RIGHT, 0.36, BAR_RIGHT + 3.05)

    # in, from the left edge to diode 1's anode
    anode_y = one_y + sum(ANODE_BAR) / 2
    box(METAL3, 0.0, CHAIN_Y - 0.3, 1.0, CHAIN_Y + 0.3)
    box(METAL3, 0.4, anode_y, 1.0, CHAIN_Y)
    drawing.via(cell, "Metal1", "Metal3", 0.7, anode_y, 2, 1)
    box(METAL2, 0.35, anode_y - 0.15, 1.05, anode_y + 0.15)

    # mid, diode 1's cathode to diode 2's anode and the pump's top plate
    drawing.via(cell, "Metal1", "Metal2", MID_X, CHAIN_Y, 2, 1)
    drawing.via(cell, "Metal1", "Metal2", MID_X, anode_y, 2, 1)
    box(METAL2, MID_X - 0.3, MID_TAP_Y, MID_X + 0.3, CHAIN_Y + 0.1)
    drawing.via(cell, "Metal2", "TopMetal1", MID_X, MID_TAP_Y, 2, 2)
    box(TOPMETAL1, MID_X - 1.5, PUMP_ORIGIN[1] + PUMP_SIZE - 1.0, MID_X + 1.5, MID_TAP_Y + 0.82)

    # out, diode 2's cathode to the right edge and the hold cap's top plate
    out_x = two_x + BAR_RIGHT + 2.7
    tap_x, tap_y = OUT_TAP
    drawing.via(cell, "Metal1", "Metal3", out_x, CHAIN_Y, 2, 1)
    box(METAL2, out_x - 0.35, CHAIN_Y - 0.15, out_x + 0.35, CHAIN_Y + 0.15)
    box(METAL3, tap_x - 0.3, CHAIN_Y - 0.3, STAGE_WIDTH, CHAIN_Y + 0.3)
    box(METAL3, tap_x - 0.3, CHAIN_Y, tap_x + 0.3, tap_y)
    drawing.via(cell, "Metal3", "TopMetal1", tap_x, tap_y, 2, 2)
    box(TOPMETAL1, tap_x - 1.5, tap_y - 0.82, tap_x + 1.5, HOLD_ORIGIN[1] + 1.0)

    # vss bus on the hold cap's bottom plate, and the substrate tie
    box(METAL5, 0.0, VSS_BUS[0], STAGE_WIDTH, VSS_BUS[1])
    tie_x, tie_y = TIE
    bus_y = sum(VSS_BUS) / 2
    drawing.place(cell, "ptap1", {"w": "1u", "l": "1u"}, tie_x, tie_y)
    drawing.via(cell, "Metal1", "Metal4", tie_x + 0.5, tie_y + 0.5, 2, 2)
    box(METAL4, tie_x + 0.2, tie_y + 0.5, tie_x + 0.8, bus_y)
    drawing.via(cell, "Metal4", "Metal5", tie_x + 0.5, bus_y, 2, 2)

    # ports
    ports = {"rf": (METAL5, STAGE_WIDTH / 2, 0.3), "in": (METAL3, 0.3, CHAIN_Y),
             "mid": (METAL2, MID_X, one_y + 1.5), "out": (METAL3, STAGE_WIDTH - 0.3, CHAIN_Y),
             "nw1": (METAL1, *well_one), "nw2": (METAL1, *well_two),
             "vss": (METAL5, STAGE_WIDTH / 2, bus_y)}
    for name, (spec, x, y) in ports.items():
        drawing.label(cell, spec, name, x, y)
    return cell, ports


#----------------------------------------------------------------------
# fanrect_rectifier
#----------------------------------------------------------------------

def draw_rectifier(drawing, stage, stage_ports):
    cell = drawing.layout.create_cell("fanrect_rectifier")

    # three stages in one orientation, each output abutting the next input
    for index in range(3):
        cell.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(index * STAGE_WIDTH, 0.0)))

    # stage 1 input to vss
    bus_y = sum(VSS_BUS) / 2
    drawing.via(cell, "Metal3", "Metal4", 0.4, CHAIN_Y, 2, 2)
    drawing.box(cell, METAL4, 0.1, CHAIN_Y, 0.7, bus_y)
    drawing.via(cell, "Metal4", "Metal5", 0.4, bus_y, 2, 2)

    # ports
    last = 2 * STAGE_WIDTH
    ports = {"rf": stage_ports["rf"], "vss": stage_ports["vss"],
             "vstore": (METAL3, last + STAGE_WIDTH - 0.3, CHAIN_Y),
             "mid1": (METAL2, stage_ports["mid"][1], stage_ports["mid"][2])}
    for index in range(3):
        for well in (1, 2):
            spec, x, y = stage_ports[f"nw{well}"]
            ports[f"nw{2 * index + well}"] = (spec, index * STAGE_WIDTH + x, y)
    for name, (spec, x, y) in ports.items():
        drawing.label(cell, spec, name, x, y)
    return cell


#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------

def main():
    drawing = Drawing()
    stage, stage_ports = draw_stage(drawing)
    rectifier = draw_rectifier(drawing, stage, stage_ports)
    folder = globals().get("gds_folder") or "build/gds"
    os.makedirs(folder, exist_ok=True)
    drawing.write(stage, os.path.join(folder, "fanrect_stage.gds"))
    drawing.write(rectifier, os.path.join(folder, "fanrect_rectifier.gds"))
    area = rectifier.dbbox().area()
    print(f"fanrect_rectifier {rectifier.dbbox().width():.2f} x {rectifier.dbbox().height():.2f} um, {area:.0f} um2")


main()
