[[group]]
id = "Y_A_neg"
index_1 = [0.01, 0.5]
index_2 = [0.0005, 0.01]
checks = [[0.255, 0.00525]]
check_ratios = [0.5]
windows = [
    [0.4, 0.001, 0.5, 0.002],
    [0.6, 0.001, 0.7, 0.002],
    [0.9, 0.001, 1.1, 0.002],
    [1.2, 0.0012, 1.3, 0.0013],
    [0.8, 0.001, 0.9, 0.001],
]

[[group]]
id = "Y_B_neg"
index_1 = [0.01, 0.5]
index_2 = [0.0005, 0.01]
checks = [[0.255, 0.00525]]
check_ratios = [0.5]
windows = [
    [0.4, 0.001, 0.5, 0.002],
    [0.6, 0.001, 0.7, 0.002],
    [0.9, 0.001, 1.1, 0.002],
    [1.2, 0.0012, 1.3, 0.0013],
]
