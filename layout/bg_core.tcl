# bg_core layout, drawn by Magic from the kit's device generators (make build/layout/bg_core.gds)

# sizes of ip/gen_core.py (um)
set PW 6.0
set PL 12.0
set NW 4.0
set NL 16.0
set N_P0 1
set N_MX 1
set CC_W 74.0
set R_W 2.0
set R_L 10.0
set N_R2 8
set N_R3 64
set N_RD 4
set M_W 0.5
set M_L 10.0
set N_RA 8
set N_RB 128
set N_MD 4

# npn13G2 cell of the kit (its bounding box in the GDS) and the array's 11 x 11 places
set HPX 6.7
set HPY 7.11
set HN 11

# routing
set TRACK 0.8
set GAP 0.2

set out build/layout/bg_core_magic.gds

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# tie: the contact inset in its diffusion, for the kit's Activ and implant overlaps of Cont
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
}

# a cut of w x h centred on (x, y), both metals the same size
proc via {cut x y {w 0.3} {h 0.3}} {
    rect $cut [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# The generators report their own errors and go on, so an empty cell stops the script here.
proc device {args} {
    set cell [magic::gencell_makecell {*}$args]
    load $cell
    select top cell
    if {[lindex [box size] 0] <= 0} { error "$cell: the generator drew nothing" }
    return $cell
}

# device cells
set pmos [device sg13g2::sg13_hv_pmos w $PW l $PL nf 1]
set nmos [device sg13g2::sg13_hv_nmos w $NW l $NL nf 1]
set rhigh [device sg13g2::rhigh w $R_W l $R_L bar 0 guard 0 vias 0]
set rmult [device sg13g2::rhigh w $M_W l $M_L bar 0 guard 0 vias 0]
set cmim [device sg13g2::cap_cmim w $CC_W l $CC_W]

# Magic's own npn generator fails the DRC deck, so the kit's cell is read as it is.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

cellname create bg_core
load bg_core

# ---- HBT array -------------------------------------------------------------------
# Common centroid about the centre place. Q1 takes the places (+-1, +-3) and (+-3, +-1) from
# the centre, Q3 (+-2, +-2), (0, +-3) and (+-3, 0), and Q2 the rest of the 9 x 9. The centre
# and the outer ring are dummies.
set hx0 4.0
set hy0 4.0
set hmid [expr {($HN - 1) / 2}]
proc hbt_net {c r} {
    global hmid HN
    set dx [expr {abs($c - $hmid)}]
    set dy [expr {abs($r - $hmid)}]
    if {$c == 0 || $r == 0 || $c == $HN - 1 || $r == $HN - 1} { return vssa }
    if {$dx == 0 && $dy == 0} { return vssa }
    set pair [lsort -integer [list $dx $dy]]
    if {$pair eq {1 3}} { return v1 }
    if {$pair eq {2 2} || $pair eq {0 3}} { return e3 }
    return e2
}

# tracks over each column, at these offsets from the cell's centre
set hoff [dict create v1 1.4 e2 2.0 e3 2.6 b3 3.2]
set htop [expr {$hy0 + $HN * $HPY}]
set hbus [dict create v1 [expr {$htop + 1.0}] e2 [expr {$htop + 2.1}] e3 [expr {$htop + 3.2}] b3 [expr {$htop + 4.3}]]
set hright [expr {$hx0 + $HN * $HPX}]
set spine_x1 0.5
set spine_x2 2.5
set bus_y1 1.0
set bus_y2 3.0

set used [dict create v1 {} e2 {} e3 {} b3 {}]
for {set r 0} {$r < $HN} {incr r} {
    set y [expr {$hy0 + 3.33 + $r * $HPY}]
    for {set c 0} {$c < $HN} {incr c} {
        set x [expr {$hx0 + 3.35 + $c * $HPX}]
        place npn13G2 $x $y
        set net [hbt_net $c $r]

        # substrate ring contact, tied to the emitter strap
        tap psd psc [expr {$x - 3.14}] [expr {$y - 3.0}] [expr {$x - 2.66}] [expr {$y + 3.45}]
        rect metal1 [expr {$x - 2.78}] [expr {$y - 0.50}] [expr {$x - 2.10}] [expr {$y + 0.50}]
        via via1 [expr {$x - 2.40}] $y 0.3 0.7

        # collector to base, but for Q3, whose collector rises to e3 and base drops to b3
        if {$net ne "e3"} {
            rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.625}] [expr {$y + 1.25}]
        }

        if {$net eq "vssa"} {
            via via1 [expr {$x - 0.775}] $y 0.26 0.6
            continue
        }
        set stubs [list $net -1]
        if {$net eq "e3"} { set stubs {b3 -1 e3 1} }
        foreach {node side} $stubs {
            set tx [expr {$x + [dict get $hoff $node]}]
            set ys [expr {$y + $side * 1.95}]
            rect metal1 [expr {$x - 0.95}] [expr {$y + min($side * 1.1, $side * 2.2)}] [expr {$x - 0.45}] [expr {$y + max($side * 1.1, $side * 2.2)}]
            via via1 [expr {$x - 0.70}] $ys
            rect metal2 [expr {$x - 0.90}] [expr {$ys - 0.2}] [expr {$tx + 0.2}] [expr {$ys + 0.2}]
            via via2 $tx $ys
            dict lappend used $node [list $tx $ys]
        }
    }
    # emitter strap of the row, to the spine
    rect metal2 $spine_x1 [expr {$y - 0.77}] [expr {$hx0 + 3.35 + ($HN - 1) * $HPX + 0.925}] [expr {$y + 0.785}]
}
rect metal2 $spine_x1 $bus_y1 $spine_x2 [expr {$htop + 0.5}]

