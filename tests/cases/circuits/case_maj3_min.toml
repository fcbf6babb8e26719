cell = "case_maj3_min"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_a21o_1"
inputs = ["A", "B", "C"]
outputs = ["X"]
function = { X = "A&B | B&C | C&A" }
nets = ["Y1", "n1", "n2", "p1", "p2"]

# widths in um, all at 0.30 um
[sizes]
vote_n = 0.30
vote_p = 0.30
output_n = 0.30
output_p = 0.30

# pull-down, A and B in series
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y1"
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
drain = "Y1"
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
drain = "Y1"
source = "p1"
width = "vote_p"

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "B"
drain = "p1"
source = "VDD"
width = "vote_p"

# pull-up, C in series with A or B
[[device]]
name = "MP3"
type = "sg13_lv_pmos"
gate = "C"
drain = "Y1"
source = "p2"
width = "vote_p"

[[device]]
name = "MP4"
type = "sg13_lv_pmos"
gate = "A"
drain = "p2"
source = "VDD"
width = "vote_p"

[[device]]
name = "MP5"
type = "sg13_lv_pmos"
gate = "B"
drain = "p2"
source = "VDD"
width = "vote_p"

# output inverter
[[device]]
name = "MN6"
type = "sg13_lv_nmos"
gate = "Y1"
drain = "X"
source = "VSS"
width = "output_n"

[[device]]
name = "MP6"
type = "sg13_lv_pmos"
gate = "Y1"
drain = "X"
source = "VDD"
width = "output_p"
