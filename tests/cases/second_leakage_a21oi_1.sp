* leakage of sg13g2_a21oi_1 by .op with every input high and with every input low, 1.2 V, 25 C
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

vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 1.2
va2 a2 0 1.2
vb1 b1 0 1.2
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1

.control
set num_threads=1

* ngspice gives the current into the source, so a source delivers -i()

* A1&A2&B1
op
let supply_high = -i(vdd)
let a1_high = -i(va1)
let a2_high = -i(va2)
let b1_high = -i(vb1)
let power_high = 1.2 * (supply_high + a1_high + a2_high + b1_high)
echo second supply_high = $&supply_high
echo second a1_high = $&a1_high
echo second a2_high = $&a2_high
echo second b1_high = $&b1_high
echo second power_high = $&power_high

* !A1&!A2&!B1, where the inputs sit at 0 V and deliver no power
alter va1 dc=0
alter va2 dc=0
alter vb1 dc=0
op
let supply_low = -i(vdd)
let power_low = 1.2 * supply_low
echo second supply_low = $&supply_low
echo second power_low = $&power_low
.endc
.end
