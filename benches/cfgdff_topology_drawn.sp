* ============================================================================
* cfgdff_topology_drawn.sp : drawn flip-flop candidate and the lone driver
* ============================================================================
*
* Both decks include this file after the bench file, and the whole deck
* after the other candidates' write cycles: with this file ahead of them
* the solver orders the matrix otherwise, and the kit's figure moved from
* 66.5371 to 66.5198 fJ.

* ----------------------------------------------------------------------------
* Write cycle
* ----------------------------------------------------------------------------

vtg_one_c vtg_one_c 0 1.2
vtg_one_d vtg_one_d 0 1.2
vtg_one_k vtg_one_k 0 1.2
xtg_one q_tg_one vtg_one_c vtg_one_d vtg_one_k d_in clk_in side_tg_one
ctg_one q_tg_one 0 10f

* driver alone, 10 fF and 20 fF
vload10 vload10 0 1.2
xload10 load10 d_in vload10 0 sg13g2_buf_1
cload10 load10 0 10f
vload20 vload20 0 1.2
xload20 load20 d_in vload20 0 sg13g2_buf_1
cload20 load20 0 20f

* ----------------------------------------------------------------------------
* Shift chain on the slow CLK edge
* ----------------------------------------------------------------------------

xchain_tg_onea cd_in ck_in r1_tg_one rn1_tg_one hi 0 tg_one
xchain_tg_oneb r1_tg_one ck_in r2_tg_one rn2_tg_one hi 0 tg_one
