************************************************************************
* MUX4C_X1.cdl : 4:1 routing multiplexer, encoded selects
************************************************************************

.SUBCKT MUX4C_X1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
* select inverters, one S0 inverter for each transmission-gate pair
MPS0A S0B01 S0 VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNS0A S0B01 S0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS0B S0B23 S0 VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNS0B S0B23 S0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS1  S1B S1  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNS1  S1B S1  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* transmission gates on S0
MN0   A0  S0B01 N01 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0   A0  S0  N01 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN1   A1  S0  N01 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1   A1  S0B01 N01 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN2   A2  S0B23 N23 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2   A2  S0  N23 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN3   A3  S0  N23 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3   A3  S0B23 N23 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
* clocked inverters on S1, select devices at the rails
MPE0  PE0 S1  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPD0  XB  N01 PE0 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MND0  XB  N01 NE0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNE0  NE0 S1B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPE1  PE1 S1B VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPD1  XB  N23 PE1 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MND1  XB  N23 NE1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNE1  NE1 S1  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter
MPX   X   XB  VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNX   X   XB  VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
