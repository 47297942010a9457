# ----------------------------------------------------------------------
# template_kit.toml
# Template for the wrong kit.
# ----------------------------------------------------------------------

kit = "nokit"

[grid]
manufacturing = 0.005
metal2_pitch  = 0.48
metal1_pitch  = 0.42
reason        = "Metal2 tracks carry data across a slice; Metal1 and Metal3 tracks are the kit's 0.42 um routing pitch"

[bit_pitch]
tracks = 14
reason = "14 Metal2 tracks (6.72 um) are also 16 Metal1 and Metal3 tracks, so both grids align in every bit"

[slice_width]
reason = "a whole number of Metal2 tracks per cell, the least that the placed devices need, so columns of different widths stay on the track grid; the placer sets it and the build reports it, and an end slice takes the width of the columns it closes"

[fingers]
nmos   = 3.00
pmos   = 1.00
reason = "a device wider than its polarity's limit is folded into equal fingers"

[fingers.reasons]
nmos = "the pull-down lies on its side along the slice, and 3.0 um is the top of the sizing range; the placer does not fold a column"
pmos = "the PMOS row stands between the gate-pad row and the ntap ring, and a 1.0 um finger keeps its drain strip 0.18 um below the ring's Metal1 (M1.b)"

[end_height]
tracks = 3
reason = "three Metal2 tracks hold a closed ptap ring whose pSD hole meets pSD.b (0.31 um)"

[rail]
width  = 0.44
reason = "Metal1 as the kit's rails; each slice draws 0.22 um inside its edge, so abutted or mirrored neighbours make one 0.44 um rail centred on the shared edge"

[spine]
x      = 0.90
width  = 0.40
reason = "Metal3 clock at a fixed x so that it is continuous by abutment; x clears the ring Metal1 by 0.18 um at the Via1 landings of the foot and the precharge gates"

[nwell]
edge   = 3.795
reason = "NMOS below and PMOS above in every slice; 0.24 um above the ptap ring (NW.f) and 0.24 um below the ntap ring (NW.e)"

[ptap_ring]
width  = 0.30
inset  = 0.105
top    = 3.255
pitch  = 0.42
reason = "closed ring around the NMOS area; 0.30 um holds a contact with 0.07 um Activ enclosure (Cnt.c); the 0.105 um inset keeps neighbouring rings 0.21 um apart (Act.b); the top side sits 0.18 um above the tallest NMOS stack (pSD.d)"

[ntap_ring]
width  = 0.30
inset  = 0.24
bottom = 4.035
pitch  = 0.42
reason = "closed ring around the PMOS area; the 0.24 um inset is the NWell enclosure of a well tie at the slice edge (NW.e), where the well ends on a lone slice"

[psd]
tap_overhang     = 0.03
pmos_clearance   = 0.03
reason           = "pSD as a ring over the ptap ring, 0.03 um beyond its Activ (pSD.c1), reaching the slice edges so that neighbours merge; inside the ntap ring a rectangle 0.03 um off its Activ (pSD.d1), so the well ties keep their N+ and the NMOS gates stay clear of pSD (pSD.j)"

[pins]
layer  = "Metal2"
reason = "inputs on the left edge and the output on the right edge, at fixed tracks, so an output abuts the next column's input of the same track"

[pins.tracks]
A = 5
B = 4
C = 3
D = 0
Y = 5

[straps]
metal3_width   = 0.70
metal4_width   = 1.20
vdd_x          = 2.445
vss_from_right = 0.84
reason         = "one VDD and one VSS strap down every column of a stack, at the same place in every slice of the column; each joins its net's rails through a Via1 and Via2 stack at every rail it crosses, and its Metal4 carries the net's pin for the block's grid"

[straps.reasons]
metal3_width   = "two Via1 and Via2 cuts side by side at each rail, 0.22 um apart (Vn.b) with 0.05 um end caps (Vn.c1); Metal3 is vertical in the slices, as the spine"
metal4_width   = "vertical, as the supply pins of the kit's SRAM macros, so that a block's Metal5 or TopMetal1 grid reaches a pin with one via stack per crossing; 1.20 um leaves Metal4 free between the straps for the router's vias onto the inner columns' input pins"
vdd_x          = "measured from the slice's left edge, right of the spine; no slice has Metal2 near its VDD edge, so the landing there meets no wire"
vss_from_right = "measured from the slice's right edge, so that the strap's Metal4 ends 0.24 um inside it; left of the strap the OA211 carries D on track 0 beside its VSS edge, which a Metal2 landing there would short"
