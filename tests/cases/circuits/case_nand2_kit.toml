cell = "case_nand2_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_nand2_1"
inputs = ["A", "B"]
outputs = ["Y"]
function = { Y = "!(A&B)" }
nets = ["n1"]

# widths in um, as sg13g2_nand2_1, folded where wider than the row limit
[sizes]
stack_n = 0.74
pull_up_p = 1.12

# pull-down stack
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y"
source = "n1"
width = "stack_n"

[[device]]
name = "MN2"
type = "sg13_lv_nmos"
gate = "B"
drain = "n1"
source = "VSS"
width = "stack_n"

# pull-up
[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y"
source = "VDD"
width = "pull_up_p"
fingers = 2

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "B"
drain = "Y"
source = "VDD"
width = "pull_up_p"
fingers = 2
