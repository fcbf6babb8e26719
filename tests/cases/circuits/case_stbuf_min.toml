cell = "case_stbuf_min"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_buf_1"
inputs = ["A"]
outputs = ["X"]
function = { X = "A" }
nets = ["n1", "p1", "Y1"]

# widths in um, all at 0.30 um
[sizes]
input_n = 0.30
feedback_n = 0.30
input_p = 0.30
feedback_p = 0.30
output_n = 0.30
output_p = 0.30

# schmitt trigger
[[device]]
name = "M1"
type = "sg13_lv_nmos"
gate = "A"
drain = "n1"
source = "VSS"
width = "input_n"

[[device]]
name = "M2"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y1"
source = "n1"
width = "input_n"

[[device]]
name = "M3"
type = "sg13_lv_nmos"
gate = "Y1"
drain = "VDD"
source = "n1"
width = "feedback_n"

[[device]]
name = "M4"
type = "sg13_lv_pmos"
gate = "A"
drain = "p1"
source = "VDD"
width = "input_p"

[[device]]
name = "M5"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y1"
source = "p1"
width = "input_p"

[[device]]
name = "M6"
type = "sg13_lv_pmos"
gate = "Y1"
drain = "VSS"
source = "p1"
width = "feedback_p"

# output inverter
[[device]]
name = "M7"
type = "sg13_lv_nmos"
gate = "Y1"
drain = "X"
source = "VSS"
width = "output_n"

[[device]]
name = "M8"
type = "sg13_lv_pmos"
gate = "Y1"
drain = "X"
source = "VDD"
width = "output_p"
