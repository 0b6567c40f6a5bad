* sg13g2_dfrbp_1 clk rise moves q and q_n in one event: internal energy of the q rise and of the q fall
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

* ramps of 0.1667 ns give a 0.1 ns 20-80% slew
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.1667n 1.2 6n 1.2 6.1667n 0 11n 0 11.1667n 1.2)
vd d 0 pwl(0 1.2 8n 1.2 8.1667n 0)
vrb reset_b 0 1.2
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f

* start from q = 0 with d = 1, master already open
.nodeset v(xdut.net6)=0 v(xdut.net4)=1.2 v(xdut.net5)=0 v(xdut.net2)=1.2

* static copies, one own supply each, for the leakage of the states around each edge
vlo lo 0 0
vhi hi 0 1.2
vdd_rise_before vdd_rise_before 0 1.2
vdd_rise_after vdd_rise_after 0 1.2
vdd_fall_before vdd_fall_before 0 1.2
vdd_fall_after vdd_fall_after 0 1.2
xrise_before q1 qn1 lo hi hi vdd_rise_before vss sg13g2_dfrbp_1
xrise_after q2 qn2 hi hi hi vdd_rise_after vss sg13g2_dfrbp_1
xfall_before q3 qn3 lo lo hi vdd_fall_before vss sg13g2_dfrbp_1
xfall_after q4 qn4 hi lo hi vdd_fall_after vss sg13g2_dfrbp_1
.nodeset v(xrise_before.net6)=0 v(xrise_before.net4)=1.2 v(xrise_before.net5)=0 v(xrise_before.net2)=1.2
.nodeset v(xrise_after.net6)=0 v(xrise_after.net4)=1.2 v(xrise_after.net5)=1.2 v(xrise_after.net2)=0
.nodeset v(xfall_before.net6)=1.2 v(xfall_before.net4)=0 v(xfall_before.net5)=1.2 v(xfall_before.net2)=0
.nodeset v(xfall_after.net6)=1.2 v(xfall_after.net4)=0 v(xfall_after.net5)=0 v(xfall_after.net2)=1.2

.control
set num_threads=1

op
let leak_rise_before = -i(vdd_rise_before)
let leak_rise_after = -i(vdd_rise_after)
let leak_fall_before = -i(vdd_fall_before)
let leak_fall_after = -i(vdd_fall_after)
echo state rise_before q = $&v(q1) q_n = $&v(qn1)
echo state rise_after q = $&v(q2) q_n = $&v(qn2)
echo state fall_before q = $&v(q3) q_n = $&v(qn3)
echo state fall_after q = $&v(q4) q_n = $&v(qn4)
set leak_rise_before = $&leak_rise_before
set leak_rise_after = $&leak_rise_after
set leak_fall_before = $&leak_fall_before
set leak_fall_after = $&leak_fall_after

tran 1p 16n 0 1p

* state checks
meas tran q_start find v(q) at=0.9n
meas tran qn_start find v(q_n) at=0.9n
meas tran q_mid find v(q) at=10.9n
meas tran qn_mid find v(q_n) at=10.9n
meas tran q_end find v(q) at=15.9n
meas tran qn_end find v(q_n) at=15.9n

* settling over the last 2 ns of each window
meas tran tail_charge_rise integ i(vdd) from=3.5n to=5.5n
meas tran tail_charge_fall integ i(vdd) from=13.5n to=15.5n

* q rise, q_n fall
meas tran clk_rise_1 when v(clk)=0.6 rise=1
meas tran q_rise when v(q)=0.6 rise=1
meas tran qn_fall when v(q_n)=0.6 fall=1
meas tran charge_rise integ i(vdd) from=0.5n to=5.5n

* q fall, q_n rise
meas tran clk_rise_2 when v(clk)=0.6 rise=2
meas tran q_fall when v(q)=0.6 fall=1
meas tran qn_rise when v(q_n)=0.6 rise=1
meas tran charge_fall integ i(vdd) from=10.5n to=15.5n

* the output that charges takes c vdd^2 from the supply, which is not internal
let supply_rise = -1.2 * charge_rise
let leak_energy_rise = 1.2 * ($leak_rise_before * (clk_rise_1 - 0.5e-9) + $leak_rise_after * (5.5e-9 - clk_rise_1))
let internal_rise = supply_rise - leak_energy_rise - 1e-15 * 1.2 * 1.2
let supply_fall = -1.2 * charge_fall
let leak_energy_fall = 1.2 * ($leak_fall_before * (clk_rise_2 - 10.5e-9) + $leak_fall_after * (15.5e-9 - clk_rise_2))
let internal_fall = supply_fall - leak_energy_fall - 1e-15 * 1.2 * 1.2
let tail_rise = -1.2 * tail_charge_rise - 1.2 * $leak_rise_after * 2e-9
let tail_fall = -1.2 * tail_charge_fall - 1.2 * $leak_fall_after * 2e-9
let delay_q_rise = q_rise - clk_rise_1
let delay_qn_fall = qn_fall - clk_rise_1
let delay_q_fall = q_fall - clk_rise_2
let delay_qn_rise = qn_rise - clk_rise_2

echo review leak_rise_before = $leak_rise_before
echo review leak_rise_after = $leak_rise_after
echo review leak_fall_before = $leak_fall_before
echo review leak_fall_after = $leak_fall_after
echo review delay_q_rise = $&delay_q_rise
echo review delay_qn_fall = $&delay_qn_fall
echo review delay_q_fall = $&delay_q_fall
echo review delay_qn_rise = $&delay_qn_rise
echo review supply_rise = $&supply_rise
echo review leak_energy_rise = $&leak_energy_rise
echo review internal_rise = $&internal_rise
echo review supply_fall = $&supply_fall
echo review leak_energy_fall = $&leak_energy_fall
echo review internal_fall = $&internal_fall
echo review tail_rise = $&tail_rise
echo review tail_fall = $&tail_fall
.endc
.end
