# sg13g2_dfrbp_1 with the slave's two nodes named the wrong way round, so that every .nodeset
# proposes the other stored bit
[sg13g2_dfrbp_1]
master = "net4"
master_bar = "net6"
slave = "net2"
slave_bar = "net5"
