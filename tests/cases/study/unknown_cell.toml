[study]
name = "unknown_cell"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__clkinv_8",
         "sky130_fd_sc_hd__nand9_1"]
conditions = ["tt_1v80_27c"]
index = "index"
output = "build/unknown_cell"
