# DONE's inverter and delay cell stay as written
# The flow's buffer removal and repair would otherwise take the delay cell for a spare buffer.
set_dont_touch [get_cells {done_invert done_delay}]
