* rejoule Id of {device} at {corner} against its table, at the table's interval midpoints
{models}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{digest}

* pmos sources are turned round as in the sweep; vm and vt measure the transistor and the table
{drain_source}
{gate_source}
{transistor_meter}
xm dm g 0 0 {model} w={w} l={l} ng={ng}
{table_meter}
at {table_ports} table
.model table table2d (file="{table}")

.save i(vm) i(vt) v(d) v(g)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
dc vds {coarse_start} {coarse_stop} {coarse_step} vgs {vgs_start} {vgs_stop} {vgs_step}
let point = 0*v(d)
write deck.raw
destroy all
echo rejoule point 1
dc vds {fine_start} {fine_stop} {fine_step} vgs {vgs_start} {vgs_stop} {vgs_step}
let point = 0*v(d) + 1
write deck.raw
destroy all
quit 0
.endc
.end