# column tracks up to the buses
foreach net {v1 e2 e3 b3} {
    set xs {}
    foreach p [dict get $used $net] { lappend xs [lindex $p 0] }
    foreach tx [lsort -unique -real $xs] {
        set ylow 1e9
        foreach p [dict get $used $net] {
            if {[lindex $p 0] == $tx} { set ylow [expr {min($ylow, [lindex $p 1])}] }
        }
        set yb [dict get $hbus $net]
        vwire metal3 $tx [expr {$ylow - 0.15}] [expr {$yb + 0.25}] 0.3
        via via2 $tx $yb
    }
}

# ---- PMOS mirror -----------------------------------------------------------------
# One column, interdigitated about its middle (D P1 P3 P0 P2 P0 P2 P0 P3 P1 D for N_P0 = 3)
if {$N_P0 == 1} {
    set middle {P2 P0 P2}
} else {
    set middle {}
    for {set k 0} {$k < $N_P0 + 2} {incr k} { lappend middle [expr {$k == 1 || $k == $N_P0 ? "P2" : "P0"}] }
}
set prow [concat D P1 P3 $middle P3 P1 D]
set pnet [dict create P0 vg P1 v1 P2 v2 P3 vref]

# channel tracks between the HBT array and the MOS column
set ch [dict create v1 [expr {$hright + 1.0}] v2 [expr {$hright + 2.0}] vref [expr {$hright + 3.0}] vg [expr {$hright + 4.0}]]
set xp [expr {[dict get $ch vg] + 1.0 + $PL / 2 + 0.6}]
set ppitch [expr {$PW + 1.6}]
set yp0 [expr {4.0 + $PW / 2 + 0.4}]
set np [llength $prow]
set ptop [expr {$yp0 + ($np - 1) * $ppitch}]
set sd [expr {$PL / 2 + 0.19}]
set gy1 [expr {$PW / 2 + 0.075}]
set gy2 [expr {$PW / 2 + 0.365}]
set gx [expr {$PL / 2 - 0.11}]
set ntap_x1 [expr {$xp + $PL / 2 + 1.2}]
set ntap_x2 [expr {$ntap_x1 + 1.0}]

