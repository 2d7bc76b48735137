mux4c_topology : 4:1 mux topologies, energy per data transition
* ============================================================================
* mux4c_topology.sp : every mux candidate, the whole study
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( kit tri_tg tg_tg tg_tri tri_tri )
.endc
.include mux4c_topology_bench.sp

* ----------------------------------------------------------------------------
* Other candidates
* ----------------------------------------------------------------------------

vkit vkit 0 'vdd'
vkitd vkitd 0 'vdd'
xdkit akit in vkitd 0 sg13g2_buf_1
xkit xkit akit 0 0 0 s0 s1 vkit 0 sg13g2_mux4_1
ckit xkit 0 10f

vtri_tg vtri_tg 0 'vdd'
vtri_tgd vtri_tgd 0 'vdd'
xdtri_tg atri_tg in vtri_tgd 0 sg13g2_buf_1
xtri_tg xtri_tg atri_tg 0 0 0 s0 s1 vtri_tg 0 tri_tg
ctri_tg xtri_tg 0 10f

vtg_tg vtg_tg 0 'vdd'
vtg_tgd vtg_tgd 0 'vdd'
xdtg_tg atg_tg in vtg_tgd 0 sg13g2_buf_1
xtg_tg xtg_tg atg_tg 0 0 0 s0 s1 vtg_tg 0 tg_tg
ctg_tg xtg_tg 0 10f

vtri_tri vtri_tri 0 'vdd'
vtri_trid vtri_trid 0 'vdd'
xdtri_tri atri_tri in vtri_trid 0 sg13g2_buf_1
xtri_tri xtri_tri atri_tri 0 0 0 s0 s1 vtri_tri 0 tri_tri
ctri_tri xtri_tri 0 10f

.include mux4c_topology_drawn.sp

.end
