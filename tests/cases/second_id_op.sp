* one entry of each Id table by .op: sg13_lv_nmos and sg13_lv_pmos, 1.0 um by 0.13 um, at
* Vgs 0.6 V and Vds 1.2 V (pmos: Vsg and Vsd), mos_tt at 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdn dn 0 1.2
vgn gn 0 0.6
xn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

vsp sp 0 1.2
vgp gp 0 0.6
xp 0 gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
op
* a source's current is the current into its positive node, so the drain current is -i()
let id_n = -i(vdn)
let id_p = -i(vsp)
echo "second id_n = $&id_n"
echo "second id_p = $&id_p"
quit 0
.endc
.end
