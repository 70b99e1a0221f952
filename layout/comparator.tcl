drc off
snap internal
load comparator

# repeatable GDS
random seed 1

# coordinates in um, on the 5 nm grid
proc place {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value / 0.005)}}]
}

proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

# geometry in um
set region 0.53
set island_gap 1.2
set track_pitch 0.8
set track_half 0.2
set first_sd_track 0.6
set first_gate_track 1.2
set row_gap 1.4
set ring_margin 0.8
set spine_pitch 1.0

# rows from the bottom up: each island is {W gate_type S/D_nets {L gate_net ...}}
# the cross-quad puts each series stack of the load mirror on a diagonal
set rows {
    {n {
        {1.03 nfet {b_mid VSS} {20 a}}
        {1.0 nfet {VSS a_mid} {20 a}}
        {1.2 nfet {VSS VSS} {1.2 inject}}
        {0.42 nfetlvt {b inject} {1 inject}}
    }}
    {n {
        {1.0 nfet {a a_mid} {20 a}}
        {1.03 nfet {b_mid b} {20 a}}
        {0.42 nfet {b c} {4 b}}
        {1 nfet {c VSS} {0.5 b}}
        {0.42 nfet {inject VSS OUT} {0.5 c 0.5 c}}
    }}
    {p {
        {5 pfet {tail tail a tail b tail b tail a tail a tail b tail tail}
            {4 tail 4 IN 4 IN 4 VSS 4 VSS 4 VSS 4 VSS 4 IN 4 IN 4 IN 4 IN 4 VSS 4 VSS 4 tail}}
        {0.84 pfet {OUT VDD} {0.5 c}}
    }}
    {p {
        {8 pfetlvt {IBIAS VDD tail VDD} {16 IBIAS 16 IBIAS 16 IBIAS}}
        {4 pfetlvt {VDD c} {16 IBIAS}}
    }}
    {p {
        {0.65 pfetlvt {VDD inject_mid inject} {20 IBIAS 20 IBIAS}}
    }}
}

# b is the high-impedance input of the second stage and c its output, so b is
# kept next to its rows and c far from it. Any capacitance between the two is
# multiplied by the stage's gain and slows the decision.
set track_order {b VSS a tail a_mid b_mid IBIAS VDD IN inject OUT c}

proc ordered {items} {
    set out {}
    foreach item $items {
        if {[lsearch -exact $out $item] < 0} {lappend out $item}
    }
    return [lsort -command {apply {{x y} {
        expr {[lsearch -exact $::track_order $x] - [lsearch -exact $::track_order $y]}
    }}} $out]
}

# b's tracks get an empty slot on their far side. The mirror node a ran beside b across
# the whole pair, and that coupling cost more delay per fF than b's load to ground.
proc slots {nets} {
    set slot 0
    set out {}
    foreach net $nets {
        lappend out $slot
        incr slot [expr {$net eq "b" ? 2 : 1}]
    }
    return $out
}

# nets and heights of each row
set row_info {}
foreach row $rows {
    lassign $row kind islands
    set sd_nets {}
    set gate_nets {}
    set height 0
    foreach island $islands {
        lassign $island w type sd gates
        set sd_nets [concat $sd_nets $sd]
        foreach {l net} $gates {lappend gate_nets $net}
        if {$w > $height} {set height $w}
    }
    lappend row_info [list $kind [ordered $sd_nets] [ordered $gate_nets] $height]
}

# vertical placement, with a tap ring between the n and p groups
set y_cursor 0.0
set base {}
set previous_kind ""
set group_bottom(n) 0.0
set tap_bars {}
foreach info $row_info {
    lassign $info kind sd_nets gate_nets height
    set gate_extent [expr {$first_gate_track + [lindex [slots $gate_nets] end] * $track_pitch + $track_half}]
    set sd_extent [expr {$height + $first_sd_track + [lindex [slots $sd_nets] end] * $track_pitch + $track_half}]
    if {$previous_kind ne "" && $previous_kind ne $kind} {
        set group_top($previous_kind) $y_cursor
        set y_cursor [expr {$y_cursor + 2 * $ring_margin + 4.0}]
        set group_bottom($kind) $y_cursor
    } elseif {$previous_kind ne ""} {
        if {$kind eq "p"} {lappend tap_bars [expr {$y_cursor + $row_gap / 2}]}
        set y_cursor [expr {$y_cursor + $row_gap}]
    }
    set y [expr {$y_cursor + $gate_extent}]
    lappend base $y
    set y_cursor [expr {$y + $sd_extent}]
    set previous_kind $kind
}
set group_top($previous_kind) $y_cursor

