flop_good = 4
