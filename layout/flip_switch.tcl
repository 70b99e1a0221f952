# device sizes, as in xschem/flip_switch.sch
set sw_w 27.0
set sw_l 0.18
set sw_nf 10
set boot_w 390.0
set boot_l 20.0
set boot_rows 3
set boot_nf 5
set mim_w 25.0
set mim_l 24.5
set mim_boot_w 30.0
set mim_boot_l 27.0
set mim_boot_columns 3
set mim_boot_rows 3
set mim_snub_m 16
set rh_l 4000.0
set rh_seg 66.67
set rsn_l 8.8
set cl_w 26.0
set clh_l 0.25
set clh_nf 28
set cll_l 0.15
set cll_nf 16

# row devices: name, kind, finger width, length, fingers, strip nets, gate
set region_a {
    {MI1N_LX nmos 0.5 0.15 1 {lx_n VSS} ON_LX}
    {MI2N_LX nmos 1 0.15 1 {lx_on VSS} lx_n}
    {MI1N_INN nmos 0.5 0.15 1 {inn_n VSS} ON_INN}
    {MI2N_INN nmos 1 0.15 1 {inn_on VSS} inn_n}
    {MAN1 nmos 1 0.15 1 {any_on any_mid} lx_n}
    {MAN2 nmos 1 0.15 1 {any_mid VSS} inn_n}
    {MRN nmos 1 0.15 1 {rel VSS} any_on}
    {MR3N nmos 0.5 0.15 1 {rel_n VSS} rel}
    {MR4N1 nmos 1 0.15 1 {pd VSS} rel_n}
    {MR4N2 nmos 2 0.15 1 {pd VSS} lx_on}
    {MR4N3 nmos 2 0.15 1 {pd VSS} inn_on}
    {MCN nmos 1 0.15 1 {chg VSS} rel_n}
    {MC3N nmos 0.5 0.15 1 {chg_b VSS} chg}
    {MC4N nmos 0.5 0.15 1 {chg_en VSS} chg_b}
}
set region_b {
    {MI1P_LX pmos 1 0.15 1 {lx_n VDD} ON_LX}
    {MI2P_LX pmos 2 0.15 1 {lx_on VDD} lx_n}
    {MI1P_INN pmos 1 0.15 1 {inn_n VDD} ON_INN}
    {MI2P_INN pmos 2 0.15 1 {inn_on VDD} inn_n}
    {MAP1 pmos 1 0.15 1 {any_on VDD} lx_n}
    {MAP2 pmos 1 0.15 1 {any_on VDD} inn_n}
    {MRP pmos 0.42 8 1 {rel VDD} any_on}
    {CREL pmos 4 3 1 {VDD VDD} rel}
    {MR3P pmos 1 0.15 1 {rel_n VDD} rel}
    {MR4P1 pmos 3 0.15 1 {pd_a VDD} rel_n}
    {MR4P2 pmos 3 0.15 1 {pd_b pd_a} lx_on}
    {MR4P3 pmos 3 0.15 1 {pd pd_b} inn_on}
    {MCP pmos 0.42 8 1 {chg VDD} rel_n}
    {CCHG pmos 4 3 1 {VDD VDD} chg}
    {MC3P pmos 1 0.15 1 {chg_b VDD} chg}
    {MC4P pmos 1 0.15 1 {chg_en VDD} chg_b}
}
set region_c {
    {MS_LX mvnmos 1.5 0.5 1 {lx_set VSS} lx_on}
    {MR_LX mvnmos 1.5 0.5 1 {lx_rst VSS} lx_n}
    {MS_INN mvnmos 1.5 0.5 1 {inn_set VSS} inn_on}
    {MR_INN mvnmos 1.5 0.5 1 {inn_rst VSS} inn_n}
    {MPD mvnmos 4 0.5 1 {CS VSS} pd}
}
set region_d {
    {MLN1_LX nmos 0.42 0.15 1 {lx_set CS} lx_rst}
    {MLN2_LX nmos 0.42 0.15 1 {lx_rst CS} lx_set}
    {MD1N_LX nmos 1 0.15 1 {lx_drv CS} lx_rst}
    {MD2N_LX nmos 4 0.15 1 {GLX CS} lx_drv}
    {MLN1_INN nmos 0.42 0.15 1 {inn_set CS} inn_rst}
    {MLN2_INN nmos 0.42 0.15 1 {inn_rst CS} inn_set}
    {MD1N_INN nmos 1 0.15 1 {inn_drv CS} inn_rst}
    {MD2N_INN nmos 4 0.15 1 {GINN CS} inn_drv}
}
set region_dmv {
    {MQN mvnmos 1 0.5 1 {chg_n CS} chg_en}
}
set region_e {
    {MLP1_LX pmos 0.42 0.25 1 {lx_set BOOT} lx_rst}
    {MLP2_LX pmos 0.42 0.25 1 {lx_rst BOOT} lx_set}
    {MD1P_LX pmos 2 0.15 1 {lx_drv BOOT} lx_rst}
    {MD2P_LX pmoshvt 4 0.15 2 {BOOT GLX BOOT} lx_drv}
    {MLP1_INN pmos 0.42 0.25 1 {inn_set BOOT} inn_rst}
    {MLP2_INN pmos 0.42 0.25 1 {inn_rst BOOT} inn_set}
    {MD1P_INN pmos 2 0.15 1 {inn_drv BOOT} inn_rst}
    {MD2P_INN pmoshvt 4 0.15 2 {BOOT GINN BOOT} inn_drv}
}
set region_f {
    {MCH mvpmos 4 0.5 1 {VDD BOOT} chg_n}
    {MQP mvpmos 1 0.5 1 {chg_n BOOT} chg_en}
}
# the latch nodes are pulled up by weak pfets, so their tracks are kept away from
# each other by quiet tracks and empty ones (-)
set tracks {ON_LX ON_INN lx_n lx_on inn_n inn_on any_on any_mid rel rel_n pd_a pd_b pd
    chg chg_b chg_en chg_n - lx_set - inn_set - CS - lx_rst - inn_rst - BOOT lx_drv - inn_drv
    VSS GLX - GINN VDD}

