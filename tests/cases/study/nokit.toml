[study]
name = "nokit"
kit = "nokit"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__clkinv_8"]
conditions = ["tt_1v80_27c"]
index = "index"
output = "build/nokit"
