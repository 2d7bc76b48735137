energy_TBUFC_X2 : energy per output transition and leakage, TBUFC_X2 against sg13g2_ebufn_2
* ============================================================================
* energy_TBUFC_X2.sp : output energy of TBUFC_X2 and sg13g2_ebufn_2
* ============================================================================
*
* A of each driver comes through a kit sg13g2_buf_1 of its own, with the
* enable held on (EN high, TE_B low) and 20 fF on Z. Every cell and every
* driver has its own supply. A side's energy is that of its cell and its
* driver, averaged over the rising and the falling output edge, less the
* standing power at the end of each window and less C VDD^2 / 2 of the load.
* Leakage is measured on four more copies of each cell, enabled with A at 1
* and at 0, and disabled with Z held at 1 and at 0 as by another driver on
* the track. It is the power of every source on the copy at the end of the
* run: the cell's supply, A, the enable and, when disabled, Z.

.param cl=20f
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vin in  0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vhi hi  0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* TBUFC_X2
* ----------------------------------------------------------------------------

v_dut_cell c_dut 0 {vdd}
v_dut_drv  d_dut 0 {vdd}
xdrv_dut   a_dut in d_dut vss sg13g2_buf_1
xdut       a_dut hi z_dut c_dut vss TBUFC_X2
cl_dut     z_dut 0 {cl}

* ----------------------------------------------------------------------------
* sg13g2_ebufn_2
* ----------------------------------------------------------------------------

v_kit_cell c_kit 0 {vdd}
v_kit_drv  d_kit 0 {vdd}
xdrv_kit   a_kit in d_kit vss sg13g2_buf_1
xkit       z_kit a_kit vss c_kit vss sg13g2_ebufn_2
cl_kit     z_kit 0 {cl}

* ----------------------------------------------------------------------------
* Leakage copies: cell supply, A, enable and held Z each on a source
* ----------------------------------------------------------------------------

v_leak_dut_on_1_cell   cell_leak_dut_on_1  0 {vdd}
v_leak_dut_on_1_a      a_leak_dut_on_1     0 {vdd}
v_leak_dut_on_1_en     en_leak_dut_on_1    0 {vdd}
xleak_dut_on_1         a_leak_dut_on_1 en_leak_dut_on_1 z_leak_dut_on_1 cell_leak_dut_on_1 vss TBUFC_X2

v_leak_dut_on_0_cell   cell_leak_dut_on_0  0 {vdd}
v_leak_dut_on_0_a      a_leak_dut_on_0     0 0
v_leak_dut_on_0_en     en_leak_dut_on_0    0 {vdd}
xleak_dut_on_0         a_leak_dut_on_0 en_leak_dut_on_0 z_leak_dut_on_0 cell_leak_dut_on_0 vss TBUFC_X2

v_leak_dut_off_1_cell  cell_leak_dut_off_1 0 {vdd}
v_leak_dut_off_1_a     a_leak_dut_off_1    0 {vdd}
v_leak_dut_off_1_en    en_leak_dut_off_1   0 0
v_leak_dut_off_1_z     z_leak_dut_off_1    0 {vdd}
xleak_dut_off_1        a_leak_dut_off_1 en_leak_dut_off_1 z_leak_dut_off_1 cell_leak_dut_off_1 vss TBUFC_X2

v_leak_dut_off_0_cell  cell_leak_dut_off_0 0 {vdd}
v_leak_dut_off_0_a     a_leak_dut_off_0    0 0
v_leak_dut_off_0_en    en_leak_dut_off_0   0 0
v_leak_dut_off_0_z     z_leak_dut_off_0    0 0
xleak_dut_off_0        a_leak_dut_off_0 en_leak_dut_off_0 z_leak_dut_off_0 cell_leak_dut_off_0 vss TBUFC_X2

* TE_B is the inverted enable
v_leak_kit_on_1_cell   cell_leak_kit_on_1  0 {vdd}
v_leak_kit_on_1_a      a_leak_kit_on_1     0 {vdd}
v_leak_kit_on_1_en     en_leak_kit_on_1    0 0
xleak_kit_on_1         z_leak_kit_on_1 a_leak_kit_on_1 en_leak_kit_on_1 cell_leak_kit_on_1 vss sg13g2_ebufn_2

