************************************************************************
* CFGLATCH_X1.cdl : configuration latch, transparent while WE is high
************************************************************************

.SUBCKT CFGLATCH_X1 D WE Q QN VDD VSS
*.PININFO D:I WE:I Q:O QN:O VDD:B VSS:B
* write-enable inverter
MPWE  WEB WE  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNWE  WEB WE  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* clocked input stage, clock devices at the rails
MPIN1 pin WEB VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPIN2 M   D   pin VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNIN2 M   D   nin VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNIN1 nin WE  VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* storage node inverter
MPMB  MB  M   VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNMB  MB  M   VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* clocked keeper from MB
MPFB1 pfb WE  VDD VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MPFB2 M   MB  pfb VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MNFB2 M   MB  nfb VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNFB1 nfb WEB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverters
MPQ   Q   M   VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQ   Q   M   VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPQN  QN  Q   VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQN  QN  Q   VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS
