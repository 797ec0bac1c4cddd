yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer

# CELL SET
set allowed {inv_1 nand2_1 nor2_1 and2_1 or2_1 buf_4 dfstp_1 dfrtn_1}
set handle [open $liberty]
set text [read $handle]
close $handle
set dont_use {}
foreach {match name} [regexp -all -inline {cell \("sky130_fd_sc_hd__([a-z0-9_]+)"\)} $text] {
    if {[lsearch -exact $allowed $name] < 0} {
        lappend dont_use -dont_use sky130_fd_sc_hd__$name
    }
}

# READ
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer

# MAP
synth -top sequencer
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
insbuf -buf sky130_fd_sc_hd__buf_4 A X pin_driver
opt_clean -purge

# CHECK STRUCTURE
select -assert-count 1 clock_gate/t:sky130_fd_sc_hd__or2_1
select -assert-count 1 clock_gate/t:*
select -assert-count 1 pin_driver/t:sky130_fd_sc_hd__buf_4
select -assert-none sequencer/t:$*

# WRITE
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
hierarchy -top sequencer
opt_clean
select -assert-none t:$*
stat -liberty $liberty
file mkdir $out
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
