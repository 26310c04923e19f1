# ----------------------------------------------------------------------------
# rules.py  sky130A drawing dimensions used by the generators
# ----------------------------------------------------------------------------
# All values in nm. Magic draws contacts as whole areas and cuts them on
# output, so a contact box here is the cut size and enclosures are painted
# around it.

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

CONTACT          = 170   # licon and mcon cut
DIFF_ENCLOSURE   = 60    # diffusion around a licon
GATE_TO_CONTACT  = 60    # gate edge to licon edge
COLUMN           = DIFF_ENCLOSURE + CONTACT + GATE_TO_CONTACT  # 290, one source or drain
LVT_COLUMN       = 415   # column between lvt and non-lvt gates, lvtn.3b
GATE_EXTENSION   = 130   # poly past the diffusion
POLY_SPACE       = 210
POLY_ENCLOSURE   = 50    # poly around a licon, 80 on the other axis
POLY_END         = 80
BAR              = POLY_END + CONTACT + POLY_END               # 330, gate strap height
BAR_GAP          = 210   # finger end to a strap of the other device
TAP_WIDTH        = 410   # ring diffusion, 120 around the licon
WELL_ENCLOSURE   = 180   # nwell around p diffusion and n tap
MIN_W            = 420
MIN_L            = 150

# ----------------------------------------------------------------------------
# Interconnect
# ----------------------------------------------------------------------------

LI_ENCLOSURE     = 80    # li past a licon along the strip
LI_SPACE         = 170
MCON_PITCH       = 360
M1_COLUMN        = 260   # m1 over a source or drain column
M1_MCON_END      = 60    # m1 past an mcon at a column's end (m1.5)
M1_SPACE         = 140
VIA1             = 260   # Magic's via1 area: 150 cut and 55 around it
VIA1_EXTRA       = 30    # m1 and m2 past the via1 area on one axis
BUS              = 320   # m2 bus height
BUS_PITCH        = 520
RING_LI          = 330
RING_M1          = 290
RING_CLEARANCE   = 300   # inner edge of the ring to any drawn shape
