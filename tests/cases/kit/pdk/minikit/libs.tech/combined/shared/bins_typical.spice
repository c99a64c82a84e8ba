.param bin_scale=1.00