# diffusion, contact and gate types of each kind
array set kinds {
    nmos {ndiff ndiffc nmos}
    nmoslvt {ndiff ndiffc nmoslvt}
    pmos {pdiff pdiffc pmos}
    pmoshvt {pdiff pdiffc pmoshvt}
    mvnmos {mvndiff mvndiffc mvnmos}
    mvpmos {mvpdiff mvpdiffc mvpmos}
}

proc grid {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# diffusion, gates and contacted strips with li and metal1
proc fingers {kind x0 y0 w l nf sd {m1w 0.32}} {
    lassign $::kinds($kind) diff cont gate
    set span [expr {$nf * $l + ($nf + 1) * $sd}]
    rect $diff $x0 $y0 [expr {$x0 + $span}] [expr {$y0 + $w}]
    set strips {}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * ($l + $sd)}]
        lappend gates $gx
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$y0 + $w + 0.13}]
        rect $gate $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $sd / 2.0 + $i * ($l + $sd)}]
        lappend strips $cx
        rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y0 + $w + 0.02}]
        rect $cont [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.06}]
        rect m1 [expr {$cx - $m1w / 2}] $y0 [expr {$cx + $m1w / 2}] [expr {$y0 + $w}]
        rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.06}]
    }
    return [list $strips $gates]
}

# poly pad with contact, li, mcon and a metal1 pad, centred at x y
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# channel tracks in metal2 above the row
set track_y0 0
array set track_x {}
proc track_y {net} {
    set index [lsearch -exact $::tracks $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {$::track_y0 + 0.7 * $index}]
}

# metal1 strap from y up to the net's track
proc strap {net x y} {
    set ty [track_y $net]
    rect m1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    lappend ::track_x($net) $x
}

# metal3 riser from a metal1 pad at x y up to the net's track
proc riser {net x y} {
    set ty [track_y $net]
    via1_at $x $y
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.75}]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.3}] [expr {$x + 0.14}] [expr {$y + 0.58}]
    rect m3 [expr {$x - 0.17}] [expr {$y + 0.27}] [expr {$x + 0.17}] [expr {$ty + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend ::track_x($net) $x
}

# row of small devices, sources and drains on the rail go down, the rest up
set row_sd 1.0
proc row {devices rail} {
    foreach device $devices {
        lassign $device name kind w l nf nets gate
        lassign [fingers $kind $::cursor $::row_y $w $l $nf $::row_sd] strips gates
        foreach cx $strips net $nets {
            if {$net eq $rail} {
                rect m1 [expr {$cx - 0.16}] [expr {$::rail_y + 0.25}] [expr {$cx + 0.16}] [expr {$::row_y + 0.1}]
            } else {
                strap $net $cx [expr {$::row_y + $w - 0.1}]
            }
        }
        set top [expr {$::row_y + $w}]
        foreach gx $gates {
            set gc [expr {$gx + $l / 2.0}]
            rect poly $gx $top [expr {$gx + $l}] [expr {$top + 0.25}]
            if {$l > 0.33} {
                rect poly $gx [expr {$top + 0.2}] [expr {$gx + $l}] [expr {$top + 0.53}]
            }
            gate_contact $gc [expr {$top + 0.365}]
            strap $gate $gc [expr {$top + 0.3}]
        }
        set ::cursor [expr {$::cursor + $nf * $l + ($nf + 1) * $::row_sd + 0.6}]
    }
}

proc tie {net} {
    set x [expr {$::cursor + 0.3}]
    rect m1 [expr {$x - 0.16}] [expr {$::rail_y + 0.25}] [expr {$x + 0.16}] [expr {$::row_y + 0.5}]
    strap $net $x [expr {$::row_y + 0.5}]
    set ::cursor [expr {$::cursor + 1.2}]
}

# tap rail with contacts under a row region
proc rail {tap tapc x1 x2} {
    set y $::rail_y
    rect $tap $x1 $y $x2 [expr {$y + 0.5}]
    rect li $x1 [expr {$y + 0.08}] $x2 [expr {$y + 0.42}]
    rect $tapc [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect m1 $x1 $y $x2 [expr {$y + 0.5}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
}

# deep n-well with its n-well ring, 0.5 outside and 1.6 inside its edge, and n-tap
# with metal1 on the given sides
proc dnw_ring {x1 y1 x2 y2 sides} {
    rect dnwell $x1 $y1 $x2 $y2
    set t1 [expr {$x1 + 0.05}]
    set t2 [expr {$x2 - 0.05}]
    set u1 [expr {$y1 + 0.05}]
    set u2 [expr {$y2 - 0.05}]
    foreach side {bottom top left right} {
        switch $side {
            bottom {
                rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y1 + 1.6}]
                set tap [list $t1 $u1 $t2 [expr {$u1 + 0.6}]]
            }
            top {
                rect nwell [expr {$x1 - 0.5}] [expr {$y2 - 1.6}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
                set tap [list $t1 [expr {$u2 - 0.6}] $t2 $u2]
            }
            left {
                rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 1.6}] [expr {$y2 + 0.5}]
                set tap [list $t1 $u1 [expr {$t1 + 0.6}] $u2]
            }
            right {
                rect nwell [expr {$x2 - 1.6}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
                set tap [list [expr {$t2 - 0.6}] $u1 $t2 $u2]
            }
        }
        lassign $tap a1 b1 a2 b2
        set cut [list [expr {$a1 + 0.215}] [expr {$b1 + 0.215}] [expr {$a2 - 0.215}] [expr {$b2 - 0.215}]]
        rect nsd {*}$tap
        rect li {*}$tap
        rect nsc {*}$cut
        if {$side in $sides} {
            rect m1 {*}$tap
            rect mcon {*}$cut
        }
    }
}

# MIM array: metal3 bottom plate, metal4 top plate over the contacts
proc mim_array {x0 y0 columns rows w l} {
    set pitch_x [expr {$w + 1.2}]
    set pitch_y [expr {$l + 1.2}]
    set x2 [expr {$x0 + $columns * $pitch_x - 1.2}]
    set y2 [expr {$y0 + $rows * $pitch_y - 1.2}]
    rect m3 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set a [expr {$x0 + $i * $pitch_x}]
            set b [expr {$y0 + $j * $pitch_y}]
            rect mimcap $a $b [expr {$a + $w}] [expr {$b + $l}]
            rect mimcc [expr {$a + 0.5}] [expr {$b + 0.5}] [expr {$a + $w - 0.5}] [expr {$b + $l - 0.5}]
        }
    }
    rect m4 $x0 $y0 $x2 $y2
    return [list $x2 $y2]
}

