# ----------------------------------------------------------------------
# and3_bare.toml
# AND3 record without keeper and without n1 precharge.
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[[cell]]
name       = "dg_and3_1"
kind       = "domino"
inputs     = ["A", "B", "C"]
network    = "A*B*C"
keeper     = false
precharged = []
layout     = "layout/dg_and3_1.py"

[cell.devices]
pulldown     = { model = "sg13_lv_nmos", w = 1.00, l = 0.13 }
foot         = { model = "sg13_lv_nmos", w = 1.00, l = 0.13 }
precharge    = { model = "sg13_lv_pmos", w = 0.50, l = 0.13 }
inverter_p   = { model = "sg13_lv_pmos", w = 1.20, l = 0.13, nf = 2 }
inverter_n   = { model = "sg13_lv_nmos", w = 0.40, l = 0.13 }
