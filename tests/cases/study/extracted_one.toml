[study]
name = "extracted_one"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__a21oi_1"]
conditions = ["tt_1v80_27c"]
netlists = "extracted"
methods = []
index = "index"
output = "out"
