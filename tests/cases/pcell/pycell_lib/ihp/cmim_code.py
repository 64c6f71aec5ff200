w_min = 1.14
