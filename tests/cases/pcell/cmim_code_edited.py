w_min = 1.15
