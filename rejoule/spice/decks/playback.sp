* rejoule table2D playback of {cell} at {corner}
{models}
.param vdd={vdd} slew={slew} load={load}
.param ramp={{slew/{slew_share}}} rise_at={rise_at} fall_at={fall_at}
{digests}

{subckt}
vin a 0 pwl(0 0 {{rise_at}} 0 {{rise_at+ramp}} {{vdd}} {{fall_at}} {{vdd}} {{fall_at+ramp}} 0)

* the transistor netlist
vdd_t vdd_t 0 {{vdd}}
xdut y_t a vdd_t 0 {cell}
c_t y_t 0 {{load}}

* the same inverter with each transistor a table2D current source fed from its Id table and
* three capacitors that hold its terminal charges over a swing. The table holds Vds >= 0 only,
* and the output overshoots a rail while the input moves, so each device is played back in both
* directions, with drain and source swapped in the second source; outside its table a source
* holds the edge value, which is no current at Vds = 0
vdd_p vdd_p 0 {{vdd}}
an %vd(y_p 0) %vd(a 0) %id(y_p 0) table_n
an_reverse %vd(0 y_p) %vd(a y_p) %id(0 y_p) table_n
ap %vd(vdd_p y_p) %vd(vdd_p a) %id(vdd_p y_p) table_p
ap_reverse %vd(y_p vdd_p) %vd(y_p a) %id(y_p vdd_p) table_p
cgs_n a 0 {cgs_n}
cgd_n a y_p {cgd_n}
cdb_n y_p 0 {cdb_n}
cgs_p a vdd_p {cgs_p}
cgd_p a y_p {cgd_p}
cdb_p y_p vdd_p {cdb_p}
c_p y_p 0 {{load}}
.model table_n table2d (file="{table_n}")
.model table_p table2d (file="{table_p}")

.save v(a) v(y_t) v(y_p) i(vdd_t) i(vdd_p)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
dc vin 0 {vdd} {dc_step}
let point = 0*v(a)
write deck.raw
destroy all
echo rejoule point 1
tran {step} {stop} 0 {step}
let point = 0*time + 1
write deck.raw
destroy all
quit 0
.endc
.end
