raw reader rc low-pass ac
vin in 0 dc 0 ac 1
r1 in y 1k
c1 y 0 1p
r2 y 0 10k
.ac dec 10 1k 10g

.control
set filetype=binary
run raw_ac.raw
.endc
.end
