tbufc_topology_short : drawn three-state driver alone, energy per transition
* ============================================================================
* tbufc_topology_short.sp : drawn three-state driver alone, for the tests
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( nand_nor )
.endc
.include tbufc_topology_bench.sp
.include tbufc_topology_drawn.sp

.end
