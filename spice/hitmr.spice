* hitmr schematic netlists, written by hitmr.views.netlists from hitmr/cells/*.toml

.subckt hitmr_maj3_1 X A B C VDD VSS
XMN1 Y1 A n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMN3 Y1 C n2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMN4 n2 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMP1 Y1 A p1 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP2 p1 B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP3 Y1 C p2 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP4 p2 A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP5 p2 B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMN6 X Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP6 X Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
.ends

.subckt hitmr_nmaj3_1 Y A B C VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN3 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN4 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 Y A p1 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP2 p1 B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP3 Y C p2 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP4 p2 A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMP5 p2 B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
.ends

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

.subckt hitmr_tmrdfpq_1 Q CLK D VDD VSS
XMN1 Y1 Q_a n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN2 n1 Q_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN3 Y1 Q_c n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN4 n2 Q_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN5 n2 Q_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP1 Y1 Q_a p1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMP2 p1 Q_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMP3 Y1 Q_c p2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMP4 p2 Q_a VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMP5 p2 Q_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMN6 Q Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP6 Q Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN1_a clkn_a CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1_a clkn_a CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN2_a clkp_a clkn_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2_a clkp_a clkn_a VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN3_a dn_a D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP3_a dn_a D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN4_a dn_a clkn_a master_a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP4_a dn_a clkp_a master_a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN5_a master_out_a master_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5_a master_out_a master_a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN6_a master_a clkp_a n1_a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN7_a n1_a master_out_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP6_a master_a clkn_a p1_a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP7_a p1_a master_out_a VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN8_a master_out_a clkp_a slave_a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP8_a master_out_a clkn_a slave_a VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN9_a slave_out_a slave_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP9_a slave_out_a slave_a VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN10_a slave_a clkn_a n2_a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN11_a n2_a slave_out_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP10_a slave_a clkp_a p2_a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP11_a p2_a slave_out_a VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN12_a Q_a slave_out_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP12_a Q_a slave_out_a VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN1_b clkn_b CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1_b clkn_b CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN2_b clkp_b clkn_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2_b clkp_b clkn_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN3_b dn_b D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP3_b dn_b D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN4_b dn_b clkn_b master_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP4_b dn_b clkp_b master_b VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN5_b master_out_b master_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5_b master_out_b master_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN6_b master_b clkp_b n1_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN7_b n1_b master_out_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP6_b master_b clkn_b p1_b VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP7_b p1_b master_out_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN8_b master_out_b clkp_b slave_b VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP8_b master_out_b clkn_b slave_b VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN9_b slave_out_b slave_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP9_b slave_out_b slave_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN10_b slave_b clkn_b n2_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN11_b n2_b slave_out_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP10_b slave_b clkp_b p2_b VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP11_b p2_b slave_out_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN12_b Q_b slave_out_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP12_b Q_b slave_out_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN1_c clkn_c CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1_c clkn_c CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN2_c clkp_c clkn_c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2_c clkp_c clkn_c VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMN3_c dn_c D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP3_c dn_c D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN4_c dn_c clkn_c master_c VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP4_c dn_c clkp_c master_c VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN5_c master_out_c master_c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5_c master_out_c master_c VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN6_c master_c clkp_c n1_c VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN7_c n1_c master_out_c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP6_c master_c clkn_c p1_c VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP7_c p1_c master_out_c VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN8_c master_out_c clkp_c slave_c VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP8_c master_out_c clkn_c slave_c VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMN9_c slave_out_c slave_c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP9_c slave_out_c slave_c VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN10_c slave_c clkn_c n2_c VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN11_c n2_c slave_out_c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP10_c slave_c clkp_c p2_c VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMP11_c p2_c slave_out_c VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMN12_c Q_c slave_out_c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP12_c Q_c slave_out_c VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
.ends
