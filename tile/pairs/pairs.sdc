# ============================================================================
# pairs.sdc : virtual clock for the combinational pairs block
# ============================================================================

# The ports are timed against a virtual clock. No clock reaches the latch
# enables or the flop clocks, so their data pins stay unconstrained, which a
# routing test can accept.
create_clock -name virtual_clock -period 10.0

set_input_delay  1.0 -clock virtual_clock [all_inputs]
set_output_delay 1.0 -clock virtual_clock [all_outputs]
