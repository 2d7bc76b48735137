* ============================================================================
* tbufc_topology_drawn.sp : drawn three-state driver and the lone driver
* ============================================================================

* drawn candidate
vnand_nor vnand_nor 0 'vdd'
vnand_nord vnand_nord 0 'vdd'
xdnand_nor anand_nor in vnand_nord 0 sg13g2_buf_1
xnand_nor anand_nor en znand_nor vnand_nor 0 nand_nor
cnand_nor znand_nor 0 20f

* driver alone, 10 fF and 20 fF
vload10 vload10 0 'vdd'
xload10 load10 in vload10 0 sg13g2_buf_1
cload10 load10 0 10f
vload20 vload20 0 'vdd'
xload20 load20 in vload20 0 sg13g2_buf_1
cload20 load20 0 20f
