* Four-finger inverter with the device widths of sg13g2_inv_4, for the generator's tests
.SUBCKT test_inv4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
.ENDS
