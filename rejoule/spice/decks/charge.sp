* rejoule terminal charges of {device} at {corner}
{models}
.param vdd={vdd} ramp={ramp} lead={lead}

* point 0 ramps the drain with the gate off, point 1 the gate with the drain at the source;
* pmos sources are turned round as in the sweep
.param drain_on=0 gate_on=0
{drain_source} pwl(0 0 {{lead}} 0 {{lead+ramp}} {{drain_on*vdd}})
{gate_source} pwl(0 0 {{lead}} 0 {{lead+ramp}} {{gate_on*vdd}})
xm d g 0 0 {model} w={w} l={l} ng={ng}

.save i(vds) i(vgs)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
alterparam drain_on = 1
alterparam gate_on = 0
reset
tran {step} {stop} 0 {step}
let point = 0*time
write deck.raw
destroy all
echo rejoule point 1
alterparam drain_on = 0
alterparam gate_on = 1
reset
tran {step} {stop} 0 {step}
let point = 0*time + 1
write deck.raw
destroy all
quit 0
.endc
.end
