* rejoule Id table of {device} at {corner}
{models}

* tight tolerances, because the subthreshold fit reads currents down to tens of pA
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* the pmos sources are turned round, so that both sweeps run over positive values and the
* table holds Vsg and Vsd
{drain_source}
{gate_source}
xm d g 0 0 {model} w={w} l={l} ng={ng}

.save v(d) v(g) i(vds)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
dc vds 0 {vds_stop} {vds_step} vgs 0 {vgs_stop} {vgs_step}
let point = 0*v(d)
write deck.raw
destroy all
echo rejoule point 1
dc vds 0 {fine_stop} {fine_step} vgs 0 {vgs_stop} {vgs_step}
let point = 0*v(d) + 1
write deck.raw
destroy all
quit 0
.endc
.end
