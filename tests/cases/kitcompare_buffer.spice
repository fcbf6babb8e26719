* a made-up two-inverter buffer for the bench's smoke test
.subckt case_buf_1 X A VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 X n1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 X n1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends case_buf_1
