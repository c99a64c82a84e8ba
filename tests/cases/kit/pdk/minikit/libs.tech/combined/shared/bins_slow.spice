.param bin_scale=0.93
