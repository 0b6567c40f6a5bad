[flop_good]
master = "net4"
master_bar = "net6"
slave = "NET5"
slave_bar = "net2"

[flop_missing_role]
master = "net4"
master_bar = "net6"
slave = "net5"

[flop_unknown_role]
master = "net4"
master_bar = "net6"
slave = "net5"
slave_bar = "net2"
scan = "net7"

[flop_garbled_name]
master = "xdut.net4"
master_bar = "net6"
slave = "net5"
slave_bar = "net2"

[flop_number]
master = "net4"
master_bar = 6
slave = "net5"
slave_bar = "net2"
