* ============================================================================
* mux4c_topology_drawn.sp : drawn mux candidate and the lone driver
* ============================================================================

* drawn candidate
vtg_tri vtg_tri 0 'vdd'
vtg_trid vtg_trid 0 'vdd'
xdtg_tri atg_tri in vtg_trid 0 sg13g2_buf_1
xtg_tri xtg_tri atg_tri 0 0 0 s0 s1 vtg_tri 0 tg_tri
ctg_tri xtg_tri 0 10f

* driver alone, 10 fF and 20 fF
vload10 vload10 0 'vdd'
xload10 load10 in vload10 0 sg13g2_buf_1
cload10 load10 0 10f
vload20 vload20 0 'vdd'
xload20 load20 in vload20 0 sg13g2_buf_1
cload20 load20 0 20f
