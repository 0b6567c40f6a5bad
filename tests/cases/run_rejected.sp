* rejoule run layer, a device with an unknown model
r1 x 0 1k
q1 x y 0 nosuchmodel

.control
set num_threads=1
let k = 0
echo rejoule point $&k
tran 1p 3n
let point = 0*time + k
write deck.raw
.endc
.end
