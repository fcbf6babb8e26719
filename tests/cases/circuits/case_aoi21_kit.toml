cell = "case_aoi21_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_a21oi_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
function = { Y = "!(A1&A2 | B1)" }
nets = ["n1", "p1"]

# widths in um, as sg13g2_a21oi_1, folded where wider than the row limit
[sizes]
pull_down_n = 0.74
pull_up_p = 1.12

# pull-down, A1 and A2 in series beside B1
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A1"
drain = "Y"
source = "n1"
width = "pull_down_n"

[[device]]
name = "MN2"
type = "sg13_lv_nmos"
gate = "A2"
drain = "n1"
source = "VSS"
width = "pull_down_n"

[[device]]
name = "MN3"
type = "sg13_lv_nmos"
gate = "B1"
drain = "Y"
source = "VSS"
width = "pull_down_n"

# pull-up, A1 and A2 in parallel under B1
[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "A1"
drain = "p1"
source = "VDD"
width = "pull_up_p"
fingers = 2

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "A2"
drain = "p1"
source = "VDD"
width = "pull_up_p"
fingers = 2

[[device]]
name = "MP3"
type = "sg13_lv_pmos"
gate = "B1"
drain = "Y"
source = "p1"
width = "pull_up_p"
fingers = 2
