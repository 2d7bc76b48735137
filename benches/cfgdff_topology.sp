cfgdff_topology : flip-flop topologies, energy per write cycle
* ============================================================================
* cfgdff_topology.sp : every flip-flop candidate, the whole study
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( kit c2mos_one c2mos_two tg_two tg_one )
.endc
.include cfgdff_topology_bench.sp

* ----------------------------------------------------------------------------
* Write cycles of the other candidates
* ----------------------------------------------------------------------------

vkit_c vkit_c 0 1.2
vkit_d vkit_d 0 1.2
vkit_k vkit_k 0 1.2
xkit q_kit vkit_c vkit_d vkit_k d_in clk_in side_kit
ckit q_kit 0 10f

vc2mos_one_c vc2mos_one_c 0 1.2
vc2mos_one_d vc2mos_one_d 0 1.2
vc2mos_one_k vc2mos_one_k 0 1.2
xc2mos_one q_c2mos_one vc2mos_one_c vc2mos_one_d vc2mos_one_k d_in clk_in side_c2mos_one
cc2mos_one q_c2mos_one 0 10f

vc2mos_two_c vc2mos_two_c 0 1.2
vc2mos_two_d vc2mos_two_d 0 1.2
vc2mos_two_k vc2mos_two_k 0 1.2
xc2mos_two q_c2mos_two vc2mos_two_c vc2mos_two_d vc2mos_two_k d_in clk_in side_c2mos_two
cc2mos_two q_c2mos_two 0 10f

vtg_two_c vtg_two_c 0 1.2
vtg_two_d vtg_two_d 0 1.2
vtg_two_k vtg_two_k 0 1.2
xtg_two q_tg_two vtg_two_c vtg_two_d vtg_two_k d_in clk_in side_tg_two
ctg_two q_tg_two 0 10f

.include cfgdff_topology_drawn.sp

* ----------------------------------------------------------------------------
* Shift chains of the other candidates
* ----------------------------------------------------------------------------

xchain_kita cd_in ck_in r1_kit rn1_kit hi 0 kit
xchain_kitb r1_kit ck_in r2_kit rn2_kit hi 0 kit
xchain_c2mos_onea cd_in ck_in r1_c2mos_one rn1_c2mos_one hi 0 c2mos_one
xchain_c2mos_oneb r1_c2mos_one ck_in r2_c2mos_one rn2_c2mos_one hi 0 c2mos_one
xchain_c2mos_twoa cd_in ck_in r1_c2mos_two rn1_c2mos_two hi 0 c2mos_two
xchain_c2mos_twob r1_c2mos_two ck_in r2_c2mos_two rn2_c2mos_two hi 0 c2mos_two
xchain_tg_twoa cd_in ck_in r1_tg_two rn1_tg_two hi 0 tg_two
xchain_tg_twob r1_tg_two ck_in r2_tg_two rn2_tg_two hi 0 tg_two

.end
