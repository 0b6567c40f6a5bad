raw reader rc step
vin in 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 in y 1k
c1 y 0 1p

.control
set filetype=binary
tran 10p 10n

* inf - inf gives a NaN vector, which ngspice writes with the sign bit set
let huge = 1e300*1e300 + 0*time
let undefined = huge - huge

write raw_tran.raw time v(in) v(y) i(vin) huge undefined
.endc
.end
