* ============================================================================
* mux4c_topology_bench.sp : 4:1 mux candidates, stimulus and measures
* ============================================================================
*
* Schematic level, tt, 1.2 V, 25 C, 10 fF. Every candidate is fed by its own
* kit sg13g2_buf_1 from one ramp on A0, with S0 = S1 = 0. The figure is the
* energy from the candidate's and its driver's supplies, averaged over the
* rising and the falling output edge, less leakage and less C V^2 / 2.
* The driver alone at 10 fF and 20 fF checks the load's share of the energy.
*
* The deck that includes this file sets the list candidates in a .control
* block ahead of the .include; the measures run over that list.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2 wp=0.36u wn=0.30u wpo=0.84u wno=0.55u
.temp 25
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Candidates
* ----------------------------------------------------------------------------

* tristate inverters on S0, transmission gates on S1, output inverter
.subckt tri_tg X A0 A1 A2 A3 S0 S1 VDD VSS
xs0p s0b S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs0n s0b S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p s1b S1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs1n s1b S1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xa0p p0 A0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xe0p low S0 p0 VDD sg13_lv_pmos w=wp l=0.13u
xe0n low s0b n0 VSS sg13_lv_nmos w=wn l=0.13u
xa0n n0 A0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xa1p p1 A1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xe1p low s0b p1 VDD sg13_lv_pmos w=wp l=0.13u
xe1n low S0 n1 VSS sg13_lv_nmos w=wn l=0.13u
xa1n n1 A1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xa2p p2 A2 VDD VDD sg13_lv_pmos w=wp l=0.13u
xe2p high S0 p2 VDD sg13_lv_pmos w=wp l=0.13u
xe2n high s0b n2 VSS sg13_lv_nmos w=wn l=0.13u
xa2n n2 A2 VSS VSS sg13_lv_nmos w=wn l=0.13u
xa3p p3 A3 VDD VDD sg13_lv_pmos w=wp l=0.13u
xe3p high s0b p3 VDD sg13_lv_pmos w=wp l=0.13u
xe3n high S0 n3 VSS sg13_lv_nmos w=wn l=0.13u
xa3n n3 A3 VSS VSS sg13_lv_nmos w=wn l=0.13u
xt0p low S1 xb VDD sg13_lv_pmos w=wp l=0.13u
xt0n low s1b xb VSS sg13_lv_nmos w=wn l=0.13u
xt1p high s1b xb VDD sg13_lv_pmos w=wp l=0.13u
xt1n high S1 xb VSS sg13_lv_nmos w=wn l=0.13u
xop X xb VDD VDD sg13_lv_pmos w=wpo l=0.13u
xon X xb VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* transmission-gate tree, two output inverters
.subckt tg_tg X A0 A1 A2 A3 S0 S1 VDD VSS
xs0p s0b S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs0n s0b S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p s1b S1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs1n s1b S1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xg0n A0 s0b n01 VSS sg13_lv_nmos w=wn l=0.13u
xg0p A0 S0 n01 VDD sg13_lv_pmos w=wp l=0.13u
xg1n A1 S0 n01 VSS sg13_lv_nmos w=wn l=0.13u
xg1p A1 s0b n01 VDD sg13_lv_pmos w=wp l=0.13u
xg2n A2 s0b n23 VSS sg13_lv_nmos w=wn l=0.13u
xg2p A2 S0 n23 VDD sg13_lv_pmos w=wp l=0.13u
xg3n A3 S0 n23 VSS sg13_lv_nmos w=wn l=0.13u
xg3p A3 s0b n23 VDD sg13_lv_pmos w=wp l=0.13u
xh0n n01 s1b m VSS sg13_lv_nmos w=wn l=0.13u
xh0p n01 S1 m VDD sg13_lv_pmos w=wp l=0.13u
xh1n n23 S1 m VSS sg13_lv_nmos w=wn l=0.13u
xh1p n23 s1b m VDD sg13_lv_pmos w=wp l=0.13u
xip xb m VDD VDD sg13_lv_pmos w=wp l=0.13u
xin xb m VSS VSS sg13_lv_nmos w=wn l=0.13u
xop X xb VDD VDD sg13_lv_pmos w=wpo l=0.13u
xon X xb VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* transmission gates on S0, clocked inverters on S1, output inverter: the
* circuit of cells/MUX4C_X1.cdl
.subckt tg_tri X A0 A1 A2 A3 S0 S1 VDD VSS
xs0ap s0b01 S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs0an s0b01 S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xs0bp s0b23 S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs0bn s0b23 S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p s1b S1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs1n s1b S1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xg0n A0 s0b01 n01 VSS sg13_lv_nmos w=wn l=0.13u
xg0p A0 S0 n01 VDD sg13_lv_pmos w=wp l=0.13u
xg1n A1 S0 n01 VSS sg13_lv_nmos w=wn l=0.13u
xg1p A1 s0b01 n01 VDD sg13_lv_pmos w=wp l=0.13u
xg2n A2 s0b23 n23 VSS sg13_lv_nmos w=wn l=0.13u
xg2p A2 S0 n23 VDD sg13_lv_pmos w=wp l=0.13u
xg3n A3 S0 n23 VSS sg13_lv_nmos w=wn l=0.13u
xg3p A3 s0b23 n23 VDD sg13_lv_pmos w=wp l=0.13u
xe0p pe0 S1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xd0p xb n01 pe0 VDD sg13_lv_pmos w=wp l=0.13u
xd0n xb n01 ne0 VSS sg13_lv_nmos w=wn l=0.13u
xe0n ne0 s1b VSS VSS sg13_lv_nmos w=wn l=0.13u
xe1p pe1 s1b VDD VDD sg13_lv_pmos w=wp l=0.13u
xd1p xb n23 pe1 VDD sg13_lv_pmos w=wp l=0.13u
xd1n xb n23 ne1 VSS sg13_lv_nmos w=wn l=0.13u
xe1n ne1 S1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xop X xb VDD VDD sg13_lv_pmos w=wpo l=0.13u
xon X xb VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* tristate inverters on both selects, the second pair driving X
.subckt tri_tri X A0 A1 A2 A3 S0 S1 VDD VSS
xs0p s0b S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs0n s0b S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p s1b S1 VDD VDD sg13_lv_pmos w=wp l=0.13u
xs1n s1b S1 VSS VSS sg13_lv_nmos w=wn l=0.13u
xe0p p0 S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xa0p low A0 p0 VDD sg13_lv_pmos w=wp l=0.13u
xa0n low A0 n0 VSS sg13_lv_nmos w=wn l=0.13u
xe0n n0 s0b VSS VSS sg13_lv_nmos w=wn l=0.13u
xe1p p1 s0b VDD VDD sg13_lv_pmos w=wp l=0.13u
xa1p low A1 p1 VDD sg13_lv_pmos w=wp l=0.13u
xa1n low A1 n1 VSS sg13_lv_nmos w=wn l=0.13u
xe1n n1 S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
xe2p p2 S0 VDD VDD sg13_lv_pmos w=wp l=0.13u
xa2p high A2 p2 VDD sg13_lv_pmos w=wp l=0.13u
xa2n high A2 n2 VSS sg13_lv_nmos w=wn l=0.13u
xe2n n2 s0b VSS VSS sg13_lv_nmos w=wn l=0.13u
xe3p p3 s0b VDD VDD sg13_lv_pmos w=wp l=0.13u
xa3p high A3 p3 VDD sg13_lv_pmos w=wp l=0.13u
xa3n high A3 n3 VSS sg13_lv_nmos w=wn l=0.13u
xe3n n3 S0 VSS VSS sg13_lv_nmos w=wn l=0.13u
* stacked output devices at 1.5 times the inverter widths
xf0p pa S1 VDD VDD sg13_lv_pmos w=1.26u l=0.13u
xb0p X low pa VDD sg13_lv_pmos w=1.26u l=0.13u
xb0n X low na VSS sg13_lv_nmos w=0.82u l=0.13u
xf0n na s1b VSS VSS sg13_lv_nmos w=0.82u l=0.13u
xf1p pc s1b VDD VDD sg13_lv_pmos w=1.26u l=0.13u
xb1p X high pc VDD sg13_lv_pmos w=1.26u l=0.13u
xb1n X high nc VSS sg13_lv_nmos w=0.82u l=0.13u
xf1n nc S1 VSS VSS sg13_lv_nmos w=0.82u l=0.13u
.ends

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vin in 0 pwl(0 0 2n 0 2.05n 1.2 6n 1.2 6.05n 0)
vs0 s0 0 0
vs1 s1 0 0

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
let supply = 1.2
tran 2p 10n

* energy in fJ from the supplies over a rise (2 to 6 ns) and a fall (6 to
* 10 ns), leakage taken from the quiet 1 ns before the first edge
foreach name $candidates
  meas tran q1 integ i(v$name) from=1n to=2n
  meas tran q2 integ i(v{$name}d) from=1n to=2n
  meas tran r1 integ i(v$name) from=2n to=6n
  meas tran r2 integ i(v{$name}d) from=2n to=6n
  meas tran f1 integ i(v$name) from=6n to=10n
  meas tran f2 integ i(v{$name}d) from=6n to=10n
  let leak = -supply * (q1 + q2) * 4
  let rise = -supply * (r1 + r2) - leak
  let fall = -supply * (f1 + f2) - leak
  let e = ((rise + fall) / 2 - 10f * supply * supply / 2) * 1e15
  echo "energy_$name = $&e"
end

foreach load 10 20
  meas tran r1 integ i(vload$load) from=2n to=6n
  meas tran f1 integ i(vload$load) from=6n to=10n
  let rise = -supply * r1 * 1e15
  let fall = -supply * f1 * 1e15
  echo "driver_rise_$load = $&rise"
  echo "driver_fall_$load = $&fall"
end
quit
.endc

