* ============================================================================
* cfgdff_topology_bench.sp : flip-flop candidates, stimulus and measures
* ============================================================================
*
* Schematic level, tt, 1.2 V, 25 C, 10 fF on Q, QN unloaded. D and CLK of
* every candidate come through kit sg13g2_buf_1 drivers of their own. A
* write cycle holds the D change, the rising and falling CLK edges and the
* settled output. The figure is the energy from the candidate's and both
* drivers' supplies over a write of 1 and a write of 0, less the standing
* power at each window's end, averaged and less C V^2 / 2 of the load.
* A shift chain of two copies of each candidate on the slowest CLK edge of
* the tables checks that no candidate races data through both stages. A D
* driver alone at 10 fF and at 20 fF checks the load's share of the energy.
*
* The deck that includes this file sets the list candidates in a .control
* block ahead of the .include; the measures run over that list.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2 wp=0.36u wn=0.30u wpo=0.84u wno=0.55u
.temp 25
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Candidates, ports D CLK Q QN VDD VSS
* ----------------------------------------------------------------------------

* clocked-CMOS master and slave with clocked keepers, one clock inverter
.subckt c2mos_one D CLK Q QN VDD VSS
xcp clkb CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xcn clkb CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xm1p pm1 CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xm2p ma D pm1 VDD sg13_lv_pmos w=wp l=0.13u
xm2n ma D nm1 VSS sg13_lv_nmos w=wn l=0.13u
xm1n nm1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xbp mb ma VDD VDD sg13_lv_pmos w=wp l=0.13u
xbn mb ma VSS VSS sg13_lv_nmos w=wn l=0.13u
xk1p pk1 clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xk2p ma mb pk1 VDD sg13_lv_pmos w=wp l=0.13u
xk2n ma mb nk1 VSS sg13_lv_nmos w=wn l=0.13u
xk1n nk1 CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p ps1 clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xs2p sa mb ps1 VDD sg13_lv_pmos w=wp l=0.13u
xs2n sa mb ns1 VSS sg13_lv_nmos w=wn l=0.13u
xs1n ns1 CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xl1p pl1 CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xl2p sa sb pl1 VDD sg13_lv_pmos w=wp l=0.13u
xl2n sa sb nl1 VSS sg13_lv_nmos w=wn l=0.13u
xl1n nl1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xsbp sb sa VDD VDD sg13_lv_pmos w=wp l=0.13u
xsbn sb sa VSS VSS sg13_lv_nmos w=wn l=0.13u
xqp Q sa VDD VDD sg13_lv_pmos w=wpo l=0.13u
xqn Q sa VSS VSS sg13_lv_nmos w=wno l=0.13u
xnp QN Q VDD VDD sg13_lv_pmos w=wpo l=0.13u
xnn QN Q VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* the same with a two-inverter clock buffer, as the kit buffers its clock
.subckt c2mos_two D CLK Q QN VDD VSS
xcp clkb CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xcn clkb CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xdp clkp clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xdn clkp clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xm1p pm1 clkp VDD VDD sg13_lv_pmos w=wp l=0.13u
xm2p ma D pm1 VDD sg13_lv_pmos w=wp l=0.13u
xm2n ma D nm1 VSS sg13_lv_nmos w=wn l=0.13u
xm1n nm1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xbp mb ma VDD VDD sg13_lv_pmos w=wp l=0.13u
xbn mb ma VSS VSS sg13_lv_nmos w=wn l=0.13u
xk1p pk1 clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xk2p ma mb pk1 VDD sg13_lv_pmos w=wp l=0.13u
xk2n ma mb nk1 VSS sg13_lv_nmos w=wn l=0.13u
xk1n nk1 clkp VSS VSS sg13_lv_nmos w=wn l=0.13u
xs1p ps1 clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xs2p sa mb ps1 VDD sg13_lv_pmos w=wp l=0.13u
xs2n sa mb ns1 VSS sg13_lv_nmos w=wn l=0.13u
xs1n ns1 clkp VSS VSS sg13_lv_nmos w=wn l=0.13u
xl1p pl1 clkp VDD VDD sg13_lv_pmos w=wp l=0.13u
xl2p sa sb pl1 VDD sg13_lv_pmos w=wp l=0.13u
xl2n sa sb nl1 VSS sg13_lv_nmos w=wn l=0.13u
xl1n nl1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xsbp sb sa VDD VDD sg13_lv_pmos w=wp l=0.13u
xsbn sb sa VSS VSS sg13_lv_nmos w=wn l=0.13u
xqp Q sa VDD VDD sg13_lv_pmos w=wpo l=0.13u
xqn Q sa VSS VSS sg13_lv_nmos w=wno l=0.13u
xnp QN Q VDD VDD sg13_lv_pmos w=wpo l=0.13u
xnn QN Q VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* transmission gates into master and slave, clocked keepers, two-inverter
* clock buffer: the kit's form without its reset
.subckt tg_two D CLK Q QN VDD VSS
xcp clkb CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xcn clkb CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xdp clkp clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xdn clkp clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xip db D VDD VDD sg13_lv_pmos w=wp l=0.13u
xin db D VSS VSS sg13_lv_nmos w=wn l=0.13u
xmp db clkp ma VDD sg13_lv_pmos w=wp l=0.13u
xmn db clkb ma VSS sg13_lv_nmos w=wn l=0.13u
xbp mb ma VDD VDD sg13_lv_pmos w=wp l=0.13u
xbn mb ma VSS VSS sg13_lv_nmos w=wn l=0.13u
xk1p pk1 clkb VDD VDD sg13_lv_pmos w=wp l=0.13u
xk2p ma mb pk1 VDD sg13_lv_pmos w=wp l=0.13u
xk2n ma mb nk1 VSS sg13_lv_nmos w=wn l=0.13u
xk1n nk1 clkp VSS VSS sg13_lv_nmos w=wn l=0.13u
xsp mb clkb sa VDD sg13_lv_pmos w=wp l=0.13u
xsn mb clkp sa VSS sg13_lv_nmos w=wn l=0.13u
xl1p pl1 clkp VDD VDD sg13_lv_pmos w=wp l=0.13u
xl2p sa sb pl1 VDD sg13_lv_pmos w=wp l=0.13u
xl2n sa sb nl1 VSS sg13_lv_nmos w=wn l=0.13u
xl1n nl1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xsbp sb sa VDD VDD sg13_lv_pmos w=wp l=0.13u
xsbn sb sa VSS VSS sg13_lv_nmos w=wn l=0.13u
xqp Q sb VDD VDD sg13_lv_pmos w=wpo l=0.13u
xqn Q sb VSS VSS sg13_lv_nmos w=wno l=0.13u
xnp QN sa VDD VDD sg13_lv_pmos w=wpo l=0.13u
xnn QN sa VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* transmission gates into master and slave, one clock inverter, D into the
* master gate's diffusion, the master keeper's clock devices beside its
* node, keeper of the slave from an inverter of its node: the circuit of
* cells/CFGDFF_X1.cdl
.subckt tg_one D CLK Q QN VDD VSS
xcp clkb CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xcn clkb CLK VSS VSS sg13_lv_nmos w=wn l=0.13u
xmp D CLK ma VDD sg13_lv_pmos w=wp l=0.13u
xmn D clkb ma VSS sg13_lv_nmos w=wn l=0.13u
xbp mb ma VDD VDD sg13_lv_pmos w=wp l=0.13u
xbn mb ma VSS VSS sg13_lv_nmos w=wn l=0.13u
xk1p ma clkb pk1 VDD sg13_lv_pmos w=wp l=0.13u
xk2p pk1 mb VDD VDD sg13_lv_pmos w=wp l=0.13u
xk2n nk1 mb VSS VSS sg13_lv_nmos w=wn l=0.13u
xk1n ma CLK nk1 VSS sg13_lv_nmos w=wn l=0.13u
xsp mb clkb sa VDD sg13_lv_pmos w=wp l=0.13u
xsn mb CLK sa VSS sg13_lv_nmos w=wn l=0.13u
xl1p pl1 CLK VDD VDD sg13_lv_pmos w=wp l=0.13u
xl2p sa sb pl1 VDD sg13_lv_pmos w=wp l=0.13u
xl2n sa sb nl1 VSS sg13_lv_nmos w=wn l=0.13u
xl1n nl1 clkb VSS VSS sg13_lv_nmos w=wn l=0.13u
xsbp sb sa VDD VDD sg13_lv_pmos w=wp l=0.13u
xsbn sb sa VSS VSS sg13_lv_nmos w=wn l=0.13u
xqp Q sa VDD VDD sg13_lv_pmos w=wpo l=0.13u
xqn Q sa VSS VSS sg13_lv_nmos w=wno l=0.13u
xnp QN Q VDD VDD sg13_lv_pmos w=wpo l=0.13u
xnn QN Q VSS VSS sg13_lv_nmos w=wno l=0.13u
.ends

