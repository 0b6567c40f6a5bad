* rejoule leakage and truth table {cell} at {corner}
{models}
.param {level_params}

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
{input_sources}
xdut {ports} {cell}{nodeset}

.control
set num_threads=1
set appendwrite
{level_vectors}
let k = 0
while k < {states}
  echo rejoule point $&k
{level_alters}
  reset
  op
  let point = k
  write deck.raw
  destroy all
  let k = k + 1
end
* exit 0 whatever the last point did, so that a failed last point fails alone, by its own
* part of the log and its plot
quit 0
.endc
.end
