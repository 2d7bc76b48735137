mux4c_topology_short : drawn mux alone, energy per data transition
* ============================================================================
* mux4c_topology_short.sp : drawn mux candidate alone, for the tests
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( tg_tri )
.endc
.include mux4c_topology_bench.sp
.include mux4c_topology_drawn.sp

.end
