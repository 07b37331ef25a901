set_io_pin_constraint -pin_names {clk_raw amp_ok amp_held en run} -region left:*
set_io_pin_constraint -pin_names {clk_out ready} -region bottom:*
