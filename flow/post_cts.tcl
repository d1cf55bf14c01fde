# repair after the tree, against propagated clocks
set ::clock_tree_built 1
read_sdc $::env(BARMETA_SDC)

# The decisions reach their registers through the input buffers and the bit
# select, which take longer than the 0.4 ns by which DL leads done at the slow
# corner. We delay done ahead of its tree to give that time back, because
# everything else clocked by done has several nanoseconds to spare.
# The tool appends a number to the names.
insert_buffer -buffer_cell sg13g2_dlygate4sd3_1 -net done \
    -buffer_name done_delay -net_name done_delayed
set_dont_touch [get_cells done_delay*]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
