* second opinion on the hidden power of sg13g2_a21oi_1 A1 with A2 = 0 and B1 = 0 at slew 0.0966 ns
.lib cornerMOSlv.lib mos_tt
.temp 25

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
XMN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN2 net1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN1 Y A1 net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP1 net2 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends

* ramp of 0.161 ns is the 0.0966 ns 20-80% slew over 0.6
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 dc 0 pwl(0 0 1n 0 1.161n 1.2 6n 1.2 6.161n 0)
va2 a2 0 0
vb1 b1 0 0
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cy y 0 1f

.control
set num_threads=1

* leakage of the low and the high A1 state
op
let leak_low = -i(vdd)
set leak_low = $&leak_low
alter va1 dc=1.2
op
let leak_high = -i(vdd)
set leak_high = $&leak_high
alter va1 dc=0

tran 1p 11n 0 1p
meas tran mid_rise when v(a1)=0.6 rise=1
meas tran mid_fall when v(a1)=0.6 fall=1
meas tran q_rise integ i(vdd) from=0.5n to=5.5n
meas tran q_fall integ i(vdd) from=5.5n to=10.5n

* ngspice gives the current into the source, so the supply delivers -i(vdd)
let e_rise = -1.2 * q_rise - 1.2 * ($leak_low * (mid_rise - 0.5e-9) + $leak_high * (5.5e-9 - mid_rise))
let e_fall = -1.2 * q_fall - 1.2 * ($leak_high * (mid_fall - 5.5e-9) + $leak_low * (10.5e-9 - mid_fall))
echo second leak_low = $leak_low
echo second leak_high = $leak_high
echo second hidden_rise = $&e_rise
echo second hidden_fall = $&e_fall
.endc
.end
