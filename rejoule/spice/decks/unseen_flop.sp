* rejoule unseen flop {cell} {pin} {edge} from {start} at {corner}
{models}
.param slew={slew} t1={t1} first={first}
.param ramp={{slew/0.6}}
* gear, so that the settled supply current does not ring from point to point over the long hold
.option method=gear

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
v{pin} {pin} 0 pwl(0 {{first}} {{t1}} {{first}} {{t1+ramp}} {{vdd-first}})
{side_sources}
xdut {ports} {cell}
* the stored state before the edge; the .op may still settle elsewhere, which the check of the
* outputs and the master node at time 0 catches
.nodeset {nodeset}
{loads}

* pwl corners are breakpoints, which hold the step down through the edge as in the creep deck
vpace pace 0 pwl({corners})

.save v({pin}) i(vdd) {saves}{currents}

.control
set num_threads=1
echo rejoule point 0
tran {step} {stop} 0 {largest}
let point = 0*time
write deck.raw
quit 0
.endc
.end
