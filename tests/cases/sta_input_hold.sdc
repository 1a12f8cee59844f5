set_multicycle_path -hold -end -1 -rise_from [get_clocks clk] -to [get_pins {u1/A u1/B}]
