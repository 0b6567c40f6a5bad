raw reader rc sweep
.param rval=1k
vin in 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 in y {rval}
c1 y 0 1p

.control
set filetype=binary
set appendwrite
set k = 0
foreach rv 1k 2k 4k
  alterparam rval = $rv
  reset
  tran 10p 10n
  let point = 0*time + $k
  write raw_sweep.raw time v(in) v(y) i(vin) point
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
