* second opinion on sg13g2_a21oi_1 B1 rising to Y falling under each side state at slew 1.8371 ns and load 9.4 fF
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

* ramp of 3.061833 ns is the 1.8371 ns 20-80% slew over 0.6
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 pwl(0 0 0.1n 0 3.161833n 1.2)
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cy y 0 9.4f

.control
set num_threads=1

* A1 high, A2 low
alter va1 dc=1.2
alter va2 dc=0
tran 1p 8n 0 1p
meas tran delay_a1_not_a2 trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran transition_a1_not_a2 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo second delay_a1_not_a2 = $&delay_a1_not_a2
echo second transition_a1_not_a2 = $&transition_a1_not_a2

* A1 low, A2 high
alter va1 dc=0
alter va2 dc=1.2
tran 1p 8n 0 1p
meas tran delay_not_a1_a2 trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran transition_not_a1_a2 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo second delay_not_a1_a2 = $&delay_not_a1_a2
echo second transition_not_a1_a2 = $&transition_not_a1_a2

* both low
alter va1 dc=0
alter va2 dc=0
tran 1p 8n 0 1p
meas tran delay_not_a1_not_a2 trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran transition_not_a1_not_a2 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo second delay_not_a1_not_a2 = $&delay_not_a1_not_a2
echo second transition_not_a1_not_a2 = $&transition_not_a1_not_a2
.endc
.end