rect nwell [expr {$xp - $PL / 2 - 0.96}] [expr {$yp0 - $gy2 - 0.62}] [expr {$ntap_x2 + 0.62}] [expr {$ptop + $gy2 + 0.62}]
tap hvnsd hvnsc $ntap_x1 [expr {$yp0 - $PW / 2}] $ntap_x2 [expr {$ptop + $PW / 2}]
set chlow [dict create]
set chhigh [dict create]
for {set k 0} {$k < $np} {incr k} {
    set y [expr {$yp0 + $k * $ppitch}]
    set dev [lindex $prow $k]
    place $pmos $xp $y

    # source to the well tie
    rect metal1 [expr {$xp + $sd - 0.15}] [expr {$y - 0.5}] $ntap_x1 [expr {$y + 0.5}]

    if {$dev eq "D"} {
        # gate and drain to the source, at the pad away from the row
        set gy [expr {$k == 0 ? -1 : 1}]
        set ya [expr {$y + $gy * ($PW / 2 - 0.1)}]
        set yb [expr {$y + $gy * $gy2}]
        rect metal2 [expr {$xp - $sd - 0.1}] [expr {min($ya, $yb)}] [expr {$xp - $gx + 0.1}] [expr {max($ya, $yb)}]
        rect metal2 [expr {$xp + $gx - 0.1}] [expr {min($ya, $yb)}] [expr {$xp + $sd + 0.1}] [expr {max($ya, $yb)}]
        continue
    }

    # drain to its channel track
    set net [dict get $pnet $dev]
    set tx [dict get $ch $net]
    rect metal2 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$xp - $sd + 0.1}] [expr {$y + 0.2}]
    via via2 $tx $y
    dict lappend chlow $net $y

    # gates joined to the next unit's
    if {$k < $np - 2} {
        rect metal2 [expr {$xp - $gx}] [expr {$y + $gy1}] [expr {$xp + $gx}] [expr {$y + $ppitch - $gy1}]
    }
}
# gate ladder to vg at the middle of the column
set ym [expr {$yp0 + (($np - 1) / 2) * $ppitch + $ppitch / 2}]
rect metal2 [expr {[dict get $ch vg] - 0.2}] [expr {$ym - 0.2}] [expr {$xp - $gx + 0.1}] [expr {$ym + 0.2}]
via via2 [dict get $ch vg] $ym
dict lappend chlow vg $ym
rect metal1 $ntap_x1 [expr {$yp0 - $PW / 2}] $ntap_x2 [expr {$ptop + $PW / 2}]
pin vdda metal1 $ntap_x1 [expr {$ptop - 1.0}] $ntap_x2 [expr {$ptop + 1.0}]

