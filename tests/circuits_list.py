# _min has every device at 0.30 um, _kit the sizes of the nearest kit cell folded to the row limit
CIRCUITS = [
    ("case_inv2_min", "two inverters in series (A to Y1 to Y), the smallest two-stage net"),
    ("case_inv2_kit", "the inverter pair as sg13g2_inv_1, each PMOS in two fingers"),
    ("case_nand2_min", "NAND2, one two-device stack"),
    ("case_nand2_kit", "NAND2 as sg13g2_nand2_1, each PMOS in two fingers"),
    ("case_nand3_min", "NAND3, one three-device stack with two inner nets"),
    ("case_nand3_kit", "NAND3 as sg13g2_nand3_1, each PMOS in two fingers"),
    ("case_nmaj3_min", "mirror majority gate, ten devices on three inputs, the circuit of hitmr_nmaj3_1"),
    ("case_nmaj3_kit", "mirror majority gate as sg13g2_a21oi_1, ten PMOS fingers"),
    ("case_maj3_min", "mirror majority gate with its output inverter, the circuit of hitmr_maj3_1"),
    ("case_maj3_kit", "majority gate as sg13g2_a21o_1, every PMOS in two fingers"),
    ("case_stbuf_min", "Schmitt buffer, the circuit of hitmr_stbuf_1, with feedback devices across the rails"),
    ("case_stbuf_kit", "Schmitt buffer at the committed sizes of hitmr_stbuf_1, output PMOS in two fingers"),
    ("case_dff_core_min", "transmission-gate master-slave flip-flop core of 24 devices, the largest block of a copy"),
    ("case_dff_core_kit", "flip-flop core as sg13g2_dfrbpq_1 without reset, five PMOS in two fingers"),
]
