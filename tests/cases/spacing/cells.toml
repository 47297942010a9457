# ----------------------------------------------------------------------
# cells.toml
# Test slice with known spacings, its end slice and stack.
# ----------------------------------------------------------------------
#
# The test slice takes the AND3's name and record so that the template
# gives it a width; its layout is drawn by pairs.py, not by the AND3's
# layout source.

kit = "ihp-sg13g2"

[[cell]]
name       = "dg_and3_1"
kind       = "domino"
inputs     = ["A", "B", "C"]
network    = "A*B*C"
keeper     = true
precharged = ["n1"]
layout     = "tests/cases/spacing/pairs.py"

[cell.devices]
pulldown     = { model = "sg13_lv_nmos", w = 1.00, l = 0.13 }
foot         = { model = "sg13_lv_nmos", w = 1.00, l = 0.13 }
precharge    = { model = "sg13_lv_pmos", w = 0.50, l = 0.13 }
precharge_n1 = { model = "sg13_lv_pmos", w = 0.30, l = 0.13 }
keeper       = { model = "sg13_lv_pmos", w = 0.20, l = 0.18 }
inverter_p   = { model = "sg13_lv_pmos", w = 1.20, l = 0.13, nf = 2 }
inverter_n   = { model = "sg13_lv_nmos", w = 0.40, l = 0.13 }

[[cell]]
name   = "dg_end"
kind   = "end"
layout = "layout/dg_end.py"

[[cell]]
name    = "dg_stack4"
kind    = "stack"
columns = ["dg_and3_1"]
bits    = 4
end     = "dg_end"
layout  = "layout/dg_stack8.py"