# ---- Mx and Cc -------------------------------------------------------------------
set xr0 [expr {$ntap_x2 + 0.62 + 2.0}]
set xn [expr {$xr0 + 1.6 + $NL / 2 + 0.3}]
set npitch [expr {$NW + 1.6}]
set yn0 [expr {4.0 + $NW / 2 + 0.5}]
set nsd [expr {$NL / 2 + 0.19}]
set ngy1 [expr {$NW / 2 + 0.075}]
set ngy2 [expr {$NW / 2 + 0.365}]
set ngx [expr {$NL / 2 - 0.11}]
set ptap_x1 [expr {$xn + $NL / 2 + 1.0}]
set ptap_x2 [expr {$ptap_x1 + 1.0}]
set ntop [expr {$yn0 + ($N_MX - 1) * $npitch}]
set vgx [expr {$xn - $NL / 2 - 1.35}]
for {set k 0} {$k < $N_MX} {incr k} {
    set y [expr {$yn0 + $k * $npitch}]
    place $nmos $xn $y
    rect metal1 [expr {$xn + $nsd - 0.15}] [expr {$y - 0.5}] $ptap_x1 [expr {$y + 0.5}]
    rect metal2 [expr {$vgx - 0.2}] [expr {$y - 0.2}] [expr {$xn - $nsd + 0.1}] [expr {$y + 0.2}]
    via via2 $vgx $y
    if {$k < $N_MX - 1} {
        rect metal2 [expr {$xn - $ngx}] [expr {$y + $ngy1}] [expr {$xn + $ngx}] [expr {$y + $npitch - $ngy1}]
    }
}
vwire metal3 $vgx [expr {$yn0 - 0.3}] [expr {$ntop + 0.3}] 0.3
set ym [expr {$yn0 + (($N_MX - 1) / 2) * $npitch}]
via via3 $vgx $ym
hwire metal4 [dict get $ch vg] $vgx $ym 0.4
via via3 [dict get $ch vg] $ym
dict lappend chlow vg $ym
tap hvpsd hvpsc $ptap_x1 [expr {$yn0 - $NW / 2}] $ptap_x2 [expr {$ntop + $NW / 2}]
rect metal1 $ptap_x1 $bus_y1 $ptap_x2 [expr {$ntop + $NW / 2}]
via via1 [expr {($ptap_x1 + $ptap_x2) / 2}] [expr {($bus_y1 + $bus_y2) / 2}] 0.6 1.4

# Cc above Mx, its top plate brought down to Mx's gates through a via stack
set ys [expr {$ntop + $ngy2 + 2.0}]
set yc [expr {$ys + 3.5 + $CC_W / 2 + 0.6}]
set xc [expr {$xr0 + $CC_W / 2 + 0.6}]
place $cmim $xc $yc
rect metal2 [expr {$xn - 1.2}] [expr {$ntop + $ngy1}] [expr {$xn + 1.2}] [expr {$ys + 1.2}]
foreach layer {metal3 metal4 metal5} { rect $layer [expr {$xn - 1.2}] [expr {$ys - 1.2}] [expr {$xn + 1.2}] [expr {$ys + 1.2}] }
via via2 $xn $ys 1.6 1.6
via via3 $xn $ys 1.6 1.6
via via4 $xn $ys 1.6 1.6
via via5 $xn $ys 1.4 1.4
rect metal6 [expr {$xn - 1.2}] [expr {$ys - 1.2}] [expr {$xn + 1.2}] [expr {$yc - $CC_W / 2 + 2.0}]
pin vn metal2 [expr {$xn - 1.0}] [expr {$ys - 1.0}] [expr {$xn + 1.0}] [expr {$ys + 1.0}]

# bottom plate to the vssa bus
set xt [expr {$xc + $CC_W / 2 - 2.0}]
rect metal5 [expr {$xt - 1.5}] $bus_y1 [expr {$xt + 1.5}] [expr {$yc - $CC_W / 2}]
foreach layer {metal3 metal4} { rect $layer [expr {$xt - 1.5}] $bus_y1 [expr {$xt + 1.5}] $bus_y2 }
foreach cut {via2 via3 via4} { via $cut $xt [expr {($bus_y1 + $bus_y2) / 2}] 2.6 1.6 }

# ---- resistor rows ---------------------------------------------------------------
# Two rows, two dummies at each end of each, the short string's units spread evenly among the
# long one's, its centroid on the row's centre: R2 among R3 above the array, and Ra among Rb
# (the V_BE multiplier, narrower units) above that. Each string alternates ends and starts and
# ends below its row. Neighbours in one string join on Metal1 at their ends, and every other
# join runs on a Metal2 track below or above the row.
proc row_slots {short n_short long n_long n_dummy} {
    set nact [expr {$n_short + $n_long}]
    set slots {}
    for {set i 0} {$i < $nact} {incr i} { lappend slots $long }
    for {set k 0} {$k < $n_short / 2} {incr k} {
        set i [expr {int(($k + 0.5) * $nact / $n_short)}]
        lset slots $i $short
        lset slots [expr {$nact - 1 - $i}] $short
    }
    set ends {}
    for {set i 0} {$i < $n_dummy / 2} {incr i} { lappend ends D }
    return [concat $ends $slots $ends]
}

