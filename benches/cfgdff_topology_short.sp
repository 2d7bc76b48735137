cfgdff_topology_short : drawn flip-flop alone, energy per write cycle
* ============================================================================
* cfgdff_topology_short.sp : drawn flip-flop candidate alone, for the tests
* ============================================================================
*
* Run in a folder that holds the kit's .spiceinit and both included files,
* with PDK=ihp-sg13g2.

.control
set candidates = ( tg_one )
.endc
.include cfgdff_topology_bench.sp
.include cfgdff_topology_drawn.sp

.end
