* rejoule supply energy of a capacitor charged and discharged through a resistor
.param vdd={vdd} cap={cap}
.param res=1k t1={t1} t2=1n edge={edge}

vdd vdd 0 {{vdd}}
vcharge charge 0 pwl(0 0 {{t1}} 0 {{t1+edge}} 1 {{t2}} 1 {{t2+edge}} 0)
vdischarge discharge 0 pwl(0 0 {{t2+edge}} 0 {{t2+2*edge}} 1)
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
compose resistances values {resistances}
compose starts values {starts}
compose stops values {stops}
compose steps values {steps}
let k = 0
while k < length(resistances)
  let res_k = resistances[k]
  let start_k = starts[k]
  let stop_k = stops[k]
  let step_k = steps[k]
  alterparam res = $&res_k
  alterparam t2 = $&start_k
  echo rejoule point $&k
  reset
  tran $&step_k $&stop_k 0 $&step_k
  * ngspice 45 can stop one rounding step short of the stop time and abort there; such a run
  * is repeated once with a longer stop and a smaller step, and only the repeat is written and judged
  let reached = time[length(time) - 1]
  if reached < stop_k
    if reached > stop_k * 0.999999
      let stop_k = stop_k * 1.0001
      let step_k = step_k * 0.9
      echo rejoule point $&k again
      reset
      tran $&step_k $&stop_k 0 $&step_k
    end
  end
  let point = 0*time + k
  write deck.raw
  destroy all
  let k = k + 1
end
.endc
.end
