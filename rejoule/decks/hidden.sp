* rejoule hidden power {cell} {pin} when {when} at {corner}
.lib cornerMOSlv.lib {section}
.temp {temp}
.param vdd={vdd}
.param slew=0.1n t1={t1} t2=1n
.param ramp={{slew/0.6}}

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
v{pin} {pin} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)
{side_sources}
xdut {ports} {cell}
{loads}

.save v({pin}) i(vdd) {saves}

.control
set num_threads=1
set appendwrite
compose slews values {slews}
compose starts values {starts}
compose stops values {stops}
compose steps values {steps}
let k = 0
while k < length(slews)
  let slew_k = slews[k]
  let start_k = starts[k]
  let stop_k = stops[k]
  let step_k = steps[k]
  alterparam slew = $&slew_k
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
