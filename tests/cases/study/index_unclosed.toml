[[group]]
id = "Y_A_neg"
index_1 = [0.01, 0.5]
index_2 = [0.0005, 0.01
checks = [[0.255, 0.00525]]
check_ratios = [0.5]
