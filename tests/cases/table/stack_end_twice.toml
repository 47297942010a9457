# ----------------------------------------------------------------------
# stack_end_twice.toml
# Two stacks closed by one end slice.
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
name    = "dg_stack2"
kind    = "stack"
columns = ["dg_and3_1", "dg_and3_1"]
bits    = 2
end     = "dg_end"
layout  = "layout/dg_stack8.py"

[[cell]]
name    = "dg_stack2b"
kind    = "stack"
columns = ["dg_and3_1", "dg_and3_1"]
bits    = 2
end     = "dg_end"
layout  = "layout/dg_stack8.py"