# kit generator cell placed with its lower left corner at x y
proc generated {device name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    return [lmap v $bbox {expr {$v / 200.0}}]
}

cellname rename (UNNAMED) flip_switch
load flip_switch
units internal

# vertical plan
set sw_y0 200.0
set sw_y1 [expr {$sw_y0 + $sw_w}]
set rail_y [expr {$sw_y1 + 3.0}]
set row_y [expr {$rail_y + 1.4}]
set row_w 0
foreach device [concat $region_a $region_b $region_c $region_d $region_dmv $region_e $region_f] {
    set row_w [expr {max($row_w, [lindex $device 2])}]
}
set row_top [expr {$row_y + $row_w + 0.6}]
set track_y0 [expr {$row_top + 4.0}]

# VDD domain rows
set cursor 2.0
set a_start $cursor
tie VSS
row $region_a VSS
set a_end $cursor
rail psd psc [expr {$a_start - 1.5}] [expr {$a_end - 0.6}]
set cursor [expr {$cursor + 2.5}]
set b_start $cursor
tie VDD
row $region_b VDD
set b_end $cursor
rail nsd nsc $b_start [expr {$b_end - 0.6}]
rect nwell [expr {$b_start - 0.6}] [expr {$rail_y - 0.4}] [expr {$b_end}] [expr {$row_top + 0.3}]
set cursor [expr {$cursor + 3.0}]
set c_start $cursor
tie VSS
row $region_c VSS
set c_end $cursor
rail mvpsd mvpsc $c_start [expr {$c_end - 0.6}]

# floating drivers' pfets and the charger beside the deep n-well, each in an n-well on BOOT.
# The thick-oxide marker takes in the whole n-well of a thick device, so the two wells are apart.
# The level shifters' latch nodes run between regions c, e and d, so the three sit together
set cursor [expr {$cursor + 3.0}]
set e_start $cursor
tie BOOT
row $region_e BOOT
set e_end $cursor
rail nsd nsc $e_start [expr {$e_end - 0.6}]
rect nwell [expr {$e_start - 0.6}] [expr {$rail_y - 0.4}] $e_end [expr {$row_top + 0.3}]
set cursor [expr {$cursor + 3.5}]
set f_start $cursor
tie BOOT
row $region_f BOOT
set f_end $cursor
rail mvnsd mvnsc $f_start [expr {$f_end - 0.6}]
rect nwell [expr {$f_start - 0.6}] [expr {$rail_y - 0.4}] $f_end [expr {$row_top + 0.3}]

# switch domain: isolated p-well on CS, its deep n-well tied to CS too
set dnw_x0 [expr {max($f_end + 5.0, 4 * ($mim_w + 1.2) + 7.0)}]
set sw_x0 [expr {$dnw_x0 + 3.5}]
set cursor $sw_x0
set d_start $cursor
tie CS
row $region_d CS
set cursor [expr {$cursor + 1.4}]
row $region_dmv CS
set d_end $cursor
rail psd psc $d_start [expr {$d_end - 3.2}]
rail mvpsd mvpsc [expr {$d_end - 2.6}] [expr {$d_end - 0.6}]
rect m1 $d_start $rail_y [expr {$d_end - 0.6}] [expr {$rail_y + 0.5}]