v_leak_kit_on_0_cell   cell_leak_kit_on_0  0 {vdd}
v_leak_kit_on_0_a      a_leak_kit_on_0     0 0
v_leak_kit_on_0_en     en_leak_kit_on_0    0 0
xleak_kit_on_0         z_leak_kit_on_0 a_leak_kit_on_0 en_leak_kit_on_0 cell_leak_kit_on_0 vss sg13g2_ebufn_2

v_leak_kit_off_1_cell  cell_leak_kit_off_1 0 {vdd}
v_leak_kit_off_1_a     a_leak_kit_off_1    0 {vdd}
v_leak_kit_off_1_en    en_leak_kit_off_1   0 {vdd}
v_leak_kit_off_1_z     z_leak_kit_off_1    0 {vdd}
xleak_kit_off_1        z_leak_kit_off_1 a_leak_kit_off_1 en_leak_kit_off_1 cell_leak_kit_off_1 vss sg13g2_ebufn_2

v_leak_kit_off_0_cell  cell_leak_kit_off_0 0 {vdd}
v_leak_kit_off_0_a     a_leak_kit_off_0    0 0
v_leak_kit_off_0_en    en_leak_kit_off_0   0 {vdd}
v_leak_kit_off_0_z     z_leak_kit_off_0    0 0
xleak_kit_off_0        z_leak_kit_off_0 a_leak_kit_off_0 en_leak_kit_off_0 cell_leak_kit_off_0 vss sg13g2_ebufn_2

* ----------------------------------------------------------------------------
* Input slew (ps), energy (fJ), output levels (V), leakage (pW)
* ----------------------------------------------------------------------------

.control
tran 2p 11n 0 2p
meas tran supply find v(hi) at=1n
let load = 20e-15 * supply * supply
let low = 0.2 * supply
let high = 0.8 * supply
foreach side dut kit
  meas tran t_rise_{$side} trig v(a_{$side}) val=$&low rise=1 targ v(a_{$side}) val=$&high rise=1
  meas tran t_fall_{$side} trig v(a_{$side}) val=$&high fall=1 targ v(a_{$side}) val=$&low fall=1
  let slew_rise = t_rise_{$side} * 1e12
  let slew_fall = t_fall_{$side} * 1e12
  echo "{$side}_slew_rise = $&slew_rise"
  echo "{$side}_slew_fall = $&slew_fall"
  let total = 0
  foreach part cell drv
    set name = {$side}_{$part}
    meas tran q_rise_{$name} integ i(v_{$name}) from=0.9n to=5.9n
    meas tran q_fall_{$name} integ i(v_{$name}) from=5.9n to=10.9n
    meas tran i_rise_{$name} avg i(v_{$name}) from=5.4n to=5.9n
    meas tran i_fall_{$name} avg i(v_{$name}) from=10.4n to=10.9n
    let rise = -supply * (q_rise_{$name} - 5e-9 * i_rise_{$name})
    let fall = -supply * (q_fall_{$name} - 5e-9 * i_fall_{$name})
    let total = total + rise + fall
    let rise = rise * 1e15
    let fall = fall * 1e15
    echo "{$name}_rise = $&rise"
    echo "{$name}_fall = $&fall"
  end
  let energy = (total - load) / 2 * 1e15
  echo "energy_{$side} = $&energy"
  meas tran z_after_rise_{$side} find v(z_{$side}) at=5.9n
  meas tran z_after_fall_{$side} find v(z_{$side}) at=10.9n
  foreach state on_1 on_0 off_1 off_0
    set name = {$side}_{$state}
    let power = 0
    foreach part cell a en
      meas tran i_{$part}_{$name} avg i(v_leak_{$name}_{$part}) from=10n to=11n
      meas tran v_{$part}_{$name} find v({$part}_leak_{$name}) at=11n
      let power = power - v_{$part}_{$name} * i_{$part}_{$name}
    end
    let leakage_{$name} = power
  end
  foreach bit 1 0
    meas tran held_{$side}_{$bit} find v(z_leak_{$side}_on_{$bit}) at=11n
    set name = {$side}_off_{$bit}
    meas tran i_z_{$name} avg i(v_leak_{$name}_z) from=10n to=11n
    meas tran v_z_{$name} find v(z_leak_{$name}) at=11n
    let leakage_{$name} = leakage_{$name} - v_z_{$name} * i_z_{$name}
  end
  foreach state on_1 on_0 off_1 off_0
    let leakage = leakage_{$side}_{$state} * 1e12
    echo "leakage_{$side}_{$state} = $&leakage"
  end
end
.endc
.end
