"""SKY130 GDS layers and the handful of drawing rules the library draws with.

Rule values are the kit deck's (sky130A_mr.drc, rule names in comments); the deck itself checks
every layout, so a wrong number here shows as a DRC error, never as a silent pass.
"""
from __future__ import annotations

# (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20), "prbndry": (235, 4),
    # poly resistors: urpm marks the 2 kohm/sq xhigh_po implant, poly_res (66/13) a resistor body;
    # rpm marks the 300 ohm/sq rppd (high_po), which the ladder must not hold
    "urpm": (79, 20), "poly_res": (66, 13), "rpm": (86, 20),
    # deep n-well: the floor of an isolated p-well (prims.switch)
    "dnwell": (64, 18),
}
# pin (16) and label (5) purposes of the routing layers, read by Magic's GDS input
PIN_PURPOSE = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL_PURPOSE = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

GRID = 0.005  # um, manufacturing grid (offgrid checks)

# cut sizes and enclosures (um); each line names the deck rules it satisfies
CUT = {
    # cut: (size, lower-layer enclosure, lower one-direction enclosure, upper enclosure, upper one-direction)
    "licon": (0.17, 0.12, 0.12, 0.08, 0.08),   # tap encl. 0.12 (licon.7); li.5 0.08
    "mcon": (0.17, 0.0, 0.0, 0.06, 0.06),      # ct.4 li covers; m1.5 0.06 on adjacent edges
    "via1": (0.15, 0.085, 0.085, 0.085, 0.085),  # via.4a/5a 0.055/0.085; m2.4/m2.5 0.055/0.085
    "via2": (0.20, 0.085, 0.085, 0.085, 0.085),  # via2.4 0.04; via2.5/m3.4 0.085/0.065
    "via3": (0.20, 0.09, 0.09, 0.09, 0.09),    # via3.4/5 0.06/0.09; m4.3 0.065
    "via4": (0.80, 0.19, 0.19, 0.31, 0.31),    # via4.1 size; via4.4 met4 0.19; m5.3 0.31
}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20,
             "via4": 0.80}  # licon.2 ct.2 via.2 via2.2 via3.2 via4.2
CUT_LAYERS = {"licon": ("tap", "li"), "mcon": ("li", "met1"), "via1": ("met1", "met2"),
              "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
IMPLANT_ENCLOSURE = 0.125   # nsdm/psdm over tap
NWELL_ENCLOSURE = 0.18      # nwell over n-tap and p-diff

# An isolated p-well: deep n-well under it, an n-well ring over the deep n-well's edge (um). Magic's
# drc(full) names nwell.5a/7 and dnwell.2/3; the mr deck checks the same as nwell.6 and dnwell.1/2.
DNWELL_WIDTH = 3.0            # dnwell.2 (Magic; mr dnwell.1)
DNWELL_SPACE = 6.3            # dnwell.3 (Magic; mr dnwell.2)
NWELL_OVER_DNWELL_OUT = 0.4   # nwell.5a: the n-well ring past the deep n-well's edge, outside
NWELL_OVER_DNWELL_IN = 1.03   # nwell.7 (Magic) / nwell.6 (mr): the ring's hole inside the deep n-well's edge
DNWELL_TO_NWELL = 4.5         # nwell.7: an n-well that is not the ring, from the deep n-well
PTAP_TO_NWELL = 0.13          # diff/tap.11
MV_NTAP_TO_PTAP = 0.76        # diff/tap.20 (+17, 19): a thick-oxide n-tap in an n-well to any p-tap
TAP_REACH = 15.0              # LU.2, LU.2.1: every n-diff within this of a p-tap of its own well
