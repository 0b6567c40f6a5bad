* rejoule gate and junction leakage of {device} at {corner}
{models}
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

* every terminal of the off device has a source of its own, so that the drain current splits into
* the channel (out of the source) and the floor (out of the gate and the bulk); the pmos sources
* are turned round as in the Id table
{drain_source}
{gate_source}
{source_source}
{bulk_source}
xm d g s b {model} w={w} l={l} ng={ng}

* a second device, on, for the gate current; it is not made by altering the first, because an
* op after alter gave a pmos gate current 7% off a fresh op of the same bias
{gate_on_source}
xon 0 gon 0 0 {model} w={w} l={l} ng={ng}

* a third device, on, with drain and source together at the swept channel voltage, for the gate
* current that a channel at a floating node leaves
{channel_gate_source}
{channel_source}
xgc c gc c 0 {model} w={w} l={l} ng={ng}

.save v(d) v(g) v(gon) v(c) i(vd) i(vg) i(vs) i(vb) i(vgon) i(vgc)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
dc vd 0 {vds_stop} {vds_step}
let point = 0*v(d)
write deck.raw
destroy all
echo rejoule point 1
op
let point = 1
write deck.raw
destroy all
echo rejoule point 2
* under the deck's tolerances the psp model often fails to converge along this sweep and falls
* back on a transient op that leaves a spike of nanoamperes, and with the default gmin some
* channel voltages settle on a solution that carries gmin times the gate's voltage; with these
* options every corner sweeps clean and the gate current at VDD is unchanged
option gmin=1e-15 reltol=1e-3 abstol=1e-15
dc vc 0 {vdd} {vds_step}
let point = 2 + 0*v(c)
write deck.raw
destroy all
quit 0
.endc
.end
