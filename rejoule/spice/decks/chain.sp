* rejoule gate {top} at {corner}
{models}
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
{sources}
{instances}
{loads}

.save {saves}

.control
set num_threads=1
echo rejoule point 0
tran {step} {stop} 0 {step}
let point = 0*time
write deck.raw
quit 0
.endc
.end
