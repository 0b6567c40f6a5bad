* rejoule run layer, the last of three points is never written
vin in 0 pulse(0 1 0.5n 100p 100p 1n 10n)
r1 in y 1k
c1 y 0 100f

.control
set num_threads=1
set appendwrite
let k = 0
while k < 3
  echo rejoule point $&k
  reset
  tran 1p 3n
  let point = 0*time + k
  if k < 2
    write deck.raw
  end
  destroy all
  let k = k + 1
end
.endc
.end
