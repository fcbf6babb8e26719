* hitmr schematic netlists, written by hitmr.circuits from hitmr/cells/*.toml

.subckt hitmr_stbuf_1 X A VDD VSS
XM1 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 Y1 A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3 VDD Y1 n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XM4 p1 A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XM5 Y1 A p1 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XM6 VSS Y1 p1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XM7 X Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XM8 X Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
