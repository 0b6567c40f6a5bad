* rejoule off current of one {device} against two in series at {corner}
{models}
.option reltol=1e-6 abstol=1e-18 vntol=1e-9
.param vdd={vdd}

* the gates with a drain at vdd have sources of their own, which measure the leakage from drain
* to gate that the stack does not change
v_single single 0 {{vdd}}
v_gate_single gate_single 0 0
x_single single gate_single 0 0 {model} w={w} l={l} ng={ng}

v_stack top 0 {{vdd}}
v_gate_upper gate_upper 0 0
x_upper top gate_upper middle 0 {model} w={w} l={l} ng={ng}
x_lower middle 0 0 0 {model} w={w} l={l} ng={ng}

.save i(v_single) i(v_stack) i(v_gate_single) i(v_gate_upper) v(middle)

.control
set num_threads=1
set appendwrite
echo rejoule point 0
op
let point = 0
write deck.raw
destroy all
quit 0
.endc
.end