set rx0 4.0
# e2 and e3 drop to their buses beside HBT column 8, where no column track runs; b3 drops on
# column 7's own b3 track
set xdrop [expr {$hx0 + 3.35 + 8 * $HPX}]
set drop [dict create e2 [expr {$xdrop - 2.0}] e3 [expr {$xdrop - 1.0}] v2 [dict get $ch v2] vref [dict get $ch vref] \
    b3 [expr {$hx0 + 3.35 + 7 * $HPX + [dict get $hoff b3]}]]

proc pad {i end} {
    global rx0 row_pitch row_y row_end row_w
    set x [expr {$rx0 + $i * $row_pitch}]
    set y [expr {$end ? $row_y + $row_end : $row_y - $row_end}]
    return [list [expr {$x - $row_w / 2 + 0.02}] [expr {$y - 0.08}] [expr {$x + $row_w / 2 - 0.02}] [expr {$y + 0.08}]]
}
proc endstrap {end i1 i2 {xa ""} {xb ""}} {
    lassign [pad $i1 $end] x1 y1
    lassign [pad $i2 $end] - - x2 y2
    if {$xa ne ""} { set x1 $xa }
    if {$xb ne ""} { set x2 $xb }
    if {$end} { rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.24}] } else { rect metal1 $x1 [expr {$y1 - 0.24}] $x2 $y2 }
}