# switch fingers in the order LX, CS, INN, CS, so both devices share each CS strip.
# Two columns of contacts and vias on the LX and INN strips halve the contact
# resistance in the loop
set sw_sd_cs 0.5
set sw_sd_term 0.62
set sw_gates [expr {2 * $sw_nf}]
set x $sw_x0
set sw_strips {}
set sw_gx {}
for {set j 0} {$j <= $sw_gates} {incr j} {
    set sd [expr {$j % 2 == 0 ? $sw_sd_term : $sw_sd_cs}]
    lappend sw_strips [expr {$x + $sd / 2.0}]
    set x [expr {$x + $sd}]
    if {$j < $sw_gates} {
        lappend sw_gx $x
        set x [expr {$x + $sw_l}]
    }
}
set sw_x1 $x
rect ndiff $sw_x0 $sw_y0 $sw_x1 $sw_y1
set i 0
foreach gx $sw_gx {
    rect poly $gx [expr {$sw_y0 - 0.13}] [expr {$gx + $sw_l}] [expr {$sw_y1 + 0.13}]
    rect nmoslvt $gx $sw_y0 [expr {$gx + $sw_l}] $sw_y1
    if {$i % 4 == 0 || $i % 4 == 3} {
        rect poly $gx $sw_y1 [expr {$gx + $sw_l}] [expr {$sw_y1 + 0.6}]
    } else {
        rect poly $gx [expr {$sw_y0 - 0.6}] [expr {$gx + $sw_l}] $sw_y0
    }
    incr i
}
set j 0
foreach cx $sw_strips {
    if {$j % 2 == 1} {
        rect li [expr {$cx - 0.085}] [expr {$sw_y0 - 0.02}] [expr {$cx + 0.085}] [expr {$sw_y1 + 0.02}]
        rect ndiffc [expr {$cx - 0.085}] [expr {$sw_y0 + 0.06}] [expr {$cx + 0.085}] [expr {$sw_y1 - 0.06}]
        rect m1 [expr {$cx - 0.16}] $sw_y0 [expr {$cx + 0.16}] [expr {$sw_y1 + 1.8}]
        rect mcon [expr {$cx - 0.085}] [expr {$sw_y0 + 0.06}] [expr {$cx + 0.085}] [expr {$sw_y1 - 0.06}]
        incr j
        continue
    }
    set a [expr {$cx - $sw_sd_term / 2.0 - $sw_l}]
    set b [expr {$cx + $sw_sd_term / 2.0 + $sw_l}]
    rect li [expr {$cx - 0.275}] [expr {$sw_y0 - 0.02}] [expr {$cx + 0.275}] [expr {$sw_y1 + 0.02}]
    rect ndiffc [expr {$cx - 0.255}] [expr {$sw_y0 + 0.06}] [expr {$cx + 0.255}] [expr {$sw_y1 - 0.06}]
    rect m1 [expr {$cx - 0.32}] $sw_y0 [expr {$cx + 0.32}] $sw_y1
    rect mcon [expr {$cx - 0.265}] [expr {$sw_y0 + 0.06}] [expr {$cx + 0.265}] [expr {$sw_y1 - 0.06}]
    rect via1 [expr {$cx - 0.29}] [expr {$sw_y0 + 0.1}] [expr {$cx + 0.29}] [expr {$sw_y1 - 0.1}]
    rect m2 [expr {$cx - 0.385}] $sw_y0 [expr {$cx + 0.385}] $sw_y1
    if {$j % 4 == 0} {
        # gate pair around an LX strip joined above it
        rect poly $a [expr {$sw_y1 + 0.2}] $b [expr {$sw_y1 + 0.6}]
        gate_contact $cx [expr {$sw_y1 + 0.4}]
        via1_at $cx [expr {$sw_y1 + 0.4}]
        set f0 [expr {$sw_y0 + 0.5}]
        set f1 $sw_y1
    } else {
        rect poly $a [expr {$sw_y0 - 0.6}] $b [expr {$sw_y0 - 0.2}]
        gate_contact $cx [expr {$sw_y0 - 0.4}]
        via1_at $cx [expr {$sw_y0 - 0.4}]
        set f0 $sw_y0
        set f1 [expr {$sw_y1 - 0.5}]
    }
    set v0 [expr {max($f0, $sw_y0) + 0.15}]
    set v1 [expr {min($f1, $sw_y1) - 0.15}]
    rect via2 [expr {$cx - 0.34}] $v0 [expr {$cx + 0.34}] $v1
    rect m3 [expr {$cx - 0.5}] $f0 [expr {$cx + 0.5}] $f1
    rect via3 [expr {$cx - 0.36}] $v0 [expr {$cx + 0.36}] $v1
    rect m4 [expr {$cx - 0.5}] $f0 [expr {$cx + 0.5}] $f1
    incr j
}

