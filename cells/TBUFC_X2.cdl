************************************************************************
* TBUFC_X2.cdl : configuration-enabled tri-state track driver
************************************************************************

.SUBCKT TBUFC_X2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:T VDD:B VSS:B
* enable inverter
MPEN  ENB EN  VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNEN  ENB EN  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* pull-up gate: GP = !(A & EN), enable devices at the rails
MPGA  GP  A   VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPGE  GP  EN  VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNGA  GP  A   NG  VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNGE  NG  EN  VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* pull-down gate: GN = !(A | ENB)
MPNE  PN  ENB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPNA  GN  A   PN  VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNNA  GN  A   VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNNE  GN  ENB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output stage, two fingers a device with a source each
MPZ1  Z   GP  VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPZ2  Z   GP  VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNZ1  Z   GN  VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MNZ2  Z   GN  VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
.ENDS
