cell = "case_nmaj3_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_a21oi_1"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function = { Y = "!(A&B | B&C | C&A)" }
nets = ["n1", "n2", "p1", "p2"]

# widths in um, as sg13g2_a21oi_1, folded where wider than the row limit
[sizes]
vote_n = 0.74
vote_p = 1.12

# pull-down, A and B in series
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y"
source = "n1"
width = "vote_n"

[[device]]
name = "MN2"
type = "sg13_lv_nmos"
gate = "B"
drain = "n1"
source = "VSS"
width = "vote_n"

# pull-down, C in series with A or B
[[device]]
name = "MN3"
type = "sg13_lv_nmos"
gate = "C"
drain = "Y"
source = "n2"
width = "vote_n"

[[device]]
name = "MN4"
type = "sg13_lv_nmos"
gate = "A"
drain = "n2"
source = "VSS"
width = "vote_n"

[[device]]
name = "MN5"
type = "sg13_lv_nmos"
gate = "B"
drain = "n2"
source = "VSS"
width = "vote_n"

# pull-up, A and B in series
[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y"
source = "p1"
width = "vote_p"
fingers = 2

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "B"
drain = "p1"
source = "VDD"
width = "vote_p"
fingers = 2

# pull-up, C in series with A or B
[[device]]
name = "MP3"
type = "sg13_lv_pmos"
gate = "C"
drain = "Y"
source = "p2"
width = "vote_p"
fingers = 2

[[device]]
name = "MP4"
type = "sg13_lv_pmos"
gate = "A"
drain = "p2"
source = "VDD"
width = "vote_p"
fingers = 2

[[device]]
name = "MP5"
type = "sg13_lv_pmos"
gate = "B"
drain = "p2"
source = "VDD"
width = "vote_p"
fingers = 2
