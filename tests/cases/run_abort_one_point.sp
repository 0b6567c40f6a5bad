* rejoule run layer, three points of which the second stops at 0.5 ns
.param tbad=10n
b1 x 0 v = time > tbad ? (v(x) > 0.5 ? 0 : 1) : 0
r2 x 0 1k

.control
set num_threads=1
set appendwrite
compose tbads values 10n 0.5n 10n
let k = 0
while k < length(tbads)
  let tbad_k = tbads[k]
  alterparam tbad = $&tbad_k
  echo rejoule point $&k
  reset
  tran 1p 3n
  let point = 0*time + k
  write deck.raw
  destroy all
  let k = k + 1
end
.endc
.end
