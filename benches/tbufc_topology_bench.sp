* ============================================================================
* tbufc_topology_bench.sp : three-state driver candidates, stimulus and measures
* ============================================================================
*
* Schematic level, tt, 1.2 V, 25 C, 20 fF. Every candidate is fed by its own
* kit sg13g2_buf_1 from one ramp on A, with the enable held on. The figure is
* the energy from the candidate's and its driver's supplies, averaged over
* the rising and the falling output edge, less leakage and less C V^2 / 2.
* The delay runs from A to Z at half the supply. The driver alone at 10 fF
* and 20 fF checks the load's share of the energy.
*
* The deck that includes this file sets the list candidates in a .control
* block ahead of the .include; the measures run over that list.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2 wp=0.36u wn=0.30u
.temp 25
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Candidates, ports A EN Z VDD VSS
* ----------------------------------------------------------------------------

* input inverter and a stacked three-state inverter with its enable devices
* at the rails, the output stack sized as in sg13g2_ebufn_2
.subckt inv_tri A EN Z VDD VSS
xep enb EN VDD VDD sg13_lv_pmos w=wp l=0.13u
xen enb EN VSS VSS sg13_lv_nmos w=wn l=0.13u
xip ab A VDD VDD sg13_lv_pmos w=wp l=0.13u
xin ab A VSS VSS sg13_lv_nmos w=wn l=0.13u
xfp pz enb VDD VDD sg13_lv_pmos w=2.24u l=0.13u
xdp Z ab pz VDD sg13_lv_pmos w=2.24u l=0.13u
xdn Z ab nz VSS sg13_lv_nmos w=1.48u l=0.13u
xfn nz EN VSS VSS sg13_lv_nmos w=1.48u l=0.13u
.ends

* NAND and NOR gates driving the output devices apart, two fingers each:
* the circuit of cells/TBUFC_X2.cdl
.subckt nand_nor A EN Z VDD VSS
xpen enb EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnen enb EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xpga gp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpge gp EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnga gp A ng VSS sg13_lv_nmos w=0.42u l=0.13u
xnge ng EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xpne pn enb VDD VDD sg13_lv_pmos w=0.56u l=0.13u
xpna gn A pn VDD sg13_lv_pmos w=0.56u l=0.13u
xnna gn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xnne gn enb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xpz1 Z gp VDD VDD sg13_lv_pmos w=0.56u l=0.13u
xpz2 Z gp VDD VDD sg13_lv_pmos w=0.56u l=0.13u
xnz1 Z gn VSS VSS sg13_lv_nmos w=0.37u l=0.13u
xnz2 Z gn VSS VSS sg13_lv_nmos w=0.37u l=0.13u
.ends

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vin in 0 pwl(0 0 2n 0 2.05n 1.2 6n 1.2 6.05n 0)
ven en 0 1.2
vteb teb 0 0

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
let supply = 1.2
let half = 0.6
tran 2p 10n

* energy in fJ from the supplies over a rise (2 to 6 ns) and a fall (6 to
* 10 ns), leakage taken from the quiet 1 ns before the first edge; delay
* in ps from A to Z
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
  let e = ((rise + fall) / 2 - 20f * supply * supply / 2) * 1e15
  echo "energy_$name = $&e"
  meas tran tr trig v(a$name) val=$&half rise=1 targ v(z$name) val=$&half rise=1
  meas tran tf trig v(a$name) val=$&half fall=1 targ v(z$name) val=$&half fall=1
  let dr = tr * 1e12
  let df = tf * 1e12
  echo "delay_{$name}_rise = $&dr"
  echo "delay_{$name}_fall = $&df"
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