# gate bars, CS bar with the p-well tap, and the wide LX and INN buses. A second
# p-well tap below the fingers, reached in li from the CS strips, keeps every
# point of the long fingers within the latch-up distance of a tap
rect psd [expr {$sw_x0 - 1.5}] [expr {$sw_y0 - 1.7}] $sw_x1 [expr {$sw_y0 - 1.1}]
rect psc [expr {$sw_x0 - 1.3}] [expr {$sw_y0 - 1.485}] [expr {$sw_x1 - 0.2}] [expr {$sw_y0 - 1.315}]
rect li [expr {$sw_x0 - 1.5}] [expr {$sw_y0 - 1.65}] $sw_x1 [expr {$sw_y0 - 1.15}]
set j 0
foreach cx $sw_strips {
    if {$j % 2 == 1} {
        rect li [expr {$cx - 0.085}] [expr {$sw_y0 - 1.2}] [expr {$cx + 0.085}] $sw_y0
    }
    incr j
}
rect m2 [expr {$sw_x0 - 0.2}] [expr {$sw_y1 + 0.2}] [expr {$sw_x1 + 1.3}] [expr {$sw_y1 + 0.6}]
rect m2 [expr {$sw_x0 + 1.0}] [expr {$sw_y0 - 0.6}] [expr {$sw_x1 + 2.8}] [expr {$sw_y0 - 0.2}]
rect psd [expr {$sw_x0 - 1.5}] [expr {$sw_y1 + 1.1}] $sw_x1 [expr {$sw_y1 + 1.7}]
rect psc [expr {$sw_x0 - 1.3}] [expr {$sw_y1 + 1.315}] [expr {$sw_x1 - 0.2}] [expr {$sw_y1 + 1.485}]
rect li [expr {$sw_x0 - 1.5}] [expr {$sw_y1 + 1.15}] $sw_x1 [expr {$sw_y1 + 1.65}]
rect m1 [expr {$sw_x0 - 2.0}] [expr {$sw_y1 + 1.0}] $sw_x1 [expr {$sw_y1 + 1.8}]
rect mcon [expr {$sw_x0 - 1.3}] [expr {$sw_y1 + 1.315}] [expr {$sw_x1 - 0.2}] [expr {$sw_y1 + 1.485}]
rect m1 [expr {$sw_x0 - 2.0}] [expr {$sw_y1 + 1.0}] [expr {$d_end - 3.5}] [expr {$rail_y + 0.5}]
foreach layer {m3 m4} {
    rect $layer $sw_x0 $sw_y1 $sw_x1 [expr {$sw_y1 + 8.0}]
    rect $layer [expr {$sw_x0 + 1.0}] [expr {$sw_y0 - 6.0}] [expr {$sw_x1 + 1.5}] $sw_y0
}
via2_at [expr {$sw_x1 + 1.0}] [expr {$sw_y1 + 0.4}]
via2_at [expr {$sw_x1 + 2.5}] [expr {$sw_y0 - 0.4}]

# bootstrap MOS capacitor in rows, gates on BOOT, the rest on CS
set cb_x0 [expr {$sw_x0 + 0.5}]
set cb_sd 0.5
set cb_fw [expr {$boot_w / ($boot_rows * $boot_nf)}]
set cb_pitch [expr {$cb_fw + 2.7}]
set cb_y1 [expr {$sw_y0 - 7.0}]
set cb_y0 [expr {$cb_y1 - $boot_rows * $cb_pitch}]
set cb_x1 [expr {$cb_x0 + $boot_nf * $boot_l + ($boot_nf + 1) * $cb_sd}]
for {set r 0} {$r < $boot_rows} {incr r} {
    set yb [expr {$cb_y0 + $r * $cb_pitch}]
    set yd [expr {$yb + 1.2}]
    set yt [expr {$yd + $cb_fw}]
    lassign [fingers nmos $cb_x0 $yd $cb_fw $boot_l $boot_nf $cb_sd 0.26] strips gates
    foreach cx $strips {
        rect m1 [expr {$cx - 0.13}] [expr {$yb + 0.3}] [expr {$cx + 0.13}] $yd
    }
    rect psd [expr {$cb_x0 - 1.0}] $yb $cb_x1 [expr {$yb + 0.6}]
    rect li [expr {$cb_x0 - 1.0}] [expr {$yb + 0.05}] $cb_x1 [expr {$yb + 0.55}]
    rect psc [expr {$cb_x0 - 0.8}] [expr {$yb + 0.215}] [expr {$cb_x1 - 0.2}] [expr {$yb + 0.385}]
    rect m1 [expr {$cb_x0 - 1.6}] $yb $cb_x1 [expr {$yb + 0.6}]
    rect mcon [expr {$cb_x0 - 0.8}] [expr {$yb + 0.215}] [expr {$cb_x1 - 0.2}] [expr {$yb + 0.385}]
    rect poly $cb_x0 [expr {$yt + 0.1}] $cb_x1 [expr {$yt + 0.63}]
    rect li [expr {$cb_x0 + 0.1}] [expr {$yt + 0.25}] [expr {$cb_x1 - 0.1}] [expr {$yt + 0.58}]
    rect pc [expr {$cb_x0 + 0.2}] [expr {$yt + 0.33}] [expr {$cb_x1 - 0.2}] [expr {$yt + 0.5}]
    rect m1 [expr {$cb_x0 + 0.1}] [expr {$yt + 0.27}] [expr {$cb_x1 + 1.6}] [expr {$yt + 0.56}]
    rect mcon [expr {$cb_x0 + 0.2}] [expr {$yt + 0.33}] [expr {$cb_x1 - 0.2}] [expr {$yt + 0.5}]
}
set yb $cb_y1
rect psd [expr {$cb_x0 - 1.0}] $yb $cb_x1 [expr {$yb + 0.6}]
rect li [expr {$cb_x0 - 1.0}] [expr {$yb + 0.05}] $cb_x1 [expr {$yb + 0.55}]
rect psc [expr {$cb_x0 - 0.8}] [expr {$yb + 0.215}] [expr {$cb_x1 - 0.2}] [expr {$yb + 0.385}]
rect m1 [expr {$cb_x0 - 1.6}] $yb $cb_x1 [expr {$yb + 0.6}]
rect mcon [expr {$cb_x0 - 0.8}] [expr {$yb + 0.215}] [expr {$cb_x1 - 0.2}] [expr {$yb + 0.385}]
set cs_x [expr {$cb_x0 - 1.3}]
set boot_x [expr {$cb_x1 + 1.3}]
rect m1 [expr {$cs_x - 0.3}] $cb_y0 [expr {$cs_x + 0.3}] [expr {$sw_y1 + 1.8}]
rect m1 [expr {$boot_x - 0.3}] [expr {$cb_y0 + $cb_fw + 1.2}] [expr {$boot_x + 0.3}] $cb_y1

