# ----------------------------------------------------------------------
# syntax.toml
# Cell table with an unclosed inline table.
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[[cell]]
name       = "dg_and3_1"
kind       = "domino"
inputs     = ["A", "B", "C"]
network    = "A*B*C"
keeper     = true
precharged = ["n1"]
layout     = "layout/dg_and3_1.py"

[cell.devices]
pulldown     = { model = "sg13_lv_nmos", w = 1.00, l = 0.13
