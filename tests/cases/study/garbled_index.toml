[[group]]
id = "Y_A_neg"
index_1 = [0.01, 0.005, 0.1]
index_2 = [0.0005, 0.001]
checks = [[0.02, 0.0007]]
check_ratios = [0.5]
