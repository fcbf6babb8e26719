cell = "case_inv2_min"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_inv_1"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "A" }
nets = ["Y1"]

# widths in um, all at 0.30 um
[sizes]
first_n = 0.30
first_p = 0.30
second_n = 0.30
second_p = 0.30

# first inverter
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y1"
source = "VSS"
width = "first_n"

[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y1"
source = "VDD"
width = "first_p"

# second inverter
[[device]]
name = "MN2"
type = "sg13_lv_nmos"
gate = "Y1"
drain = "Y"
source = "VSS"
width = "second_n"

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "Y1"
drain = "Y"
source = "VDD"
width = "second_p"
