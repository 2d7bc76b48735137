# ============================================================================
# names.py : names of the drawn cells of the library
# ============================================================================

# the cells that cells.GENERATORS draws, in the library's order
CELLS = ("CFGLATCH_X1", "CFGDFF_X1", "MUX4C_X1", "TBUFC_X2")