# devices
set sd_terminals {}
set gate_terminals {}
set x_right(n) 0.0
set x_right(p) 0.0
foreach row $rows y $base index [lsearch -all $rows *] {
    lassign $row kind islands
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set x 0.0
    foreach island $islands {
        lassign $island w type sd gates
        set top [expr {$y + $w}]

        set length [expr {[llength $sd] * $region}]
        foreach {l net} $gates {set length [expr {$length + $l}]}
        rect $diff $x $y [expr {$x + $length}] $top

        set xc [expr {$x + $region / 2}]
        set xg $x
        set gate_list $gates
        foreach net $sd {
            rect $contact [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
            rect li [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$top + 0.02}]
            place [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
            sky130::mcon_draw vert
            lappend sd_terminals [list $index $net $xc $y]
            set xg [expr {$xc + $region / 2}]
            if {[llength $gate_list] > 0} {
                set gate_list [lassign $gate_list l gate_net]
                set gate_center [expr {$xg + $l / 2.0}]
                rect poly $xg [expr {$y - 0.78}] [expr {$xg + $l}] [expr {$top + 0.13}]
                rect $type $xg $y [expr {$xg + $l}] $top
                rect pc [expr {$gate_center - 0.135}] [expr {$y - 0.7}] [expr {$gate_center + 0.135}] [expr {$y - 0.43}]
                rect li [expr {$gate_center - 0.215}] [expr {$y - 0.7}] [expr {$gate_center + 0.215}] [expr {$y - 0.43}]
                place [expr {$gate_center - 0.085}] [expr {$y - 0.65}] [expr {$gate_center + 0.085}] [expr {$y - 0.48}]
                sky130::mcon_draw horz
                lappend gate_terminals [list $index $gate_net $gate_center $y]
                set xc [expr {$xg + $l + $region / 2}]
            }
        }
        set x [expr {$x + $length + $island_gap}]
    }
    set x [expr {$x - $island_gap}]
    if {$x > $x_right($kind)} {set x_right($kind) $x}
}

# tap rings: n-taps in the well on VDD, p-taps on VSS
set ring_left [expr {-$ring_margin - 0.5}]
set ring_right(n) [expr {$x_right(n) + $ring_margin}]
set ring_right(p) [expr {$x_right(p) + $ring_margin}]
proc ring {x0 y0 x1 y1 tap contact} {
    rect $tap $x0 $y0 $x1 [expr {$y0 + 0.5}]
    rect $tap $x0 [expr {$y1 - 0.5}] $x1 $y1
    rect $tap $x0 $y0 [expr {$x0 + 0.5}] $y1
    rect $tap [expr {$x1 - 0.5}] $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y0 + 0.335}]
    rect $contact [expr {$x0 + 0.165}] [expr {$y1 - 0.335}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.6}] [expr {$x0 + 0.335}] [expr {$y1 - 0.6}]
    rect $contact [expr {$x1 - 0.335}] [expr {$y0 + 0.6}] [expr {$x1 - 0.165}] [expr {$y1 - 0.6}]
    foreach {a0 b0 a1 b1} [list \
            [expr {$x0 + 0.165}] [expr {$y0 + 0.085}] [expr {$x1 - 0.165}] [expr {$y0 + 0.415}] \
            [expr {$x0 + 0.165}] [expr {$y1 - 0.415}] [expr {$x1 - 0.165}] [expr {$y1 - 0.085}] \
            [expr {$x0 + 0.085}] [expr {$y0 + 0.165}] [expr {$x0 + 0.415}] [expr {$y1 - 0.165}] \
            [expr {$x1 - 0.415}] [expr {$y0 + 0.165}] [expr {$x1 - 0.085}] [expr {$y1 - 0.165}]] {
        rect li $a0 $b0 $a1 $b1
    }
    place [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y0 + 0.335}]
    sky130::mcon_draw horz
    place [expr {$x0 + 0.165}] [expr {$y1 - 0.335}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    sky130::mcon_draw horz
    place [expr {$x0 + 0.165}] [expr {$y0 + 0.6}] [expr {$x0 + 0.335}] [expr {$y1 - 0.6}]
    sky130::mcon_draw vert
    place [expr {$x1 - 0.335}] [expr {$y0 + 0.6}] [expr {$x1 - 0.165}] [expr {$y1 - 0.6}]
    sky130::mcon_draw vert
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y0 + 0.45}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y1 - 0.45}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x0 + 0.45}] [expr {$y1 - 0.05}]
    rect m1 [expr {$x1 - 0.45}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}