* the kit cell with RESET_B high, in the candidates' port order
.subckt kit D CLK Q QN VDD VSS
xkit Q CLK D VDD VDD VSS sg13g2_dfrbpq_1
.ends

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* write cycles: a write of 0 to start, then a write of 1 and a write of 0
vd   d_in   0 pwl(0 0 5n 0 5.1n 1.2 13n 1.2 13.1n 0)
vclk clk_in 0 pwl(0 0 1.5n 0 1.6n 1.2 2.5n 1.2 2.6n 0
+                 5.5n 0 5.6n 1.2 6.5n 1.2 6.6n 0
+                 13.5n 0 13.6n 1.2 14.5n 1.2 14.6n 0)
vhi hi 0 1.2

* shift chains: two fast pulses with D low clear both stages, then D rises
* and CLK rises over 4.18 ns, 2.5 ns from 20 to 80%, the slowest slew of the
* tables. The second stage must keep its 0: a 1 there has raced through
* both stages.
vcd cd_in 0 pwl(0 0 8n 0 8.1n 1.2)
vck ck_in 0 pwl(0 0 1n 0 1.05n 1.2 2n 1.2 2.05n 0 4n 0 4.05n 1.2 5n 1.2 5.05n 0
+                10n 0 14.18n 1.2)

* ----------------------------------------------------------------------------
* Candidates with their drivers
* ----------------------------------------------------------------------------

