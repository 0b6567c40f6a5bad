* hidden energy of sg13g2_a21oi_1 B1 with A1 = A2 = 1, each edge from the settled .op of its initial state, slew 0.0186 ns into 1 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.param b1_from=0 b1_to=1.2

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
XMN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN2 net1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN1 Y A1 net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP1 net2 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends

* ramp of 0.031 ns is the 0.0186 ns 20-80% slew over 0.6
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 1.2
va2 a2 0 1.2
vb1 b1 0 pwl(0 {b1_from} 0.1n {b1_from} 0.131n {b1_to})
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cy y 0 1f

.control
set num_threads=1

* The window runs from 0.05 ns before B1 moves to 5 ns after it. Y and net1 settle within 0.5 ns,
* but net2 floats and creeps on for some microseconds after the falling edge (about 0.11 fJ more by
* 10 us), so the drift of each energy over the following 0.2 ns is printed too (flat lines).

* leakage of B1 low and of B1 high
op
let leak_low = -i(vdd)
set leak_low = $&leak_low
alterparam b1_from=1.2
alterparam b1_to=0
reset
op
let leak_high = -i(vdd)
set leak_high = $&leak_high

* falling edge from the .op of B1 high
tran 0.5p 5.4n 0 0.5p
meas tran mid_fall when v(b1)=0.6 fall=1
meas tran q_fall integ i(vdd) from=0.05n to=5.1n
meas tran q_fall_late integ i(vdd) from=5.1n to=5.3n
let e_fall = -1.2 * q_fall - 1.2 * ($leak_high * (mid_fall - 0.05e-9) + $leak_low * (5.1e-9 - mid_fall))
let drift_fall = -1.2 * q_fall_late - 1.2 * $leak_low * 0.2e-9
set e_fall = $&e_fall
set drift_fall = $&drift_fall

* rising edge from the .op of B1 low
alterparam b1_from=0
alterparam b1_to=1.2
reset
tran 0.5p 5.4n 0 0.5p
meas tran mid_rise when v(b1)=0.6 rise=1
meas tran q_rise integ i(vdd) from=0.05n to=5.1n
meas tran q_rise_late integ i(vdd) from=5.1n to=5.3n
let e_rise = -1.2 * q_rise - 1.2 * ($leak_low * (mid_rise - 0.05e-9) + $leak_high * (5.1e-9 - mid_rise))
let drift_rise = -1.2 * q_rise_late - 1.2 * $leak_high * 0.2e-9

* ngspice gives the current into the source, so the supply delivers -i(vdd)
echo second leak_low = $leak_low
echo second leak_high = $leak_high
echo second hidden_rise = $&e_rise
echo second hidden_fall = $e_fall
echo flat hidden_rise = $&drift_rise
echo flat hidden_fall = $drift_fall
.endc
.end
