if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cells $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set raw build/rtl/flip_sequencer.cdl
set netlist build/rtl/flip_sequencer.spice
set ports {DET_P DET_N HOLD CLK CODE[3] CODE[2] CODE[1] CODE[0] EN RST_N ON_LX ON_INN HOLD_CLR CLK_REQ VDD VSS}

read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/rtl/flip_sequencer.v
link_design flip_sequencer

add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$} -power
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$} -ground
global_connect

report_power

write_cdl -masters $cells/spice/sky130_fd_sc_hd.spice $raw

# port list and cell check
# write_cdl leaves the supplies out of the port list, where they would float inside the
# subcircuit, so the header is rewritten with them in the block's own pin order.
set in [open $raw r]
set lines [split [string map {"\n+ " " "} [read $in]] "\n"]
close $in

set body {}
foreach line $lines {
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string toupper [lindex $words 0]] {
        .SUBCKT {
            set found [lsort [lrange $words 2 end]]
            set expected [lsort [lrange $ports 0 end-2]]
            if {$found ne $expected} {
                error "unexpected ports from write_cdl: $found"
            }
        }
        .ENDS {}
        X* {
            set master [lindex $words end]
            if {![string match sky130_fd_sc_hd__* $master] ||
                [regexp {__(fill|tap|decap)} $master]} {
                error "unexpected master $master"
            }
            lappend body $line
        }
        default {
            error "unexpected line in $raw: $line"
        }
    }
}
if {[llength $body] == 0} {
    error "no cells in $raw"
}

set out [open $netlist w]
puts $out ".subckt flip_sequencer [join $ports { }]"
foreach line $body {
    puts $out $line
}
puts $out ".ends flip_sequencer"
close $out
puts "cells = [llength $body]"
