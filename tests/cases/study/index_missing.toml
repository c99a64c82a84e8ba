[study]
name = "index_missing"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a21oi_1"]
conditions = ["tt_1v80_27c", "ss_1v62_125c"]
index = "index"
output = "out"
