cell = "case_dff_copy_kit"
kit = "ihp-sg13g2"
kit_cell = "sg13g2_dfrbpq_1"
inputs = ["CLK", "D"]
outputs = ["Q"]
# Q takes D at the rising edge of CLK
sequential = true
clock = "CLK"
function = { Q = "D" }
nets = ["clkn", "clkp", "dn", "master", "master_out", "slave", "slave_out", "n1", "p1", "n2", "p2"]
# the two blocks of the copy, joined on Metal3 by these nets
joins = ["clkn", "clkp", "master_out", "slave_out"]
# Metal3 tracks left free in each half for CLK, D and the far copy's Q of a TMR flip-flop
reserve = 3

# widths in um, as sg13g2_dfrbpq_1 without its reset devices, folded where wider than the row limit
[sizes]
clock_n = 0.74
clock_p = 1.12
input_n = 0.42
input_p = 0.42
master_input_n = 0.42
master_input_p = 0.42
master_inverter_n = 0.74
master_inverter_p = 1.00
master_feedback_n = 0.42
master_feedback_p = 0.42
slave_input_n = 0.74
slave_input_p = 1.00
slave_inverter_n = 0.42
slave_inverter_p = 0.42
slave_feedback_n = 0.42
slave_feedback_p = 0.42
output_n = 0.74
output_p = 1.12

# clock inverters
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "CLK"
drain = "clkn"
source = "VSS"
width = "clock_n"

[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "CLK"
drain = "clkn"
source = "VDD"
width = "clock_p"
fingers = 2

[[device]]
name = "MN2"
type = "sg13_lv_nmos"
gate = "clkn"
drain = "clkp"
source = "VSS"
width = "clock_n"

[[device]]
name = "MP2"
type = "sg13_lv_pmos"
gate = "clkn"
drain = "clkp"
source = "VDD"
width = "clock_p"
fingers = 2

# data inverter
[[device]]
name = "MN3"
type = "sg13_lv_nmos"
gate = "D"
drain = "dn"
source = "VSS"
width = "input_n"

[[device]]
name = "MP3"
type = "sg13_lv_pmos"
gate = "D"
drain = "dn"
source = "VDD"
width = "input_p"

# master transmission gate, on while CLK is low
[[device]]
name = "MN4"
type = "sg13_lv_nmos"
gate = "clkn"
drain = "dn"
source = "master"
width = "master_input_n"

[[device]]
name = "MP4"
type = "sg13_lv_pmos"
gate = "clkp"
drain = "dn"
source = "master"
width = "master_input_p"

# master inverter
[[device]]
name = "MN5"
type = "sg13_lv_nmos"
gate = "master"
drain = "master_out"
source = "VSS"
width = "master_inverter_n"

[[device]]
name = "MP5"
type = "sg13_lv_pmos"
gate = "master"
drain = "master_out"
source = "VDD"
width = "master_inverter_p"
fingers = 2

# master feedback, a clocked inverter on while CLK is high
[[device]]
name = "MN6"
type = "sg13_lv_nmos"
gate = "clkp"
drain = "master"
source = "n1"
width = "master_feedback_n"

[[device]]
name = "MN7"
type = "sg13_lv_nmos"
gate = "master_out"
drain = "n1"
source = "VSS"
width = "master_feedback_n"

[[device]]
name = "MP6"
type = "sg13_lv_pmos"
gate = "clkn"
drain = "master"
source = "p1"
width = "master_feedback_p"

[[device]]
name = "MP7"
type = "sg13_lv_pmos"
gate = "master_out"
drain = "p1"
source = "VDD"
width = "master_feedback_p"

# slave transmission gate, on while CLK is high
[[device]]
name = "MN8"
type = "sg13_lv_nmos"
gate = "clkp"
drain = "master_out"
source = "slave"
width = "slave_input_n"

[[device]]
name = "MP8"
type = "sg13_lv_pmos"
gate = "clkn"
drain = "master_out"
source = "slave"
width = "slave_input_p"
fingers = 2

# slave inverter
[[device]]
name = "MN9"
type = "sg13_lv_nmos"
gate = "slave"
drain = "slave_out"
source = "VSS"
width = "slave_inverter_n"

[[device]]
name = "MP9"
type = "sg13_lv_pmos"
gate = "slave"
drain = "slave_out"
source = "VDD"
width = "slave_inverter_p"

# slave feedback, a clocked inverter on while CLK is low
[[device]]
name = "MN10"
type = "sg13_lv_nmos"
gate = "clkn"
drain = "slave"
source = "n2"
width = "slave_feedback_n"

[[device]]
name = "MN11"
type = "sg13_lv_nmos"
gate = "slave_out"
drain = "n2"
source = "VSS"
width = "slave_feedback_n"

[[device]]
name = "MP10"
type = "sg13_lv_pmos"
gate = "clkp"
drain = "slave"
source = "p2"
width = "slave_feedback_p"

[[device]]
name = "MP11"
type = "sg13_lv_pmos"
gate = "slave_out"
drain = "p2"
source = "VDD"
width = "slave_feedback_p"

# output inverter
# Q is driven from slave_out through one inverter, where sg13g2_dfrbpq_1 drives it from the slave
# node through two, so the core keeps to 24 devices
[[device]]
name = "MN12"
type = "sg13_lv_nmos"
gate = "slave_out"
drain = "Q"
source = "VSS"
width = "output_n"

[[device]]
name = "MP12"
type = "sg13_lv_pmos"
gate = "slave_out"
drain = "Q"
source = "VDD"
width = "output_p"
fingers = 2

# clock and data inverters, master latch and output inverter
[[block]]
name = "master"
devices = ["MN1", "MP1", "MN2", "MP2", "MN3", "MP3", "MN4", "MP4", "MN5", "MP5", "MN6", "MN7", "MP6", "MP7", "MN12", "MP12"]

# slave transmission gate and latch
[[block]]
name = "slave"
devices = ["MN8", "MP8", "MN9", "MP9", "MN10", "MN11", "MP10", "MP11"]
