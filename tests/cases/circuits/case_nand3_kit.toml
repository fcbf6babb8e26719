cell = "case_nand3_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_nand3_1"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function = { Y = "!(A&B&C)" }
nets = ["n1", "n2"]

# widths in um, as sg13g2_nand3_1, folded where wider than the row limit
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
source = "n2"
width = "stack_n"

[[device]]
name = "MN3"
type = "sg13_lv_nmos"
gate = "C"
drain = "n2"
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

[[device]]
name = "MP3"
type = "sg13_lv_pmos"
gate = "C"
drain = "Y"
source = "VDD"
width = "pull_up_p"
fingers = 2
