* second opinion on the clk fall energy of sg13g2_dfrbp_1 at slew 0.0966 ns with q = 1, d = 0 (d differs from q) and d = 1 (d equals q)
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

* ramps of 0.161 ns are the 0.0966 ns 20-80% slew over 0.6
vss vss 0 0
vclk clk 0 pwl(0 1.2 4n 1.2 4.161n 0)
vd_low d_low 0 pwl(0 1.2 1n 1.2 1.161n 0)
vd_high d_high 0 1.2
vrb reset_b 0 1.2

* d falls while clk is high in the first copy and stays high in the second, each on its own supply
vdd_differs vdd_differs 0 1.2
vdd_equal vdd_equal 0 1.2
xdiffers q_differs qn_differs clk d_low reset_b vdd_differs vss sg13g2_dfrbp_1
xequal q_equal qn_equal clk d_high reset_b vdd_equal vss sg13g2_dfrbp_1
cq_differs q_differs 0 1f
cqn_differs qn_differs 0 1f
cq_equal q_equal 0 1f
cqn_equal qn_equal 0 1f

* start from q = 1 with clk high and the master holding 1
.nodeset v(xdiffers.net6)=0 v(xdiffers.net4)=1.2 v(xdiffers.net5)=1.2 v(xdiffers.net2)=0
.nodeset v(xequal.net6)=0 v(xequal.net4)=1.2 v(xequal.net5)=1.2 v(xequal.net2)=0

* static copies, one own supply each, for the leakage of the states around the clk fall
vlo lo 0 0
vhi hi 0 1.2
vdd_differs_before vdd_differs_before 0 1.2
vdd_differs_after vdd_differs_after 0 1.2
vdd_equal_before vdd_equal_before 0 1.2
vdd_equal_after vdd_equal_after 0 1.2
xdiffers_before q1 qn1 hi lo hi vdd_differs_before vss sg13g2_dfrbp_1
xdiffers_after q2 qn2 lo lo hi vdd_differs_after vss sg13g2_dfrbp_1
xequal_before q3 qn3 hi hi hi vdd_equal_before vss sg13g2_dfrbp_1
xequal_after q4 qn4 lo hi hi vdd_equal_after vss sg13g2_dfrbp_1
.nodeset v(xdiffers_before.net6)=0 v(xdiffers_before.net4)=1.2 v(xdiffers_before.net5)=1.2 v(xdiffers_before.net2)=0
.nodeset v(xdiffers_after.net6)=1.2 v(xdiffers_after.net4)=0 v(xdiffers_after.net5)=1.2 v(xdiffers_after.net2)=0
.nodeset v(xequal_before.net6)=0 v(xequal_before.net4)=1.2 v(xequal_before.net5)=1.2 v(xequal_before.net2)=0
.nodeset v(xequal_after.net6)=0 v(xequal_after.net4)=1.2 v(xequal_after.net5)=1.2 v(xequal_after.net2)=0

.control
set num_threads=1

op
let leak_differs_before = -i(vdd_differs_before)
let leak_differs_after = -i(vdd_differs_after)
let leak_equal_before = -i(vdd_equal_before)
let leak_equal_after = -i(vdd_equal_after)
echo state differs_before q = $&v(q1) master = $&v(xdiffers_before.net4)
echo state differs_after q = $&v(q2) master = $&v(xdiffers_after.net4)
echo state equal_before q = $&v(q3) master = $&v(xequal_before.net4)
echo state equal_after q = $&v(q4) master = $&v(xequal_after.net4)
set leak_differs_before = $&leak_differs_before
set leak_differs_after = $&leak_differs_after
set leak_equal_before = $&leak_equal_before
set leak_equal_after = $&leak_equal_after

tran 1p 9n 0 5p

* state checks
meas tran q_differs_start find v(q_differs) at=0.9n
meas tran q_differs_edge find v(q_differs) at=3.9n
meas tran master_differs_edge find v(xdiffers.net4) at=3.9n
meas tran q_differs_end find v(q_differs) at=8.9n
meas tran master_differs_end find v(xdiffers.net4) at=8.9n
meas tran q_equal_edge find v(q_equal) at=3.9n
meas tran q_equal_end find v(q_equal) at=8.9n
meas tran master_equal_end find v(xequal.net4) at=8.9n

* settling over the last 2 ns of the window
meas tran tail_charge_differs integ i(vdd_differs) from=6.5n to=8.5n
meas tran tail_charge_equal integ i(vdd_equal) from=6.5n to=8.5n

* clk fall
meas tran clk_fall when v(clk)=0.6 fall=1
meas tran charge_differs integ i(vdd_differs) from=3.5n to=8.5n
meas tran charge_equal integ i(vdd_equal) from=3.5n to=8.5n

let supply_differs = -1.2 * charge_differs
let leak_energy_differs = 1.2 * ($leak_differs_before * (clk_fall - 3.5e-9) + $leak_differs_after * (8.5e-9 - clk_fall))
let energy_differs = supply_differs - leak_energy_differs
let supply_equal = -1.2 * charge_equal
let leak_energy_equal = 1.2 * ($leak_equal_before * (clk_fall - 3.5e-9) + $leak_equal_after * (8.5e-9 - clk_fall))
let energy_equal = supply_equal - leak_energy_equal
let tail_differs = -1.2 * tail_charge_differs - 1.2 * $leak_differs_after * 2e-9
let tail_equal = -1.2 * tail_charge_equal - 1.2 * $leak_equal_after * 2e-9

echo flat leak_differs_before = $leak_differs_before
echo flat leak_differs_after = $leak_differs_after
echo flat leak_equal_before = $leak_equal_before
echo flat leak_equal_after = $leak_equal_after
echo flat supply_differs = $&supply_differs
echo second energy_differs = $&energy_differs
echo flat supply_equal = $&supply_equal
echo second energy_equal = $&energy_equal
echo flat tail_differs = $&tail_differs
echo flat tail_equal = $&tail_equal
.endc
.end