set ring_bottom(n) [expr {$group_bottom(n) - $ring_margin - 0.5}]
set ring_top(n) [expr {$group_top(n) + $ring_margin + 0.5}]
set ring_bottom(p) [expr {$group_bottom(p) - $ring_margin - 0.5}]
set ring_top(p) [expr {$group_top(p) + $ring_margin + 0.5}]
ring $ring_left $ring_bottom(n) [expr {$ring_right(n) + 0.5}] $ring_top(n) psd psc
ring $ring_left $ring_bottom(p) [expr {$ring_right(p) + 0.5}] $ring_top(p) nsd nsc

# n-tap bars between the p rows keep every p-diffusion within the latch-up distance of a tap
foreach bar_y $tap_bars {
    rect nsd $ring_left [expr {$bar_y - 0.25}] [expr {$ring_right(p) + 0.5}] [expr {$bar_y + 0.25}]
    rect nsc [expr {$ring_left + 0.6}] [expr {$bar_y - 0.085}] [expr {$ring_right(p) - 0.1}] [expr {$bar_y + 0.085}]
    rect li $ring_left [expr {$bar_y - 0.085}] [expr {$ring_right(p) + 0.5}] [expr {$bar_y + 0.085}]
}
rect nwell [expr {$ring_left - 0.2}] [expr {$ring_bottom(p) - 0.2}] [expr {$ring_right(p) + 0.7}] [expr {$ring_top(p) + 0.2}]

