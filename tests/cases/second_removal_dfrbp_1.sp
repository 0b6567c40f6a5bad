* second opinion on the removal_rising of sg13g2_dfrbp_1: reset_b rises at the clk 50% point plus x with d = 1, 5 ps either side of the written value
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

* the test sets written_ps and the two 0 to 100% ramps, which are the table's transitions over 0.6
.param written_ps = -249.53
.param reset_ramp_ps = 860.6
.param clk_ramp_ps = 31
.param margin_ps = 5

* run 1 releases reset_b just inside the written value, 5 ps later, and run 2 just outside it
.param run = 1
.param removal_ps = {written_ps + (3 - 2 * run) * margin_ps}
.param clk_ps = {500 + max(reset_ramp_ps / 2 - removal_ps, clk_ramp_ps / 2)}
.param stop_ps = {max(clk_ps, clk_ps + removal_ps + reset_ramp_ps / 2) + 1000}

.func rising(at, ramp) {min(max((time - at) / ramp + 0.5, 0), 1)}

* reset_b is low from the start, so q starts cleared
vdd vdd 0 1.2
vss vss 0 0
bclk clk 0 v = 1.2 * rising({clk_ps * 1e-12}, {clk_ramp_ps * 1e-12})
vd d 0 1.2
brb reset_b 0 v = 1.2 * rising({(clk_ps + removal_ps) * 1e-12}, {reset_ramp_ps * 1e-12})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f

.tran 1p {stop_ps * 1e-12} 0 1p

.control
set num_threads=1
set names = ( far inside outside )
foreach case 1 2
  alterparam run = $case
  reset
  run
  let k = $case + 1
  set name = $names[$&k]

  meas tran clk_mid when v(clk)=0.6 rise=1
  meas tran clk_open when v(clk)=0.012 rise=1
  meas tran reset_mid when v(reset_b)=0.6 rise=1
  meas tran reset_slew trig v(reset_b) val=0.24 rise=1 targ v(reset_b) val=0.96 rise=1
  meas tran clk_slew trig v(clk) val=0.24 rise=1 targ v(clk) val=0.96 rise=1
  let q_peak = vecmax(v(q))
  let q_end = v(q)[length(v(q)) - 1]
  let x_ps = (reset_mid - clk_mid) * 1e12
  let reset_slew_ps = reset_slew * 1e12
  let clk_slew_ps = clk_slew * 1e12
  echo second {$name}_x = $&x_ps
  echo second {$name}_reset_slew = $&reset_slew_ps
  echo second {$name}_clk_slew = $&clk_slew_ps
  echo second {$name}_q_peak = $&q_peak
  echo second {$name}_q_end = $&q_end

  if q_end > 0.6
    meas tran q_mid when v(q)=0.6 rise=1 td=$&clk_open
    let delay_ps = (q_mid - clk_mid) * 1e12
    echo second {$name}_delay = $&delay_ps
  end
  destroy all
end
.endc
.end
