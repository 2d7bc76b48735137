************************************************************************
* CFGDFF_X1.cdl : configuration-chain flip-flop, rising edge
************************************************************************

.SUBCKT CFGDFF_X1 D CLK Q QN VDD VSS
*.PININFO D:I CLK:I Q:O QN:O VDD:B VSS:B
* clock inverter
MPC   CLKB CLK  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNC   CLKB CLK  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* master transmission gate, open while CLK is low
MPM   MA   CLK  D   VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNM   MA   CLKB D   VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* master inverter
MPB   MB   MA   VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNB   MB   MA   VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* master keeper from MB, clock devices beside MA
MPK1  MA   CLKB pk  VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPK2  pk   MB   VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNK2  nk   MB   VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK1  MA   CLK  nk  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave transmission gate, open while CLK is high
MPS   SA   CLKB MB  VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNS   SA   CLK  MB  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave keeper from SB, clock devices at the rails
MPL1  pl   CLK  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPL2  SA   SB   pl  VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNL2  SA   SB   nl  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNL1  nl   CLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* SB inverter for the slave keeper
MPSB  SB   SA   VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNSB  SB   SA   VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverters
MPQ   Q    SA   VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQ   Q    SA   VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPQN  QN   Q    VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQN  QN   Q    VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