# tracks: S/D nets above each row, gate nets below, each net one metal2 track
set tracks {}
foreach info $row_info y $base index [lsearch -all $row_info *] {
    lassign $info kind sd_nets gate_nets height
    foreach net $sd_nets slot [slots $sd_nets] {
        set track_y [expr {$y + $height + $first_sd_track + $slot * $track_pitch}]
        set xs {}
        foreach terminal $sd_terminals {
            lassign $terminal row terminal_net xc yb
            if {$row != $index || $terminal_net ne $net} continue
            lappend xs $xc
            rect m1 [expr {$xc - 0.2}] $yb [expr {$xc + 0.2}] [expr {$track_y + $track_half}]
            place [expr {$xc - 0.13}] [expr {$track_y - 0.13}] [expr {$xc + 0.13}] [expr {$track_y + 0.13}]
            sky130::via1_draw
        }
        lappend tracks [list $net $kind $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach net $gate_nets slot [slots $gate_nets] {
        set track_y [expr {$y - $first_gate_track - $slot * $track_pitch}]
        set xs {}
        foreach terminal $gate_terminals {
            lassign $terminal row terminal_net xg yb
            if {$row != $index || $terminal_net ne $net} continue
            lappend xs $xg
            rect m1 [expr {$xg - 0.2}] [expr {$track_y - $track_half}] [expr {$xg + 0.2}] [expr {$yb - 0.42}]
            place [expr {$xg - 0.13}] [expr {$track_y - 0.13}] [expr {$xg + 0.13}] [expr {$track_y + 0.13}]
            sky130::via1_draw
        }
        lappend tracks [list $net $kind $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# spines: one metal3 line per net, right of the n-tap ring and over the p group
set spine_nets {VSS a tail a_mid b_mid IBIAS IN inject OUT c}
set spine_x0 [expr {$ring_right(n) + 0.5 + 1.0}]
foreach net $spine_nets rank [lsearch -all $spine_nets *] {
    set spine_at($net) [expr {$spine_x0 + $rank * $spine_pitch}]
}

# b's spine runs beside the second-stage device rather than in the spine field, to keep the gain node short
foreach terminal $gate_terminals {
    lassign $terminal row net xg yb
    if {$net eq "b"} {set spine_at(b) [expr {$xg + 1.0}]}
}
lappend spine_nets b
foreach track $tracks {
    lassign $track net kind track_y x_min x_max
    if {$net ne "VDD"} continue
    rect m2 [expr {$x_min - 0.3}] [expr {$track_y - $track_half}] [expr {$ring_right(p) + 0.45}] [expr {$track_y + $track_half}]
    place [expr {$ring_right(p) + 0.12}] [expr {$track_y - 0.13}] [expr {$ring_right(p) + 0.38}] [expr {$track_y + 0.13}]
    sky130::via1_draw
}
foreach net $spine_nets {
    set spine_x $spine_at($net)
    set ys {}
    foreach track $tracks {
        lassign $track track_net kind track_y x_min x_max
        if {$track_net ne $net} continue
        lappend ys $track_y
        set x_low [tcl::mathfunc::min $x_min $spine_x]
        set x_high [tcl::mathfunc::max $x_max $spine_x]
        if {$net eq "VSS" && $kind eq "n"} {set x_high [tcl::mathfunc::max $x_high [expr {$ring_right(n) + 0.25}]]}
        rect m2 [expr {$x_low - 0.3}] [expr {$track_y - $track_half}] [expr {$x_high + 0.3}] [expr {$track_y + $track_half}]
        place [expr {$spine_x - 0.14}] [expr {$track_y - 0.14}] [expr {$spine_x + 0.14}] [expr {$track_y + 0.14}]
        sky130::via2_draw
        if {$net eq "VSS" && $kind eq "n"} {
            place [expr {$ring_right(n) + 0.12}] [expr {$track_y - 0.13}] [expr {$ring_right(n) + 0.38}] [expr {$track_y + 0.13}]
            sky130::via1_draw
        }
    }
    set spine($net) [list $spine_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    if {[llength $ys] > 1} {
        rect m3 [expr {$spine_x - 0.2}] [expr {[lindex $spine($net) 1] - 0.2}] [expr {$spine_x + 0.2}] [expr {[lindex $spine($net) 2] + 0.2}]
    }
}

# ports: VDD on the n-tap ring, the others on their spines
foreach net {IN OUT IBIAS VSS} number {1 2 3 5} {
    lassign $spine($net) spine_x y_low y_high
    rect m3 [expr {$spine_x - 0.3}] [expr {$y_high - 0.3}] [expr {$spine_x + 0.3}] [expr {$y_high + 0.3}]
    label $net c m3
    port make $number
}
place [expr {$ring_right(p) + 0.05}] [expr {$ring_top(p) - 2.0}] [expr {$ring_right(p) + 0.45}] [expr {$ring_top(p) - 1.0}]
label VDD c m1
port make 4

# internal labels help when probing the extracted netlist
foreach net {tail a b c inject a_mid b_mid} {
    lassign $spine($net) spine_x y_low y_high
    place [expr {$spine_x - 0.2}] [expr {$y_low - 0.2}] [expr {$spine_x + 0.2}] [expr {$y_low + 0.2}]
    label $net c m3
}

file mkdir build/layout
cd build/layout
save comparator
gds write comparator
cd ../..

# magic's own check, for the log
drc on
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {puts "$why: [llength $boxes] [lrange $boxes 0 2]"}
quit -noprompt
