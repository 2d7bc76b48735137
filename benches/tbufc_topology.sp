tbufc_topology : three-state driver topologies, energy per output transition
* ============================================================================
* tbufc_topology.sp : every three-state driver candidate, the whole study
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( kit inv_tri nand_nor )
.endc
.include tbufc_topology_bench.sp

* ----------------------------------------------------------------------------
* Other candidates
* ----------------------------------------------------------------------------

vkit vkit 0 'vdd'
vkitd vkitd 0 'vdd'
xdkit akit in vkitd 0 sg13g2_buf_1
xkit zkit akit teb vkit 0 sg13g2_ebufn_2
ckit zkit 0 20f

vinv_tri vinv_tri 0 'vdd'
vinv_trid vinv_trid 0 'vdd'
xdinv_tri ainv_tri in vinv_trid 0 sg13g2_buf_1
xinv_tri ainv_tri en zinv_tri vinv_tri 0 inv_tri
cinv_tri zinv_tri 0 20f

.include tbufc_topology_drawn.sp

.end
