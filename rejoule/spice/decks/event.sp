* rejoule {kind} {cell} {pin} {what} at {corner}
{models}
.param slew=0.1n load=1f t1={t1} first=0 pace=1 gap=1p count=1 {level_params}
.param ramp={{slew/0.6}}

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
v{pin} {pin} 0 pwl(0 {{first}} {{t1}} {{first}} {{t1+ramp}} {{vdd-first}})
{side_sources}
xdut {ports} {cell}
* the stored state each point starts from; the .op may still settle elsewhere, which the point's
* check of the outputs and the master node at time 0 catches
.nodeset {nodeset}
* every corner of this pulse is a breakpoint, which holds the step down while the nodes move
vpace pace 0 pulse(0 1 {{pace}} {{gap}} {{gap}} {{gap}} {{4*gap}} {{count}})
{loads}

.save v({pin}) i(v{pin}) i(vdd) {saves}

.control
set num_threads=1
set appendwrite
* each list ends with a spare 0, so that a deck of one point still makes vectors
* that ngspice can index
compose slews values {slews} 0
compose loads values {load_list} 0
compose firsts values {firsts} 0
compose stops values {stops} 0
compose steps values {steps} 0
compose caps values {caps} 0
compose paces values {paces} 0
compose gaps values {gaps} 0
compose counts values {counts} 0
{level_vectors}
* each point is one input edge from its own stored state, and its tran starts from the .op of
* that state, as if it had been held indefinitely
let k = 0
while k < {points}
  echo rejoule point $&k
  let slew_k = slews[k]
  let load_k = loads[k]
  let first_k = firsts[k]
  let stop_k = stops[k]
  let step_k = steps[k]
  let cap_k = caps[k]
  let pace_k = paces[k]
  let gap_k = gaps[k]
  let count_k = counts[k]
  alterparam slew = $&slew_k
  alterparam load = $&load_k
  alterparam first = $&first_k
  alterparam pace = $&pace_k
  alterparam gap = $&gap_k
  alterparam count = $&count_k
{level_alters}
  reset
  tran $&step_k $&stop_k 0 $&cap_k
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