* cell, D driver and CLK driver supplies
.subckt side_kit Q VC VD VK D_IN CLK_IN
xd d D_IN VD 0 sg13g2_buf_1
xk k CLK_IN VK 0 sg13g2_buf_1
xc d k Q qn VC 0 kit
.ends
.subckt side_c2mos_one Q VC VD VK D_IN CLK_IN
xd d D_IN VD 0 sg13g2_buf_1
xk k CLK_IN VK 0 sg13g2_buf_1
xc d k Q qn VC 0 c2mos_one
.ends
.subckt side_c2mos_two Q VC VD VK D_IN CLK_IN
xd d D_IN VD 0 sg13g2_buf_1
xk k CLK_IN VK 0 sg13g2_buf_1
xc d k Q qn VC 0 c2mos_two
.ends
.subckt side_tg_two Q VC VD VK D_IN CLK_IN
xd d D_IN VD 0 sg13g2_buf_1
xk k CLK_IN VK 0 sg13g2_buf_1
xc d k Q qn VC 0 tg_two
.ends
.subckt side_tg_one Q VC VD VK D_IN CLK_IN
xd d D_IN VD 0 sg13g2_buf_1
xk k CLK_IN VK 0 sg13g2_buf_1
xc d k Q qn VC 0 tg_one
.ends

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
let supply = 1.2
tran 2p 21n 0 2p

* energy in fJ over the write of 1 (4.9 to 12.9 ns) and of 0 (12.9 to 20.9 ns)
foreach name $candidates
  let total = 0
  foreach part c d k
    meas tran q_one integ i(v{$name}_{$part}) from=4.9n to=12.9n
    meas tran q_zero integ i(v{$name}_{$part}) from=12.9n to=20.9n
    meas tran i_one avg i(v{$name}_{$part}) from=12.4n to=12.9n
    meas tran i_zero avg i(v{$name}_{$part}) from=20.4n to=20.9n
    let total = total - supply * (q_one - 8e-9 * i_one) - supply * (q_zero - 8e-9 * i_zero)
  end
  meas tran one find v(q_{$name}) at=12.9n
  meas tran zero find v(q_{$name}) at=20.9n
  let e = (total - 10f * supply * supply) / 2 * 1e15
  echo "energy_$name = $&e"
  echo "stored_{$name}_1 = $&one"
  echo "stored_{$name}_0 = $&zero"
end
foreach load 10 20
  meas tran q_one integ i(vload$load) from=4.9n to=12.9n
  meas tran q_zero integ i(vload$load) from=12.9n to=20.9n
  let one = -supply * q_one * 1e15
  let zero = -supply * q_zero * 1e15
  echo "driver_rise_$load = $&one"
  echo "driver_fall_$load = $&zero"
end

foreach name $candidates
  meas tran first find v(r1_{$name}) at=21n
  meas tran second find v(r2_{$name}) at=21n
  echo "chain_{$name}_1 = $&first"
  echo "chain_{$name}_2 = $&second"
end
quit
.endc
