* gate and junction leakage of sg13_lv_nmos and sg13_lv_pmos, 1.0 um by 0.13 um, mos_tt at 25 C,
* each device wired as in a cell: off with its drain at the far rail, and on with its channel at
* the near rail
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

* off: gate at the source's rail, drain across the supply
vdn dn 0 1.2
vgn gn 0 0
xn dn gn 0 bn sg13_lv_nmos w=1u l=0.13u ng=1
vbn bn 0 0

vsp sp 0 1.2
vgp gp 0 1.2
vbp bp 0 1.2
xp 0 gp sp bp sg13_lv_pmos w=1u l=0.13u ng=1

* on: gate across the supply from a channel held at its rail
vgon gon 0 1.2
xnon 0 gon 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vspon spon 0 1.2
vgpon gpon 0 0
xpon spon gpon spon spon sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
op
* a source's current is the current into its positive node from the circuit
let gate_n = i(vgn)
let junction_n = i(vbn)
let gate_p = -i(vgp)
let junction_p = -i(vbp)
let gate_on_n = -i(vgon)
let gate_on_p = i(vgpon)
echo "second gate_n = $&gate_n"
echo "second junction_n = $&junction_n"
echo "second gate_p = $&gate_p"
echo "second junction_p = $&junction_p"
echo "second gate_on_n = $&gate_on_n"
echo "second gate_on_p = $&gate_on_p"
quit 0
.endc
.end
