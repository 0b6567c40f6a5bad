* second opinion on the B pin capacitance of sg13g2_xor2_1 at slew 0.1 ns, with the output
* switching into 1 fF, for A = 0 and A = 1, averaged over the two
.lib cornerMOSlv.lib mos_tt
.temp 25

.subckt sg13g2_xor2_1 X A B VDD VSS
XMN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
XMN3 X B net3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN2 X net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN4 net3 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN1 net1 B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
XMP0 net6 A VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
XMP1 net1 B net6 VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
XMP2 net5 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP4 net5 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMP3 X net1 net5 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends

* ramp of 0.166667 ns is the 0.1 ns 20-80% slew over 0.6
vdd vdd 0 1.2
vss vss 0 0
va_low a_low 0 0
va_high a_high 0 1.2
vb_low b_low 0 pwl(0 0 1n 0 1.166667n 1.2 6n 1.2 6.166667n 0)
vb_high b_high 0 pwl(0 0 1n 0 1.166667n 1.2 6n 1.2 6.166667n 0)
x_low x_low a_low b_low vdd vss sg13g2_xor2_1
x_high x_high a_high b_high vdd vss sg13g2_xor2_1
c_low x_low 0 1f
c_high x_high 0 1f

.control
set num_threads=1
tran 1p 11n 0 1p
meas tran q_rise_low integ i(vb_low) from=0.5n to=5.5n
meas tran q_fall_low integ i(vb_low) from=5.5n to=10.5n
meas tran q_rise_high integ i(vb_high) from=0.5n to=5.5n
meas tran q_fall_high integ i(vb_high) from=5.5n to=10.5n

* the source delivers -i() into its pin
let c_rise = -(q_rise_low + q_rise_high) / 2 / 1.2
let c_fall = (q_fall_low + q_fall_high) / 2 / 1.2
echo second pincap_rise = $&c_rise
echo second pincap_fall = $&c_fall
.endc
.end
