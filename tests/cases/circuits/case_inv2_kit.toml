cell = "case_inv2_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_inv_1"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "A" }
nets = ["Y1"]

# widths in um, as sg13g2_inv_1, twice, folded where wider than the row limit
[sizes]
first_n = 0.74
first_p = 1.12
second_n = 0.74
second_p = 1.12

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
fingers = 2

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
fingers = 2
