* stack factor of sg13_lv_nmos, 1.0 um by 0.13 um, at 1.2 V, mos_tt at 25 C, by load line: the
* middle node of two off devices in series is swept, and the stack settles where the upper
* device's source current equals the lower device's drain current
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

vmiddle middle 0 0
vlower middle lower_drain 0
x_lower lower_drain 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vtop top 0 1.2
vupper upper_source middle 0
x_upper top 0 upper_source 0 sg13_lv_nmos w=1u l=0.13u ng=1

vsingle single 0 1.2
x_single single 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set num_threads=1
dc vmiddle 0 0.3 0.0001
let into_lower = i(vlower)
let from_upper = i(vupper)
let balance = from_upper - into_lower
let supply = -i(vtop)
meas dc settled when balance=0
meas dc stacked find supply at=settled
let single = -i(vsingle)
let single_now = single[0]
let factor = single_now / stacked
echo "second stack_middle = $&settled"
echo "second stack_factor = $&factor"
quit 0
.endc
.end