# MIM over it, metal3 plate on CS, metal4 plate on BOOT
set mim_x0 [expr {$cb_x0 + 1.0}]
set mim_y0 [expr {$cb_y0 + 2.0}]
lassign [mim_array $mim_x0 $mim_y0 $mim_boot_columns $mim_boot_rows $mim_boot_w $mim_boot_l] mim_x2 mim_y2
rect m3 [expr {$cs_x - 0.4}] [expr {$mim_y0 - 0.5}] $mim_x0 [expr {$mim_y0 + 30.0}]
foreach y [list [expr {$mim_y0 + 5.0}] [expr {$mim_y0 + 15.0}] [expr {$mim_y0 + 25.0}]] {
    via1_at $cs_x $y
    via2_at $cs_x $y
}
rect m4 $mim_x2 [expr {$mim_y2 - 20.0}] [expr {$boot_x + 0.3}] [expr {$mim_y2 - 10.0}]
foreach y [list [expr {$mim_y2 - 17.0}] [expr {$mim_y2 - 13.0}]] {
    via1_at $boot_x $y
    via2_at $boot_x $y
    via3_at $boot_x $y
}

# gate hold resistors, one serpentine each, over the CS p-well
set rh_nx [expr {round($rh_l / $rh_seg)}]
set rh_x [expr {$cb_x1 + 4.5}]
set rh_y0 [expr {$sw_y1 - 2 * ($rh_seg + 3.0)}]
set rh_inn [generated sky130_fd_pr__res_high_po_0p35 RH_INN $rh_x $rh_y0 l $rh_seg nx $rh_nx snake 1 guard 0]
set rh_lx [generated sky130_fd_pr__res_high_po_0p35 RH_LX [expr {$rh_x + 2.0}] [expr {$rh_y0 + $rh_seg + 3.0}] l $rh_seg nx $rh_nx snake 1 guard 0]
proc rh_pad {net x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.2}] [expr {$x + 0.085}] [expr {$y + 1.96}]
    rect m1 [expr {$x - 0.16}] [expr {$y + 0.14}] [expr {$x + 0.16}] [expr {$y + 2.02}]
    riser $net $x [expr {$y + 0.5}]
}
lassign $rh_inn x1 y1 x2 y2
rh_pad GINN [expr {$x1 + 0.175}] $y1
rh_pad CS [expr {$x2 - 0.175}] $y1
lassign $rh_lx x1 y1 x2 y2
rh_pad GLX [expr {$x1 + 0.175}] $y1
rh_pad CS [expr {$x2 - 0.175}] $y1

set dnw_x1 [expr {max($d_end + 3.0, $x2 + 3.0)}]
set dnw_y0 [expr {min($cb_y0, $rh_y0) - 3.0}]
set dnw_y1 [expr {$row_top + 2.1}]
dnw_ring $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1 {bottom right}

# risers of the switch domain
riser CS [expr {$dnw_x1 - 0.35}] [expr {$dnw_y1 - 3.0}]
riser BOOT $boot_x [expr {$cb_y1 - 0.5}]
proc rise2 {net x y} {
    set ty [track_y $net]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$ty + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend ::track_x($net) $x
}
rise2 GLX [expr {$sw_x1 + 1.0}] [expr {$sw_y1 + 0.4}]
rise2 GINN [expr {$sw_x1 + 2.5}] [expr {$sw_y0 - 0.4}]

