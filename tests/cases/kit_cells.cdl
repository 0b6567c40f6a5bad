* cells for the kit reader tests

.SUBCKT kit_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1 as=0.25p ad=0.25p
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m = 1 w = 1.12u l=130.00n ng=1
.ENDS

.SUBCKT kit_short Y A VDD VSS
MN0 Y A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT kit_letter Y A VDD VSS
QN0 Y A VSS npn13g2 m=1
.ENDS

.SUBCKT kit_pair Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w740.00n l=130.00n ng=1
.ENDS

.SUBCKT kit_number Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=7.4.0n l=130.00n ng=1
.ENDS

.SUBCKT kit_pininfo Y A VDD VSS
*.PININFO A:I Y:Q VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT kit_open Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
