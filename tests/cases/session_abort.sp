* rejoule repeat of aborted points, which abort while their step is 1 ps or more
.param tbad=10n
b1 x 0 v = time > tbad ? (v(x) > 0.5 ? 0 : 1) : 0
r2 x 0 1k

.control
set num_threads=1
set appendwrite
compose tbads values {tbads} 0
compose steps values {steps} 0
let k = 0
while k < {points}
  echo rejoule point $&k
  let tbad_k = tbads[k]
  let step_k = steps[k]
  alterparam tbad = $&tbad_k
  reset
  tran $&step_k 3n 0 $&step_k
  let point = 0*time + k
  write deck.raw
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
