* rejoule pin capacitance {cell} {pin} when {when} at {corner}
.lib cornerMOSlv.lib {section}
.temp {temp}
.param vdd={vdd}
.param slew={slew} t1={t1} t2={start}
.param ramp={{slew/0.6}}

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
v{pin} {pin} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)
{side_sources}
xdut {ports} {cell}
{loads}

.save v({pin}) i(v{pin}) i(vdd) {saves}

.control
set num_threads=1
set appendwrite
echo rejoule point 0
tran {step} {stop} 0 {step}
let point = 0*time
write deck.raw
* exit 0 whatever the last point did, so that a failed last point fails alone, by its own
* part of the log and its plot
quit 0
.endc
.end
