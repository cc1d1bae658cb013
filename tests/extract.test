source [file join [file dirname [info script]] common.tcl]
package require ocvolt::extract

set scratch [file join $root build tests extract-[pid]]
file delete -force $scratch
file mkdir $scratch

# a kit root that holds one unreadable layout and the real technology files
proc nokit {} {
    set kit [file join $::scratch nokit]
    set folder [file join $kit sky130A libs.ref sky130_fd_sc_hd mag]
    file mkdir $folder
    set channel [open [file join $folder sky130_fd_sc_hd__junk_1.mag] w]
    puts $channel "this is not a layout"
    close $channel
    set tech [file join $kit sky130A libs.tech]
    if {![file exists $tech]} {
        file link -symbolic $tech [ocvolt::corners::pdk sky130A libs.tech]
    }
    return $kit
}

# area

test extract-1.1 {cell areas from the layout's fixed bounding box} -body {
    list [ocvolt::extract::area nor3_1] [ocvolt::extract::area inv_1] \
        [ocvolt::extract::area buf_1] [ocvolt::extract::area nand2_1]
} -result {5.0048 3.7536 3.7536 3.7536}

test extract-1.2 {nanometres per lambda from the technology} -body {
    ocvolt::extract::lambda sky130A
} -result 10

test extract-1.3 {the area of an absent layout fails} -body {
    ocvolt::extract::area nosuch_1
} -returnCodes error -match glob -result {layout *sky130_fd_sc_hd__nosuch_1.mag not found}

# extraction

test extract-2.1 {nor3_1 gives six devices on the kit models, in the layout's port order} -body {
    set file [ocvolt::extract::cell nor3_1 $scratch]
    set netlist [ocvolt::netlist::read $file]
    set models {}
    foreach device [dict get $netlist devices] {
        lappend models [dict get $device model]
    }
    set text [dict get $netlist text]
    list [file tail $file] [dict get $netlist subckt] [dict get $netlist ports] \
        [llength [dict get $netlist devices]] [lsort $models] \
        [expr {[regexp -all -line {^C[0-9]+ } $text] > 20}] [regexp -all -line {^R} $text] \
        [glob -nocomplain -directory [file dirname [ocvolt::extract::mag nor3_1]] *.ext]
} -result {sky130_fd_sc_hd__nor3_1.spice sky130_fd_sc_hd__nor3_1 {A B C VGND VNB VPB VPWR Y} 6 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt} 1 0 {}}

test extract-2.2 {an absent layout fails and names it} -body {
    ocvolt::extract::cell nosuch_1 $scratch
} -returnCodes error -match glob -result {layout */sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nosuch_1.mag not found}

test extract-2.3 {an unreadable layout fails and leaves no netlist} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [nokit]
} -body {
    list [catch {ocvolt::extract::cell junk_1 $scratch} message] \
        [string match {Magic wrote no netlist for *sky130_fd_sc_hd__junk_1.mag; see *magic.log} $message] \
        [file exists [file join $scratch netlists sky130_fd_sc_hd__junk_1.spice]]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result {1 1 0}

test extract-2.4 {a missing Magic fails} -setup {
    set saved $ocvolt::extract::magic
    set ocvolt::extract::magic nomagic
} -body {
    ocvolt::extract::cell nor3_1 $scratch
} -cleanup {
    set ocvolt::extract::magic $saved
} -returnCodes error -result {nomagic not found on PATH}

test extract-2.5 {the command needs a cell} -body {
    ocvolt::extract::main
} -returnCodes error -result {usage: ocvolt extract CELL...}

file delete -force $scratch
test extract-canonical {capacitors in any order and with their nodes either way give the same netlist} -body {
    set head ".subckt cell A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    set one [ocvolt::extract::canonical "$head\nC0 A Y 0.1f\nC1 VGND Y 0.2f\nC2 A VPB 0.03f\n.ends"]
    set two [ocvolt::extract::canonical "$head\nC0 Y VGND 0.2f\nC1 VPB A 0.03f\nC2 Y A 0.1f\n.ends"]
    list [expr {$one eq $two}] [lrange [split $one \n] 2 end]
} -result {1 {{C0 A VPB 0.03f} {C1 A Y 0.1f} {C2 VGND Y 0.2f} .ends}}

cleanupTests
