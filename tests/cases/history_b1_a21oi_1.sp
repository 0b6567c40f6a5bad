* falling-edge energy of sg13g2_a21oi_1 B1 with A1 = A2 = 1 after B1 was held high for 2 ns and for 200 us, slew 0.0186 ns into 1 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.option method=gear
.param hold=2n grid_off=0

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
XMN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN2 net1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN1 Y A1 net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP1 net2 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends

* ramps of 0.031 ns are the 0.0186 ns 20-80% slew over 0.6, and the hold runs from the end of the
* rising ramp to the start of the falling one
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 1.2
va2 a2 0 1.2
vb1 b1 0 dc 0 pwl(0 0 0.1n 0 0.131n 1.2 {0.131n+hold} 1.2 {0.162n+hold} 0)
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cy y 0 1f

* ngspice keeps one maximum step for a whole run, so the long hold would carry microsecond steps into
* the falling edge. This pulse train puts a breakpoint every 0.5 ps from the window's open to 5.35 ns
* after the edge and holds the step that fine there. Every breakpoint also drops the integration to
* first order, so the 2 ns hold is run with the grid and without it. grid_off moves it out of a run.
vgrid grid 0 pulse(0 1 {0.081n+hold+grid_off} 0.5p 0.5p 0.5p 2p 2700)
rgrid grid 0 1k

.control
set num_threads=1

* The falling edge's window runs from 0.05 ns before B1 moves to 5 ns after it, as in
* second_settled_b1_a21oi_1.sp. The times below are written out for each hold.

* leakage and node voltages of B1 low and of B1 high
op
let leak_low = -i(vdd)
set leak_low = $&leak_low
alter vb1 dc=1.2
op
let leak_high = -i(vdd)
set leak_high = $&leak_high
let y_high = v(y)
let net1_high = v(xdut.net1)
let net2_high = v(xdut.net2)
set y_high = $&y_high
set net1_high = $&net1_high
set net2_high = $&net2_high
alter vb1 dc=0

* 2 ns hold with a 0.5 ps maximum step throughout and no grid
alterparam grid_off=1
reset
tran 0.5p 7.7n 0 0.5p
meas tran mid_fall when v(b1)=0.6 fall=1
meas tran net2_before find v(xdut.net2) at=2.081n
meas tran q_fall integ i(vdd) from=2.081n to=7.131n
let e_fall = -1.2 * q_fall - 1.2 * ($leak_high * (mid_fall - 2.081e-9) + $leak_low * (7.131e-9 - mid_fall))
set fall_2ns = $&e_fall
set net2_2ns = $&net2_before

* 2 ns hold with the long run's step control
alterparam grid_off=0
reset
tran 1u 7.7n 0 1u
meas tran mid_fall when v(b1)=0.6 fall=1
meas tran q_fall integ i(vdd) from=2.081n to=7.131n
let e_fall = -1.2 * q_fall - 1.2 * ($leak_high * (mid_fall - 2.081e-9) + $leak_low * (7.131e-9 - mid_fall))
set fall_2ns_grid = $&e_fall

* 200 us hold. net2 comes within 1 mV of its .op value about 56 us after the rising edge.
alterparam hold=200u
reset
tran 1u 200.0057u 0 1u
meas tran mid_fall when v(b1)=0.6 fall=1
meas tran y_before find v(y) at=200.000081u
meas tran net1_before find v(xdut.net1) at=200.000081u
meas tran net2_before find v(xdut.net2) at=200.000081u
meas tran q_fall integ i(vdd) from=200.000081u to=200.005131u
meas tran q_fall_late integ i(vdd) from=200.005131u to=200.005331u
let e_fall = -1.2 * q_fall - 1.2 * ($leak_high * (mid_fall - 200.000081e-6) + $leak_low * (200.005131e-6 - mid_fall))
let drift_fall = -1.2 * q_fall_late - 1.2 * $leak_low * 0.2e-9
let node_error = max(abs(y_before - $y_high), max(abs(net1_before - $net1_high), abs(net2_before - $net2_high)))

* ngspice gives the current into the source, so the supply delivers -i(vdd)
echo second leak_low = $leak_low
echo second leak_high = $leak_high
echo second net2_op_high = $net2_high
echo second net2_before_2ns = $net2_2ns
echo second net2_before_long = $&net2_before
echo second node_error_long = $&node_error
echo second fall_2ns = $fall_2ns
echo second fall_2ns_grid = $fall_2ns_grid
echo second fall_long = $&e_fall
echo flat fall_long = $&drift_fall
.endc
.end
