energy_CFGDFF_X1 : write energy and leakage, CFGDFF_X1 against sg13g2_dfrbpq_1
* ============================================================================
* energy_CFGDFF_X1.sp : write cycles of CFGDFF_X1 and sg13g2_dfrbpq_1
* ============================================================================

.param cl=10f
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus: a write of 0 to start, then a write of 1 and a write of 0
* ----------------------------------------------------------------------------

vd   d_in   0 pwl(0 0 5n 0 5.1n {vdd} 13n {vdd} 13.1n 0)
vclk clk_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0
+                 5.5n 0 5.6n {vdd} 6.5n {vdd} 6.6n 0
+                 13.5n 0 13.6n {vdd} 14.5n {vdd} 14.6n 0)
vhi  hi     0 {vdd}
vss  vss    0 0

* ----------------------------------------------------------------------------
* CFGDFF_X1
* ----------------------------------------------------------------------------

v_dut_cell c_dut   0 {vdd}
v_dut_d    dd_dut  0 {vdd}
v_dut_clk  dc_dut  0 {vdd}
xd_dut     d_dut   d_in   dd_dut vss sg13g2_buf_1
xclk_dut   clk_dut clk_in dc_dut vss sg13g2_buf_1
xdut       d_dut clk_dut q_dut qn_dut c_dut vss CFGDFF_X1
cl_dut     q_dut 0 {cl}

* ----------------------------------------------------------------------------
* sg13g2_dfrbpq_1
* ----------------------------------------------------------------------------

* RESET_B is tied to the kit cell's own supply, so whatever it draws is
* counted with the cell.
v_kit_cell c_kit   0 {vdd}
v_kit_d    dd_kit  0 {vdd}
v_kit_clk  dc_kit  0 {vdd}
xd_kit     d_kit   d_in   dd_kit vss sg13g2_buf_1
xclk_kit   clk_kit clk_in dc_kit vss sg13g2_buf_1
xkit       q_kit clk_kit d_kit c_kit c_kit vss sg13g2_dfrbpq_1
cl_kit     q_kit 0 {cl}

* ----------------------------------------------------------------------------
* Stored bits for leakage, CLK low
* ----------------------------------------------------------------------------

v_leak_dut_1 l_dut_1 0 {vdd}
v_leak_dut_0 l_dut_0 0 {vdd}
v_leak_kit_1 l_kit_1 0 {vdd}
v_leak_kit_0 l_kit_0 0 {vdd}
v_leak_dut_1_d ld_dut_1 0 {vdd}
v_leak_dut_0_d ld_dut_0 0 0
v_leak_kit_1_d ld_kit_1 0 {vdd}
v_leak_kit_0_d ld_kit_0 0 0
xleak_dut_1  ld_dut_1 vss q_leak_dut_1 qn_leak_dut_1 l_dut_1 vss CFGDFF_X1
xleak_dut_0  ld_dut_0 vss q_leak_dut_0 qn_leak_dut_0 l_dut_0 vss CFGDFF_X1
xleak_kit_1  q_leak_kit_1 vss ld_kit_1 l_kit_1 l_kit_1 vss sg13g2_dfrbpq_1
xleak_kit_0  q_leak_kit_0 vss ld_kit_0 l_kit_0 l_kit_0 vss sg13g2_dfrbpq_1
* With CLK low the master follows D and the slave loop holds the bit. The
* loop is sa and sb in CFGDFF_X1, and net5 and net2 in sg13g2_dfrbpq_1.
.ic v(xleak_dut_1.sa)=0 v(xleak_dut_1.sb)={vdd} v(xleak_dut_0.sa)={vdd} v(xleak_dut_0.sb)=0
.ic v(xleak_kit_1.net5)={vdd} v(xleak_kit_1.net2)=0 v(xleak_kit_0.net5)=0 v(xleak_kit_0.net2)={vdd}

* ----------------------------------------------------------------------------
* Input slew (ps), energy (fJ), leakage (pW), stored levels (V)
* ----------------------------------------------------------------------------

.control
tran 2p 21n 0 2p
meas tran supply find v(hi) at=1n
let load = 10e-15 * supply * supply
let low = 0.2 * supply
let high = 0.8 * supply
foreach side dut kit
  meas tran t_rise_d_{$side} trig v(d_{$side}) val=$&low rise=1 targ v(d_{$side}) val=$&high rise=1
  meas tran t_fall_d_{$side} trig v(d_{$side}) val=$&high fall=1 targ v(d_{$side}) val=$&low fall=1
  meas tran t_rise_clk_{$side} trig v(clk_{$side}) val=$&low rise=2 targ v(clk_{$side}) val=$&high rise=2
  meas tran t_fall_clk_{$side} trig v(clk_{$side}) val=$&high fall=2 targ v(clk_{$side}) val=$&low fall=2
  foreach pin d clk
    let slew_rise = t_rise_{$pin}_{$side} * 1e12
    let slew_fall = t_fall_{$pin}_{$side} * 1e12
    echo "{$side}_{$pin}_slew_rise = $&slew_rise"
    echo "{$side}_{$pin}_slew_fall = $&slew_fall"
  end
  let total = 0
  foreach part cell d clk
    set name = {$side}_{$part}
    meas tran q_one_{$name} integ i(v_{$name}) from=4.9n to=12.9n
    meas tran q_zero_{$name} integ i(v_{$name}) from=12.9n to=20.9n
    meas tran i_one_{$name} avg i(v_{$name}) from=12.4n to=12.9n
    meas tran i_zero_{$name} avg i(v_{$name}) from=20.4n to=20.9n
    let one = -supply * (q_one_{$name} - 8e-9 * i_one_{$name})
    let zero = -supply * (q_zero_{$name} - 8e-9 * i_zero_{$name})
    let total = total + one + zero
    let one = one * 1e15
    let zero = zero * 1e15
    echo "{$name}_write_1 = $&one"
    echo "{$name}_write_0 = $&zero"
  end
  meas tran q_after_one_{$side} find v(q_{$side}) at=12.9n
  meas tran q_after_zero_{$side} find v(q_{$side}) at=20.9n
  let energy = (total - load) / 2 * 1e15
  echo "energy_{$side} = $&energy"
  foreach bit 1 0
    meas tran i_leak_{$side}_{$bit} avg i(v_leak_{$side}_{$bit}) from=20n to=21n
    meas tran i_input_{$side}_{$bit} avg i(v_leak_{$side}_{$bit}_d) from=20n to=21n
    meas tran v_input_{$side}_{$bit} find v(ld_{$side}_{$bit}) at=21n
    meas tran stored_{$side}_{$bit} find v(q_leak_{$side}_{$bit}) at=21n
    let leakage = -(supply * i_leak_{$side}_{$bit} + v_input_{$side}_{$bit} * i_input_{$side}_{$bit}) * 1e12
    echo "leakage_{$side}_{$bit} = $&leakage"
  end
end
.endc
.end
