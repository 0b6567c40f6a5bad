* sg13g2_dfrbp_1 reset_b pulse width: shortest low pulse on reset_b, with clk low and q = 1 before it, that leaves q cleared
.lib cornerMOSlv.lib mos_tt
.temp 25

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XMN11 net12 net2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN10 net5 clkneg net12 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN12 net2 net5 net11 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN13 net11 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN14 Q_N net5 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN0 Db D net10 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN1 net10 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN4 Db clkneg net6 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN5 net6 clkpos net9 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN6 net9 net4 net8 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN7 net8 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN8 net4 net6 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN2 clkneg CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN9 net4 clkpos net5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN3 clkpos clkneg VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN16 Q net1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN15 net1 net5 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP11 net5 clkpos net3 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP12 net2 net5 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP13 net2 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP14 Q_N net5 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP4 Db clkpos net6 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP0 Db RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP1 Db D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP5 net7 net4 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP6 net6 clkneg net7 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP7 net6 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP2 clkneg CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP3 clkpos clkneg VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP8 net4 net6 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP9 net4 clkneg net5 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP16 Q net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP10 net3 net2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMP15 net1 net5 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ends

* width_ps is the low pulse from the falling to the rising 50% point of reset_b
.param width_ps = 100
.param ramp = 0.1667e-9

* a pwl cannot hold a pulse shorter than its ramps, so reset_b comes from a source that clips the two ramps
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 0
vd d 0 1.2
brb reset_b 0 v = 1.2 * max(min(max(1 - (time - 1e-9) / {ramp}, 0), 1), min(max((time - 1e-9 - {width_ps} * 1e-12) / {ramp}, 0), 1))
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f

* start from q = 1 with d = 1
.nodeset v(xdut.net6)=0 v(xdut.net4)=1.2 v(xdut.net5)=1.2 v(xdut.net2)=0

.control
set num_threads=1

foreach width 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200
  alterparam width_ps = $width
  reset
  tran 1p 5n 0 1p
  meas tran fall_mid when v(reset_b)=0.6 fall=1
  meas tran rise_mid when v(reset_b)=0.6 rise=1
  meas tran reset_low min v(reset_b)
  meas tran q_start find v(q) at=0.9n
  meas tran q_end find v(q) at=4.99n
  meas tran qn_end find v(q_n) at=4.99n
  meas tran q_low min v(q) from=1n to=4.99n
  let low_ps = (rise_mid - fall_mid) * 1e12
  if q_end < 0.6
    echo pulse width = $&low_ps reset_low = $&reset_low q_start = $&q_start q_end = $&q_end qn_end = $&qn_end outcome = cleared
  else
    echo pulse width = $&low_ps reset_low = $&reset_low q_start = $&q_start q_end = $&q_end qn_end = $&qn_end outcome = kept q_low = $&q_low
  end
  destroy all
end
.endc
.end