# LX clamps below the LX bus: MCLL to VSS, MCLH in its own deep n-well on VSTORE
set cl_y1 [expr {$sw_y1 - 6.5}]
set cl_y0 [expr {$cl_y1 - $cl_w}]
set cll_x0 4.0
proc lx_strip {cx y0 y1} {
    rect via1 [expr {$cx - 0.13}] [expr {$y0 + 0.1}] [expr {$cx + 0.13}] [expr {$y1 - 0.1}]
    rect m2 [expr {$cx - 0.185}] $y0 [expr {$cx + 0.185}] $y1
    rect via2 [expr {$cx - 0.14}] [expr {$y0 + 0.15}] [expr {$cx + 0.14}] [expr {$y1 - 0.15}]
}
lassign [fingers nmos $cll_x0 $cl_y0 $cl_w $cll_l $cll_nf 0.5] strips gates
set cll_x1 [expr {[lindex $strips end] + 0.25}]
rect poly $cll_x0 [expr {$cl_y0 - 0.6}] $cll_x1 [expr {$cl_y0 - 0.2}]
foreach gx $gates {
    rect poly $gx [expr {$cl_y0 - 0.2}] [expr {$gx + $cll_l}] $cl_y0
}
set j 0
foreach cx $strips {
    if {$j % 2 == 0} {
        lx_strip $cx $cl_y0 $cl_y1
    } else {
        gate_contact $cx [expr {$cl_y0 - 0.4}]
        rect m1 [expr {$cx - 0.16}] [expr {$cl_y0 - 1.3}] [expr {$cx + 0.16}] $cl_y0
    }
    incr j
}
rect psd [expr {$cll_x0 - 1.3}] [expr {$cl_y0 - 1.7}] $cll_x1 [expr {$cl_y0 - 1.1}]
rect li [expr {$cll_x0 - 1.3}] [expr {$cl_y0 - 1.65}] $cll_x1 [expr {$cl_y0 - 1.15}]
rect psc [expr {$cll_x0 - 1.1}] [expr {$cl_y0 - 1.485}] [expr {$cll_x1 - 0.2}] [expr {$cl_y0 - 1.315}]
rect m1 [expr {$cll_x0 - 1.6}] [expr {$cl_y0 - 1.8}] $cll_x1 [expr {$cl_y0 - 1.0}]
rect mcon [expr {$cll_x0 - 1.1}] [expr {$cl_y0 - 1.485}] [expr {$cll_x1 - 0.2}] [expr {$cl_y0 - 1.315}]
# second taps on the far ends of the clamp fingers, for the latch-up distance
rect psd [expr {$cll_x0 - 1.3}] [expr {$cl_y1 + 1.1}] $cll_x1 [expr {$cl_y1 + 1.7}]
rect li [expr {$cll_x0 - 1.3}] [expr {$cl_y1 + 1.15}] $cll_x1 [expr {$cl_y1 + 1.65}]
rect psc [expr {$cll_x0 - 1.1}] [expr {$cl_y1 + 1.315}] [expr {$cll_x1 - 0.2}] [expr {$cl_y1 + 1.485}]
foreach {even cx} $strips {
    if {$cx ne ""} {
        rect li [expr {$cx - 0.085}] $cl_y1 [expr {$cx + 0.085}] [expr {$cl_y1 + 1.2}]
    }
}
set vss_x [expr {$cll_x0 - 1.0}]
rect m1 [expr {$vss_x - 0.3}] [expr {$cl_y0 - 4.0}] [expr {$vss_x + 0.3}] [expr {$rail_y + 0.5}]
rect m1 [expr {$a_start - 1.5}] $rail_y [expr {$vss_x + 0.3}] [expr {$rail_y + 0.5}]

set clh_dnw_x0 [expr {$cll_x1 + 9.0}]
set clh_x0 [expr {$clh_dnw_x0 + 3.5}]
lassign [fingers nmos $clh_x0 $cl_y0 $cl_w $clh_l $clh_nf 0.5] strips gates
set clh_x1 [expr {[lindex $strips end] + 0.25}]
rect poly $clh_x0 [expr {$cl_y1 + 0.2}] $clh_x1 [expr {$cl_y1 + 0.6}]
foreach gx $gates {
    rect poly $gx $cl_y1 [expr {$gx + $clh_l}] [expr {$cl_y1 + 0.2}]
}
set j 0
foreach cx $strips {
    if {$j % 2 == 0} {
        lx_strip $cx $cl_y0 $cl_y1
        gate_contact $cx [expr {$cl_y1 + 0.4}]
        rect m1 [expr {$cx - 0.16}] $cl_y1 [expr {$cx + 0.16}] [expr {$cl_y1 + 1.6}]
    } else {
        rect m1 [expr {$cx - 0.16}] [expr {$cl_y0 - 1.3}] [expr {$cx + 0.16}] $cl_y0
    }
    incr j
}
rect psd $clh_x0 [expr {$cl_y1 + 1.0}] $clh_x1 [expr {$cl_y1 + 1.6}]
rect li $clh_x0 [expr {$cl_y1 + 1.05}] $clh_x1 [expr {$cl_y1 + 1.55}]
rect psc [expr {$clh_x0 + 0.2}] [expr {$cl_y1 + 1.215}] [expr {$clh_x1 - 0.2}] [expr {$cl_y1 + 1.385}]
rect m1 $clh_x0 [expr {$cl_y1 + 1.0}] $clh_x1 [expr {$cl_y1 + 1.6}]
rect mcon [expr {$clh_x0 + 0.2}] [expr {$cl_y1 + 1.215}] [expr {$clh_x1 - 0.2}] [expr {$cl_y1 + 1.385}]
rect m1 $clh_x0 [expr {$cl_y0 - 1.8}] $clh_x1 [expr {$cl_y0 - 1.0}]
rect psd $clh_x0 [expr {$cl_y0 - 1.7}] $clh_x1 [expr {$cl_y0 - 1.1}]
rect li $clh_x0 [expr {$cl_y0 - 1.65}] $clh_x1 [expr {$cl_y0 - 1.15}]
rect psc [expr {$clh_x0 + 0.2}] [expr {$cl_y0 - 1.485}] [expr {$clh_x1 - 0.2}] [expr {$cl_y0 - 1.315}]
foreach {cx odd} $strips {
    rect li [expr {$cx - 0.085}] [expr {$cl_y0 - 1.2}] [expr {$cx + 0.085}] $cl_y0
}
set clh_dnw_x1 [expr {$clh_x1 + 3.5}]
set clh_dnw_y0 [expr {$cl_y0 - 5.0}]
dnw_ring $clh_dnw_x0 $clh_dnw_y0 $clh_dnw_x1 [expr {$cl_y1 + 3.5}] {bottom}
rect m1 [expr {$clh_x0 + 2.0}] [expr {$clh_dnw_y0 + 0.3}] [expr {$clh_x0 + 3.0}] [expr {$cl_y0 - 1.4}]

