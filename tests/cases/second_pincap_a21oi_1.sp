* second opinion on the A1 pin capacitance of sg13g2_a21oi_1 with A2 = 1 and B1 = 0, Y switching into 1 fF, at slew 0.1 ns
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

* ramp of 0.166667 ns is the 0.1 ns 20-80% slew over 0.6
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 pwl(0 0 1n 0 1.166667n 1.2 6n 1.2 6.166667n 0)
va2 a2 0 1.2
vb1 b1 0 0
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cy y 0 1f

.control
set num_threads=1
tran 1p 11n 0 1p
meas tran q_rise integ i(va1) from=0.5n to=5.5n
meas tran q_fall integ i(va1) from=5.5n to=10.5n

* the source delivers -i(va1) into a1
let c_rise = -q_rise / 1.2
let c_fall = q_fall / 1.2
echo second pincap_rise = $&c_rise
echo second pincap_fall = $&c_fall
.endc
.end
