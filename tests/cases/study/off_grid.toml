[study]
name = "off_grid"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__clkinv_8"]
conditions = ["tt_1v80_27c", "tt_1v70_85c"]
index = "index"
output = "build/off_grid"