# One row of unit cell, its strings' end nets in ends ({string {first last}}), its lowest
# track above rbot. A last net of vssa joins the right-hand dummies on Metal1. The right tap
# reaches vssa down on Metal2 (tie down) or over the row on a Metal2 rail (tie rail). Returns
# the row's y, its right tap's x2, its top and the top of its taps' Metal1.
proc resistor_row {cell w l rrow ends rbot left_bottom tie} {
    global rx0 GAP TRACK hbus drop chhigh spine_x1 spine_x2 bus_y1 row_pitch row_y row_end row_w
    set row_w $w
    set row_pitch [expr {$w + $GAP}]
    set row_end [expr {$l / 2 + 0.28}]
    set nr [llength $rrow]

    # strings: their units in series order; ends are 0 (bottom) and 1 (top)
    set chain [dict create]
    foreach s [dict keys $ends] { dict set chain $s {} }
    for {set i 0} {$i < $nr} {incr i} {
        set s [lindex $rrow $i]
        if {$s ne "D"} { dict lappend chain $s $i }
    }
    # joins {end a b kind}: units a and b joined on a track, or unit a leaving the row as net kind
    set joins {}
    set straps {}
    set tovssa ""
    foreach s [dict keys $ends] {
        set units [dict get $chain $s]
        set n [llength $units]
        if {$n % 2} { error "$s needs an even unit count" }
        for {set k 0} {$k < $n - 1} {incr k} {
            set a [lindex $units $k]
            set b [lindex $units [expr {$k + 1}]]
            set end [expr {$k % 2 == 0 ? 1 : 0}]
            if {$b == $a + 1} {
                lappend straps [list $end $a $b]
            } else {
                lappend joins [list $end $a $b link]
            }
        }
        lassign [dict get $ends $s] first last
        lappend joins [list 0 [lindex $units 0] [lindex $units 0] $first]
        if {$last eq "vssa"} {
            set tovssa [lindex $units end]
        } else {
            lappend joins [list 0 [lindex $units end] [lindex $units end] $last]
        }
    }

    # tracks, by first fit over the span of each join
    set ntracks [dict create 0 0 1 0]
    set tracks_end [dict create]
    set spans {}
    foreach j $joins {
        lassign $j end a b kind
        set x1 [expr {$rx0 + $a * $row_pitch}]
        set x2 [expr {$rx0 + $b * $row_pitch}]
        if {$kind ne "link"} {
            set xd [dict get $drop $kind]
            set x2 [expr {max($x1, $xd)}]
            set x1 [expr {min($x1, $xd)}]
        }
        lappend spans [list $end $a $b $kind $x1 $x2]
    }
    set placed {}
    foreach j [lsort -real -index 4 $spans] {
        lassign $j end a b kind x1 x2
        set t 0
        while {[dict exists $tracks_end $end,$t] && [dict get $tracks_end $end,$t] > $x1 - 1.0} { incr t }
        dict set tracks_end $end,$t $x2
        if {$t + 1 > [dict get $ntracks $end]} { dict set ntracks $end [expr {$t + 1}] }
        lappend placed [list $end $a $b $kind $t $x1 $x2]
    }
    set ry [expr {$rbot + [dict get $ntracks 0] * $TRACK + 0.6 + $row_end + 0.2}]
    set row_y $ry

    for {set i 0} {$i < $nr} {incr i} {
        place $cell [expr {$rx0 + $i * $row_pitch}] $ry
    }
    foreach s $straps { endstrap {*}$s }
    foreach p $placed {
        lassign $p end a b kind t x1 x2
        set ty [expr {$end ? $ry + $row_end + 0.8 + $t * $TRACK : $ry - $row_end - 0.8 - $t * $TRACK}]
        set ylim [expr {$end ? $ry + $row_end : $ry - $row_end}]
        foreach u [lsort -unique [list $a $b]] {
            set x [expr {$rx0 + $u * $row_pitch}]
            vwire metal1 $x $ylim [expr {$ty + ($end ? 0.2 : -0.2)}] 0.3
            via via1 $x $ty
        }
        hwire metal2 $x1 $x2 $ty 0.3
        if {$kind ne "link"} {
            set xd [dict get $drop $kind]
            via via2 $xd $ty
            if {$kind in {e2 e3 b3}} {
                vwire metal3 $xd [expr {$ty + 0.15}] [expr {[dict get $hbus $kind] - 0.25}] 0.3
                via via2 $xd [dict get $hbus $kind]
            } else {
                dict lappend chhigh $kind $ty
            }
        }
    }
    set top [expr {$ry + $row_end + 0.8 + max([dict get $ntracks 1] - 1, 0) * $TRACK + 0.4}]

    # dummies shorted to vssa through substrate ties at the row's ends
    set half 0
    while {[lindex $rrow $half] eq "D"} { incr half }
    set rtop [expr {$ry + $row_end + 0.4}]
    set rbot_tap [expr {$ry - $row_end - 0.4}]
    tap psd psc $spine_x1 [expr {$ry - $l / 2}] $spine_x2 [expr {$ry + $l / 2}]
    rect metal1 $spine_x1 [expr {min($left_bottom, $rbot_tap)}] $spine_x2 $rtop
    endstrap 0 0 [expr {$half - 1}] $spine_x1
    endstrap 1 0 [expr {$half - 1}] $spine_x1
    set rx_end [expr {$rx0 + ($nr - 1) * $row_pitch}]
    set rs_x1 [expr {$rx_end + $w / 2 + 1.0}]
    set rs_x2 [expr {$rs_x1 + 2.0}]
    tap psd psc $rs_x1 [expr {$ry - $l / 2}] $rs_x2 [expr {$ry + $l / 2}]
    rect metal1 $rs_x1 $rbot_tap $rs_x2 $rtop
    set first [expr {$nr - $half}]
    if {$tovssa ne ""} {
        if {$tovssa != $first - 1} { error "the unit to vssa is not beside the right-hand dummies" }
        set first $tovssa
    }
    endstrap 0 $first [expr {$nr - 1}] "" $rs_x2
    endstrap 1 [expr {$nr - $half}] [expr {$nr - 1}] "" $rs_x2
    if {$tie eq "down"} {
        via via1 [expr {($rs_x1 + $rs_x2) / 2}] [expr {$ry - $l / 2 - 0.45}] 0.6 0.3
        rect metal2 $rs_x1 $bus_y1 $rs_x2 [expr {$ry - $l / 2 - 0.2}]
    } else {
        set top [expr {$top + 0.6}]
        rect metal1 $rs_x1 $rtop $rs_x2 [expr {$top + 0.3}]
        rect metal1 $spine_x1 $rtop $spine_x2 [expr {$top + 0.3}]
        hwire metal2 $spine_x1 $rs_x2 $top 0.6
        via via1 [expr {($spine_x1 + $spine_x2) / 2}] $top 0.6 0.3
        via via1 [expr {($rs_x1 + $rs_x2) / 2}] $top 0.6 0.3
        set top [expr {$top + 0.3}]
    }
    return [list $ry $rs_x2 $top $rtop]
}

