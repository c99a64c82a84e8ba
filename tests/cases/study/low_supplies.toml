[study]
name = "low_supplies"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__clkinv_8"]
conditions = ["tt_1v80_27c", "ss_1v00_n40c", "tt_1v30_27c"]
index = "index"
output = "build/low_supplies"
