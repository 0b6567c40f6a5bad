* rejoule supply energy of a capacitor charged and discharged through a resistor
.param vdd={vdd} cap={cap}
.param res=1k edge=1p t1=0.1n t2=1n

* the discharge switch is closed at the start because with both switches open the two off
* resistances hold out at vdd/2 in the operating point, and the charge would start half way
vdd vdd 0 {{vdd}}
vcharge charge 0 pwl(0 0 {{t1+edge}} 0 {{t1+2*edge}} 1 {{t2}} 1 {{t2+edge}} 0)
vdischarge discharge 0 pwl(0 1 {{t1}} 1 {{t1+edge}} 0 {{t2+edge}} 0 {{t2+2*edge}} 1)
s1 vdd top charge 0 switch
r1 top out {{res}}
c1 out 0 {{cap}}
s2 out bottom discharge 0 switch
r2 bottom 0 {{res}}
.model switch sw vt=0.5 vh=0 ron=1m roff=1e15

.save v(out) i(vdd)

.control
set num_threads=1
set appendwrite
* each list ends with a spare 0, so that a deck of one point still makes vectors
* that ngspice can index
compose resistances values {resistances} 0
compose edges values {edges} 0
compose leads values {leads} 0
compose starts values {starts} 0
compose stops values {stops} 0
compose steps values {steps} 0
let k = 0
while k < {points}
  echo rejoule point $&k
  let res_k = resistances[k]
  let edge_k = edges[k]
  let lead_k = leads[k]
  let start_k = starts[k]
  let stop_k = stops[k]
  let step_k = steps[k]
  alterparam res = $&res_k
  alterparam edge = $&edge_k
  alterparam t1 = $&lead_k
  alterparam t2 = $&start_k
  reset
  tran $&step_k $&stop_k 0 $&step_k
  let point = 0*time + k
  write deck.raw
  destroy all
  let k = k + 1
end
* exit 0 whatever the last point did, so that a failed last point fails alone, by its own
* part of the log and its plot
quit 0
.endc
.end
