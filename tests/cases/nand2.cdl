* Two-input NAND with the device widths of sg13g2_nand2_1, for the generator's tests
.SUBCKT test_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNA Y A MID VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB MID B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
