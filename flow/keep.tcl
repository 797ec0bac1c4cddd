# KEPT CELLS
# The clock gate and the four pin drivers are the cells that the SPICE benches simulate, so no
# repair may resize or remove them.
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] in {sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__buf_4}} {
        $inst setDoNotTouch 1
    }
}
