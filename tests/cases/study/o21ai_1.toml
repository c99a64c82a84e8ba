[study]
name = "o21ai_1"
kit = "sky130A"
anchor = "tt_1v80_27c"
cells = ["sky130_fd_sc_hd__o21ai_1"]
conditions = ["tt_1v80_27c", "ss_1v62_125c"]
index = "tests/cases/study/index_o21ai_1"
output = "build/o21ai_1"
