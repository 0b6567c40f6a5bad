# yosys -c yosys/map.tcl with LIBERTY set to a written library; a generic cell left or any
# warning (yosys -e) fails the run
yosys -import
set liberty $::env(LIBERTY)
set here [file dirname [info script]]

foreach {source top} {counter.v counter chain.v chain} {
    design -reset
    read_liberty -lib $liberty
    read_verilog [file join $here $source]
    synth -top $top -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    select -assert-none t:\$_*
    tee -o [file join $::env(MAPPED) $top.stat] stat -liberty $liberty
}
