energy_MUX4C_X1 : energy per data transition, MUX4C_X1 against sg13g2_mux4_1
* ============================================================================
* energy_MUX4C_X1.sp : data energy of MUX4C_X1 and sg13g2_mux4_1
* ============================================================================
*
* Each mux is placed once for every select state, X = A[S1 S0], with the
* selects and the other data inputs static and the selected input driven by
* a kit sg13g2_buf_1 of its own. Every cell and every driver has its own
* supply. A side's energy is that of its cell and its driver, averaged over
* the rising and the falling output edge, less the standing power at the end
* of each window and less C VDD^2 / 2 of the load.

.param cl=10f
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vin in  0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vhi hi  0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* MUX4C_X1
* ----------------------------------------------------------------------------

v_dut_cell_00 c_dut_00 0 {vdd}
v_dut_drv_00  d_dut_00 0 {vdd}
xdrv_dut_00   a_dut_00 in d_dut_00 vss sg13g2_buf_1
xdut_00       a_dut_00 vss vss vss vss vss x_dut_00 c_dut_00 vss MUX4C_X1
cl_dut_00     x_dut_00 0 {cl}

v_dut_cell_01 c_dut_01 0 {vdd}
v_dut_drv_01  d_dut_01 0 {vdd}
xdrv_dut_01   a_dut_01 in d_dut_01 vss sg13g2_buf_1
xdut_01       vss a_dut_01 vss vss hi vss x_dut_01 c_dut_01 vss MUX4C_X1
cl_dut_01     x_dut_01 0 {cl}

v_dut_cell_10 c_dut_10 0 {vdd}
v_dut_drv_10  d_dut_10 0 {vdd}
xdrv_dut_10   a_dut_10 in d_dut_10 vss sg13g2_buf_1
xdut_10       vss vss a_dut_10 vss vss hi x_dut_10 c_dut_10 vss MUX4C_X1
cl_dut_10     x_dut_10 0 {cl}

v_dut_cell_11 c_dut_11 0 {vdd}
v_dut_drv_11  d_dut_11 0 {vdd}
xdrv_dut_11   a_dut_11 in d_dut_11 vss sg13g2_buf_1
xdut_11       vss vss vss a_dut_11 hi hi x_dut_11 c_dut_11 vss MUX4C_X1
cl_dut_11     x_dut_11 0 {cl}

* ----------------------------------------------------------------------------
* sg13g2_mux4_1
* ----------------------------------------------------------------------------

v_kit_cell_00 c_kit_00 0 {vdd}
v_kit_drv_00  d_kit_00 0 {vdd}
xdrv_kit_00   a_kit_00 in d_kit_00 vss sg13g2_buf_1
xkit_00       x_kit_00 a_kit_00 vss vss vss vss vss c_kit_00 vss sg13g2_mux4_1
cl_kit_00     x_kit_00 0 {cl}

v_kit_cell_01 c_kit_01 0 {vdd}
v_kit_drv_01  d_kit_01 0 {vdd}
xdrv_kit_01   a_kit_01 in d_kit_01 vss sg13g2_buf_1
xkit_01       x_kit_01 vss a_kit_01 vss vss hi vss c_kit_01 vss sg13g2_mux4_1
cl_kit_01     x_kit_01 0 {cl}

v_kit_cell_10 c_kit_10 0 {vdd}
v_kit_drv_10  d_kit_10 0 {vdd}
xdrv_kit_10   a_kit_10 in d_kit_10 vss sg13g2_buf_1
xkit_10       x_kit_10 vss vss a_kit_10 vss vss hi c_kit_10 vss sg13g2_mux4_1
cl_kit_10     x_kit_10 0 {cl}

v_kit_cell_11 c_kit_11 0 {vdd}
v_kit_drv_11  d_kit_11 0 {vdd}
xdrv_kit_11   a_kit_11 in d_kit_11 vss sg13g2_buf_1
xkit_11       x_kit_11 vss vss vss a_kit_11 hi hi c_kit_11 vss sg13g2_mux4_1
cl_kit_11     x_kit_11 0 {cl}

* ----------------------------------------------------------------------------
* Energy (fJ) and input slew (ps)
* ----------------------------------------------------------------------------

.control
tran 2p 11n 0 2p
meas tran supply find v(hi) at=1n
let load = 10e-15 * supply * supply
let low = 0.2 * supply
let high = 0.8 * supply
foreach state 00 01 10 11
  foreach side dut kit
    meas tran t_rise_{$side}_{$state} trig v(a_{$side}_{$state}) val=$&low rise=1 targ v(a_{$side}_{$state}) val=$&high rise=1
    meas tran t_fall_{$side}_{$state} trig v(a_{$side}_{$state}) val=$&high fall=1 targ v(a_{$side}_{$state}) val=$&low fall=1
    let slew_rise = t_rise_{$side}_{$state} * 1e12
    let slew_fall = t_fall_{$side}_{$state} * 1e12
    echo "{$side}_slew_rise_{$state} = $&slew_rise"
    echo "{$side}_slew_fall_{$state} = $&slew_fall"
    let total = 0
    foreach part cell drv
      set name = {$side}_{$part}_{$state}
      meas tran q_rise_{$name} integ i(v_{$name}) from=0.9n to=5.9n
      meas tran q_fall_{$name} integ i(v_{$name}) from=5.9n to=10.9n
      meas tran i_rise_{$name} avg i(v_{$name}) from=5.4n to=5.9n
      meas tran i_fall_{$name} avg i(v_{$name}) from=10.4n to=10.9n
      let rise = -supply * (q_rise_{$name} - 5e-9 * i_rise_{$name})
      let fall = -supply * (q_fall_{$name} - 5e-9 * i_fall_{$name})
      let total = total + rise + fall
      let rise = rise * 1e15
      let fall = fall * 1e15
      echo "{$side}_{$part}_rise_{$state} = $&rise"
      echo "{$side}_{$part}_fall_{$state} = $&fall"
    end
    let energy = (total - load) / 2 * 1e15
    echo "energy_{$side}_{$state} = $&energy"
  end
end
.endc
.end
