* rejoule creep {cell} {pin} {edge} when {when} at {corner}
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
xdut {ports} {cell}{nodeset}
{loads}

* every pwl corner is a breakpoint, after which ngspice steps a tenth of the gap to the next
* corner and doubles from there, so these corners keep the step below about half their gap
* up to the last one; after it the step is the simulator's own, up to the tran's largest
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
