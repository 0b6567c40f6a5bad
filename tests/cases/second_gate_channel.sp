* gate current of sg13_lv_nmos and sg13_lv_pmos, 1.0 um by 0.13 um, mos_tt at 25 C, on with the
* channel at a floating output's level, as in sg13g2_ebufn_2 with TE_B high: the nmos gate at VDD
* over a channel at 0.66 V, and the pmos gate at 0 under a channel at 1.075 V
.lib cornerMOSlv.lib mos_tt
.temp 25
.option gmin=1e-15 abstol=1e-15

vgn gn 0 1.2
vcn cn 0 0.66
xn cn gn cn 0 sg13_lv_nmos w=1u l=0.13u ng=1

vgp gp 0 0
vcp cp 0 1.075
vbp bp 0 1.2
xp cp gp cp bp sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
op
* a source's current is the current into its positive node from the circuit
let channel_n = -i(vgn)
let channel_p = i(vgp)
echo "second channel_n = $&channel_n"
echo "second channel_p = $&channel_p"
quit 0
.endc
.end