# snubber resistor between the clamps, its far end on the snubber MIM
set rsn [generated sky130_fd_pr__res_high_po_1p41 RSN [expr {$cll_x1 + 3.0}] [expr {$cl_y0 - 6.0}] l $rsn_l guard 0]
lassign $rsn x1 y1 x2 y2
set rsn_x [expr {($x1 + $x2) / 2.0}]
via1_at $rsn_x [expr {$y2 - 1.0}]
via2_at $rsn_x [expr {$y2 - 1.0}]
set snub_y2 [expr {$cl_y0 - 8.0}]
set snub_y0 [expr {$snub_y2 - 4 * ($mim_l + 1.2) + 1.2}]
lassign [mim_array 4.0 $snub_y0 4 [expr {$mim_snub_m / 4}] $mim_w $mim_l] snub_x2 snub_y2
rect m4 [expr {$rsn_x - 1.0}] [expr {$snub_y2 - 2.0}] [expr {$rsn_x + 1.0}] [expr {$y1 + 1.2}]
via1_at $rsn_x [expr {$y1 + 0.8}]
via2_at $rsn_x [expr {$y1 + 0.8}]
via3_at $rsn_x [expr {$y1 + 0.8}]
rect m3 [expr {$vss_x - 0.5}] [expr {$snub_y2 - 2.0}] [expr {$vss_x + 0.5}] [expr {$cl_y0 - 3.0}]
via1_at $vss_x [expr {$cl_y0 - 3.5}]
via2_at $vss_x [expr {$cl_y0 - 3.5}]

# LX metal3 and metal4 over the clamps and across to the switch
foreach layer {m3 m4} {
    rect $layer $cll_x0 $cl_y0 [expr {$clh_dnw_x1 + 1.0}] $sw_y0
    rect $layer $cll_x0 $sw_y0 $sw_x0 [expr {$sw_y1 + 8.0}]
}

# channel tracks
foreach net $tracks {
    if {![info exists track_x($net)]} continue
    set xs [lsort -real $track_x($net)]
    set ty [track_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.16}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.16}]
}

# ports in the schematic's order, and the nets the benches probe
set ty [track_y ON_LX]
set tx [expr {[lindex [lsort -real $track_x(ON_LX)] 0] - 0.3}]
set ports [list \
    LX m3 [list [expr {$sw_x0 - 4.0}] [expr {$sw_y1 + 2.0}] [expr {$sw_x0 - 2.0}] [expr {$sw_y1 + 4.0}]] \
    INN m4 [list [expr {$sw_x0 + 2.0}] [expr {$sw_y0 - 4.0}] [expr {$sw_x0 + 4.0}] [expr {$sw_y0 - 2.0}]] \
    ON_LX m2 [list $tx [expr {$ty - 0.16}] [expr {$tx + 0.3}] [expr {$ty + 0.16}]] \
    ON_INN m2 [list [expr {[lindex [lsort -real $track_x(ON_INN)] 0] - 0.3}] [expr {[track_y ON_INN] - 0.16}] [expr {[lindex [lsort -real $track_x(ON_INN)] 0]}] [expr {[track_y ON_INN] + 0.16}]] \
    VDD m1 [list $b_start $rail_y [expr {$b_start + 0.5}] [expr {$rail_y + 0.5}]] \
    VSTORE m1 [list $clh_x0 [expr {$cl_y0 - 1.8}] [expr {$clh_x0 + 0.5}] [expr {$cl_y0 - 1.0}]] \
    VSS m1 [list [expr {$a_start - 1.5}] $rail_y [expr {$a_start - 1.0}] [expr {$rail_y + 0.5}]] \
    CS m1 [list [expr {$sw_x0 - 2.0}] [expr {$sw_y1 + 1.0}] [expr {$sw_x0 - 1.5}] [expr {$sw_y1 + 1.8}]] \
    BOOT m1 [list [expr {$boot_x - 0.3}] [expr {$cb_y1 - 2.0}] [expr {$boot_x + 0.3}] [expr {$cb_y1 - 1.5}]]]
set index 1
foreach {name layer area} $ports {
    tag $name $layer {*}$area $index
    incr index
}
tag GLX m2 [expr {$sw_x1 + 0.5}] [expr {$sw_y1 + 0.2}] [expr {$sw_x1 + 0.9}] [expr {$sw_y1 + 0.6}]
tag GINN m2 [expr {$sw_x1 + 1.5}] [expr {$sw_y0 - 0.6}] [expr {$sw_x1 + 1.9}] [expr {$sw_y0 - 0.2}]

select top cell
box values 0 0 0 0
file mkdir build/layout
cd build/layout
save flip_switch
gds write flip_switch.gds
quit -noprompt
