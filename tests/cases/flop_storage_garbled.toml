[flop_good]
master = "net4
master_bar = "net6"