# Both strings start and end below their row, toward the HBT array and the mirror.
set rbot_free [expr {max($ptop + $gy2, [dict get $hbus b3] + 0.25) + 1.0}]
lassign [resistor_row $rhigh $R_W $R_L [row_slots R2 $N_R2 R3 $N_R3 $N_RD] {R2 {v2 e2} R3 {vref e3}} $rbot_free 1e9 down] \
    ry rs_x2 rtop_main rtop_tap
rect metal2 $spine_x1 $htop $spine_x2 [expr {$ry - $R_L / 2 - 0.2}]
via via1 [expr {($spine_x1 + $spine_x2) / 2}] [expr {$ry - $R_L / 2 - 0.45}] 0.6 0.3
lassign [resistor_row $rmult $M_W $M_L [row_slots Ra $N_RA Rb $N_RB $N_MD] {Ra {e3 b3} Rb {b3 vssa}} \
    [expr {$rtop_main + 0.4}] $rtop_tap rail] ry_mult - rtop_mult

# ---- channel tracks, buses and ports ------------------------------------------------
foreach net {v1 v2 vref vg} {
    set ys [dict get $chlow $net]
    if {$net eq "v1"} { lappend ys [dict get $hbus v1] }
    if {[dict exists $chhigh $net]} { set ys [concat $ys [dict get $chhigh $net]] }
    set tx [dict get $ch $net]
    vwire metal3 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.4
    pin $net metal3 [expr {$tx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$tx + 0.2}] [expr {[lindex $ys 0] + 0.2}]
}
foreach net {v1 e2 e3 b3} {
    set yb [dict get $hbus $net]
    set xs {}
    foreach p [dict get $used $net] { lappend xs [lindex $p 0] }
    if {$net ne "v1"} { lappend xs [dict get $drop $net] } else { lappend xs [dict get $ch v1] }
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $yb 0.5
}
via via2 [dict get $ch v1] [dict get $hbus v1]
pin e2 metal2 [expr {[dict get $drop e2] - 0.2}] [expr {[dict get $hbus e2] - 0.2}] [expr {[dict get $drop e2] + 0.2}] [expr {[dict get $hbus e2] + 0.2}]
pin e3 metal2 [expr {[dict get $drop e3] - 0.2}] [expr {[dict get $hbus e3] - 0.2}] [expr {[dict get $drop e3] + 0.2}] [expr {[dict get $hbus e3] + 0.2}]
pin b3 metal2 [expr {[dict get $drop b3] - 0.2}] [expr {[dict get $hbus b3] - 0.2}] [expr {[dict get $drop b3] + 0.2}] [expr {[dict get $hbus b3] + 0.2}]

# vssa bus under the whole block
rect metal2 $spine_x1 $bus_y1 [expr {max($rs_x2, $xt + 1.6)}] $bus_y2
pin vssa metal2 $spine_x1 $bus_y1 [expr {$spine_x1 + 2.0}] $bus_y2

select top cell
puts "bg_core: [box values]"
gds write $out
quit -noprompt
