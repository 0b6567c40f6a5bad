* rejoule one Id entry of each table at {corner} by .op, each device wired as in a cell
{models}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

{instances}

.save {saves}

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
