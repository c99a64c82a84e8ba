# frozen index of sky130_fd_sc_hd__a21oi_1 without its group Y_B1_neg

[[group]]
id = "Y_A1_neg"
index_1 = [0.01, 0.1, 1.5]
index_2 = [0.0005, 0.005, 0.05]
checks = [[0.05, 0.002]]
check_ratios = [0.8]
windows = [
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
]

[[group]]
id = "Y_A2_neg"
index_1 = [0.01, 0.1, 1.5]
index_2 = [0.0005, 0.005, 0.05]
checks = [[0.05, 0.002]]
check_ratios = [0.8]
windows = [
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
    [0.2, 0.0005, 0.3, 0.0008],
]
