set_multicycle_path -hold -end -1 -to [get_pins {u1/A u1/B}]
