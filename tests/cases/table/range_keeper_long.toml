# ----------------------------------------------------------------------
# range_keeper_long.toml
# Keeper 5 nm longer than the sizing range.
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
pulldown     = { model = "sg13_lv_nmos", w = 3.00, l = 0.13 }
foot         = { model = "sg13_lv_nmos", w = 3.00, l = 0.13 }
precharge    = { model = "sg13_lv_pmos", w = 1.00, l = 0.13 }
precharge_n1 = { model = "sg13_lv_pmos", w = 1.00, l = 0.13 }
keeper       = { model = "sg13_lv_pmos", w = 0.60, l = 0.305 }
inverter_p   = { model = "sg13_lv_pmos", w = 4.00, l = 0.13 }
inverter_n   = { model = "sg13_lv_nmos", w = 1.20, l = 0.13 }
