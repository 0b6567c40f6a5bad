* rejoule run layer, points written in the order 0 2 1
vin in 0 pulse(0 1 0.5n 100p 100p 1n 10n)
r1 in y 1k
c1 y 0 100f

.control
set num_threads=1
set appendwrite
compose order values 0 2 1
let k = 0
while k < length(order)
  let index = order[k]
  echo rejoule point $&index
  reset
  tran 1p 3n
  let point = 0*time + index
  write deck.raw
  destroy all
  let k = k + 1
end
.endc
.end
