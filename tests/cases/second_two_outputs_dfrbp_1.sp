* second opinion on the clk event energy of sg13g2_dfrbp_1 at slew 0.0966 ns, q loaded 23.4 ff and q_n 6.6 ff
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

* ramps of 0.161 ns are the 0.0966 ns 20-80% slew over 0.6; q rises on the first clk rise, d falls
* while clk is low, and q falls on the second clk rise, one run with 5 ns windows
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.161n 1.2 6n 1.2 6.161n 0 11n 0 11.161n 1.2)
vd d 0 pwl(0 1.2 8n 1.2 8.161n 0)
vrb reset_b 0 1.2
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 23.4f
cqn q_n 0 6.6f

* start from q = 0 with d = 1
.nodeset v(xdut.net6)=0 v(xdut.net4)=1.2 v(xdut.net5)=0 v(xdut.net2)=1.2

* static copies, each on its own supply, for the leakage of the states around each edge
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
let q_rise_before = v(q1)
let q_rise_after = v(q2)
let q_fall_before = v(q3)
let q_fall_after = v(q4)
set leak_rise_before = $&leak_rise_before
set leak_rise_after = $&leak_rise_after
set leak_fall_before = $&leak_fall_before
set leak_fall_after = $&leak_fall_after
echo flat q_rise_before = $&q_rise_before
echo flat q_rise_after = $&q_rise_after
echo flat q_fall_before = $&q_fall_before
echo flat q_fall_after = $&q_fall_after

tran 1p 16n 0 5p

* states at the ends of each window
meas tran q_start find v(q) at=0.9n
meas tran q_mid find v(q) at=10.9n
meas tran q_end find v(q) at=15.9n

* settling over the last 2 ns of each window
meas tran tail_charge_rise integ i(vdd) from=3.5n to=5.5n
meas tran tail_charge_fall integ i(vdd) from=13.5n to=15.5n

meas tran clk_rise_1 when v(clk)=0.6 rise=1
meas tran charge_rise integ i(vdd) from=0.5n to=5.5n
meas tran clk_rise_2 when v(clk)=0.6 rise=2
meas tran charge_fall integ i(vdd) from=10.5n to=15.5n

* the output that rises takes its load's c vdd^2 from the supply, which is not internal
let supply_rise = -1.2 * charge_rise
let leak_energy_rise = 1.2 * ($leak_rise_before * (clk_rise_1 - 0.5e-9) + $leak_rise_after * (5.5e-9 - clk_rise_1))
let event_rise = supply_rise - leak_energy_rise - 23.4e-15 * 1.2 * 1.2
let supply_fall = -1.2 * charge_fall
let leak_energy_fall = 1.2 * ($leak_fall_before * (clk_rise_2 - 10.5e-9) + $leak_fall_after * (15.5e-9 - clk_rise_2))
let event_fall = supply_fall - leak_energy_fall - 6.6e-15 * 1.2 * 1.2
let tail_rise = -1.2 * tail_charge_rise - 1.2 * $leak_rise_after * 2e-9
let tail_fall = -1.2 * tail_charge_fall - 1.2 * $leak_fall_after * 2e-9

echo flat q_start = $&q_start
echo flat q_mid = $&q_mid
echo flat q_end = $&q_end
echo flat tail_rise = $&tail_rise
echo flat tail_fall = $&tail_fall
echo second event_rise = $&event_rise
echo second event_fall = $&event_fall
.endc
.end
