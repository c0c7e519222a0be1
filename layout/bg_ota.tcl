# bg_ota layout: the kit's device generators, placed and routed by hand.
# magic -dnull -noconsole -rcfile $MAGICRC layout/bg_ota.tcl OUT.gds

# unit sizes (um), as in ip/gen_ota.py
set PAIR_W 10.0
set PAIR_L 3.0
set TAIL_W 6.0
set TAIL_L 12.0
set LOAD_W 4.0
set LOAD_L 16.0
set UNIT_W 1.0
set UNIT_L 8.0
set SW_W 0.5
set SW_L 0.5

# DAC array: tiles of two units (drain, shared source, drain) in columns and rows
set DAC_COLS 5
set DAC_ROWS 13

# Drain columns, left to right: net and length of the top segment, net of the bottom one.
# Top segments end on the idac and s5 buses above the array, bottom ones on the channel
# rails below it. The spare slot (bottom of column 0) is a dummy tied to vssa.
set DAC_PLAN {
    {idac 12 spare} {idac 5 s4} {s5 9 s2} {idac 12 shalf} {idac 5 s3}
    {s5 12 s0} {idac 12 sfix} {s5 11 s1} {idac 5 s4} {idac 13 {}}
}

# Switches under the channel, left to right: tiles of two (left drain, source, right drain,
# left gate, right gate), and the fixed unit's single switch (drain out, source sfix, gate vdda).
set SWITCHES {
    {d1 s5 out t5 tb5} {d1 s4 out t4 tb4} {d1 s3 out t3 tb3} {d1 s2 out t2 tb2}
    {d1 s1 out t1 tb1} {d1 s0 out t0 tb0} fix {vdda shalf out calb cal}
}

# channel rails, bottom up
set RAILS {vdda out d1 s5 shalf sfix s0 s1 s2 s3 s4}

set PORTS {vdda vssa vbp idac inp inn out cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 d1}
set out_gds [lindex $argv end]

# ---- geometry helpers (um) ------------------------------------------------------------
proc s {v} { return [expr {round($v * 200.0) / 200.0}] }
proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }

proc rect {layer x1 y1 x2 y2} {
    box values [s [expr {min($x1, $x2)}]] [s [expr {min($y1, $y2)}]] \
        [s [expr {max($x1, $x2)}]] [s [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.2}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# Cuts are painted last, so that no metal painted later lands on one.
set VIAS {}
proc via {n x y} { lappend ::VIAS [list $n $x $y] }
proc padvia {n x y} {
    foreach m [list m$n m[expr {$n + 1}]] {
        rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    via $n $x $y
}
proc stack {n1 n2 x y} { for {set n $n1} {$n <= $n2} {incr n} { padvia $n $x $y } }

# substrate (p) and well (n) ties
proc tap_h {kind x1 x2 y} {
    rect hv${kind}sd $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect hv${kind}sc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    hwire m1 $y [expr {$x1 + 0.05}] [expr {$x2 - 0.05}]
}
proc tap_v {kind x y1 y2} {
    rect hv${kind}sd [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect hv${kind}sc [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    vwire m1 $x [expr {$y1 + 0.05}] [expr {$y2 - 0.05}] 0.3
}

set PIN {}
proc pin {name layer x1 y1 x2 y2} { lappend ::PIN [list $name $layer $x1 $y1 $x2 $y2] }

# ---- devices ---------------------------------------------------------------------------
# The generator centres a device on its origin. Along x, contacts are L + 0.38 apart and
# the diffusion ends 0.15 past the outer ones; the S/D metal ends 0.07 inside the
# diffusion and the gate contact's metal lies 0.14 to 0.30 past it.
proc gen {type w l nf vias} {
    return [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf m 1 \
        viagate 0 viasrc $vias viadrn $vias doports 0]
}
proc put {cell x y} { getcell $cell child 0 0 parent [s $x] [s $y] }
proc pitch {l} { return [expr {$l + 0.38}] }
proc halfdiff {l nf} { return [expr {$nf * [pitch $l] / 2.0 + 0.15}] }
proc sd_hi {w} { return [expr {$w / 2.0 - 0.07}] }
proc sd_via_hi {w} { return [expr {$w / 2.0 - 0.03}] }
proc gate_lo {w} { return [expr {$w / 2.0 + 0.14}] }
proc gate_hi {w} { return [expr {$w / 2.0 + 0.30}] }

# gate strip on side dir (1 above, -1 below) from x1 to x2, over any contacts between
proc gate_strip {x1 x2 y w dir} {
    rect m1 $x1 [expr {$y + $dir * [gate_lo $w]}] $x2 [expr {$y + $dir * [gate_hi $w]}]
}

# via1 on a gate strip, its Metal1 grown away from the diffusion; returns the via's y
proc gate_via {x y w dir} {
    set g1 [expr {$y + $dir * [gate_lo $w]}]
    set g2 [expr {$g1 + $dir * 0.24}]
    rect m1 [expr {$x - 0.2}] $g1 [expr {$x + 0.2}] $g2
    set yv [expr {($g1 + $g2) / 2}]
    via 1 $x $yv
    return $yv
}

# Metal1 on a gate contact left without a via, for the minimum area of 0.09 um2
proc gate_pad {x y l w dir} {
    set g1 [expr {$y + $dir * [gate_lo $w]}]
    rect m1 [expr {$x - $l / 2.0 + 0.02}] $g1 [expr {$x + $l / 2.0 - 0.02}] [expr {$g1 + $dir * 0.24}]
}

# dummy without vias, every terminal joined in Metal1 to its gate strip on side dir
proc tie_dummy {x y w l nf dir} {
    set p [pitch $l]
    set x0 [expr {$x - $nf * $p / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + $i * $p}]
        rect m1 [expr {$xc - 0.13}] [expr {$y + $dir * ([sd_hi $w] - 0.2)}] \
            [expr {$xc + 0.13}] [expr {$y + $dir * [gate_hi $w]}]
    }
    gate_strip [expr {$x0 - 0.13}] [expr {$x0 + $nf * $p + 0.13}] $y $w $dir
}

cellname create bg_ota
load bg_ota
select top cell

# ---- floorplan -------------------------------------------------------------------------
set p_u [pitch $UNIT_L]
set p_s [pitch $SW_L]
set p_l [pitch $LOAD_L]
set p_p [pitch $PAIR_L]
set p_t [pitch $TAIL_L]

set tile_dx [expr {2 * [halfdiff $UNIT_L 2] + 0.21}]
set row_dy [expr {$UNIT_W + 0.92}]
set arr_half [expr {$DAC_COLS * $tile_dx / 2.0 - 0.105}]
set xdum [expr {$arr_half + 0.21 + [halfdiff $UNIT_L 1]}]
set xtap [expr {$xdum + [halfdiff $UNIT_L 1] + 0.78}]
set x_edge [expr {$xtap + 0.6}]
for {set c 0} {$c < $DAC_COLS} {incr c} {
    set XT($c) [expr {($c - ($DAC_COLS - 1) / 2.0) * $tile_dx}]
}
for {set j 0} {$j < 2 * $DAC_COLS} {incr j} {
    set XD($j) [expr {$XT([expr {$j / 2}]) + ($j % 2 ? 1 : -1) * $p_u}]
}

# risers in Metal4 over the array: d1 and out from the load's drains, s5 from its bus,
# vdda from the well tie
set XR(d1) [expr {-$p_l}]
set XR(out) $p_l
set XR(s5) [expr {-$p_l - 1.5}]
set XR(vdda) [expr {$p_l + 1.5}]

set y_edge 0.0
set y_tapB 0.8
set y_sw [expr {$y_tapB + $SW_W / 2.0 + 1.35}]
set y_rail0 [expr {$y_sw + $SW_W / 2.0 + 1.05}]
set i 0
foreach net $RAILS { set YR($net) [expr {$y_rail0 + 0.6 * $i}]; incr i }
set y_tapM [expr {$y_rail0 + 0.6 * ($i - 1) + 1.2}]
set y_d0 [expr {$y_tapM + 1.6}]
for {set r 0} {$r < $DAC_ROWS} {incr r} { set YA($r) [expr {$y_d0 + ($r + 1) * $row_dy}] }
set y_d1 [expr {$y_d0 + ($DAC_ROWS + 1) * $row_dy}]
set y_idac [expr {$y_d1 + 1.6}]
set y_s5 [expr {$y_d1 + 2.2}]
set y_tapT [expr {$y_d1 + 3.2}]
set y_l [expr {$y_tapT + 1.55 + $LOAD_W / 2.0}]
set y_nw0 [expr {$y_l + $LOAD_W / 2.0 + 2.0}]
set y_ntapB [expr {$y_nw0 + 0.9}]
set y_p2 [expr {$y_ntapB + $PAIR_W / 2.0 + 1.3}]
set y_p1 [expr {$y_p2 + $PAIR_W + 1.3}]
set y_t [expr {$y_p1 + $PAIR_W / 2.0 + $TAIL_W / 2.0 + 1.2}]
set y_ntapT [expr {$y_t + $TAIL_W / 2.0 + 1.2}]
set y_top [expr {$y_ntapT + 0.9}]

# ---- DAC array -------------------------------------------------------------------------
set tile_on [gen nmos $UNIT_W $UNIT_L 2 100]
set tile_off [gen nmos $UNIT_W $UNIT_L 2 0]
set unit_off [gen nmos $UNIT_W $UNIT_L 1 0]

# units, dummy rows above and below, dummy columns at the sides
for {set r -1} {$r <= $DAC_ROWS} {incr r} {
    if {$r < 0} { set y $y_d0 } elseif {$r == $DAC_ROWS} { set y $y_d1 } else { set y $YA($r) }
    for {set c 0} {$c < $DAC_COLS} {incr c} {
        if {$r < 0 || $r == $DAC_ROWS} { put $tile_off $XT($c) $y } else { put $tile_on $XT($c) $y }
    }
    foreach side {-1 1} {
        put $unit_off [expr {$side * $xdum}] $y
        tie_dummy [expr {$side * $xdum}] $y $UNIT_W $UNIT_L 1 1
        rect m1 [expr {$side * ($xdum + $p_u / 2.0)}] [expr {$y - 0.2}] [expr {$side * $xtap}] [expr {$y + 0.2}]
    }
}
foreach y [list $y_d0 $y_d1] dir {-1 1} {
    for {set c 0} {$c < $DAC_COLS} {incr c} { tie_dummy $XT($c) $y $UNIT_W $UNIT_L 2 $dir }
    gate_strip [expr {-$xtap}] $xtap $y $UNIT_W $dir
}

# gate strips of the units (idac), all but the spare's
set x_last [expr {$XT([expr {$DAC_COLS - 1}]) + $p_u - 0.21}]
for {set r 0} {$r < $DAC_ROWS} {incr r} {
    set x1 [expr {$XT(0) - $p_u + 0.21}]
    if {$r == 0} { set x1 [expr {$XT(0) + 0.21}] }
    foreach dir {-1 1} { gate_strip $x1 $x_last $YA($r) $UNIT_W $dir }
}

# spare: drain and gate to the dummy column beside it
set xin [expr {-$xdum + $p_u / 2.0}]
rect m1 [expr {$xin - 0.13}] [expr {$YA(0) - 0.2}] [expr {$XD(0) + 0.15}] [expr {$YA(0) + 0.2}]
gate_strip [expr {$xin - 0.13}] [expr {$XT(0) - 0.21}] $YA(0) $UNIT_W 1

# idac spines over the gates of the second and the second-last tile
set SPINES [list [expr {$XT(1) - $p_u / 2.0}] [expr {$XT([expr {$DAC_COLS - 2}]) + $p_u / 2.0}]]
foreach xs $SPINES {
    for {set r 0} {$r < $DAC_ROWS} {incr r} { set yv [gate_via $xs $YA($r) $UNIT_W -1] }
    vwire m2 $xs [expr {$YA(0) - [gate_lo $UNIT_W] - 0.27}] [expr {$y_idac + 0.15}]
    via 2 $xs $y_idac
}

# sources (vssa) up to the top tie
for {set c 0} {$c < $DAC_COLS} {incr c} {
    vwire m2 $XT($c) [expr {$YA(0) - [sd_via_hi $UNIT_W]}] [expr {$y_tapT + 0.15}]
    via 1 $XT($c) $y_tapT
}

# drain columns
set RAILX(s5) [list $XR(s5)]
set RAILX(d1) [list $XR(d1) [expr {-$x_edge}]]
set RAILX(out) [list $XR(out) $x_edge]
set RAILX(vdda) [list $XR(vdda)]
set BLOCKED {}
set S5X [list $XR(s5)]
set IDACX [list [expr {-$x_edge}]]
for {set j 0} {$j < 2 * $DAC_COLS} {incr j} {
    lassign [lindex $DAC_PLAN $j] tnet tlen bnet
    set x $XD($j)
    set rt [expr {$DAC_ROWS - $tlen}]
    if {$tlen > 0} {
        if {$tnet == "idac"} { set yb $y_idac; lappend IDACX $x } else { set yb $y_s5; lappend S5X $x }
        vwire m2 $x [expr {$YA($rt) - [sd_via_hi $UNIT_W]}] [expr {$yb + 0.15}]
        via 2 $x $yb
    }
    if {$rt > 0 && $bnet != "spare"} {
        vwire m2 $x [expr {$YR($bnet) - 0.15}] [expr {$YA([expr {$rt - 1}]) + [sd_via_hi $UNIT_W]}]
        via 2 $x $YR($bnet)
        lappend RAILX($bnet) $x
        lappend BLOCKED $x
    }
}

# buses above the array
hwire m3 $y_idac [expr {[lmin $IDACX] - 0.15}] [expr {[lmax $IDACX] + 0.15}]
hwire m3 $y_s5 [expr {[lmin $S5X] - 0.15}] [expr {[lmax $S5X] + 0.15}]
padvia 3 $XR(s5) $y_s5
pin idac m3 [expr {-$x_edge}] [expr {$y_idac - 0.15}] [expr {-$x_edge + 0.6}] [expr {$y_idac + 0.15}]

# ---- switches --------------------------------------------------------------------------
# Tiles go in the gaps between the array's columns that come down into the channel, nearest
# the middle first, so that no Metal2 line of a switch meets one of the array's.
set sw [gen nmos $SW_W $SW_L 2 100]
set swfix [gen nmos $SW_W $SW_L 1 100]
set sw_pitch [expr {max(2 * [halfdiff $SW_L 2] + 0.3, 2 * $p_s + 0.5)}]
set BLOCKED [lsort -real $BLOCKED]
set GAPS {}
set lo [expr {-$xtap + 1.0}]
foreach x [concat $BLOCKED [expr {$xtap - 1.0}]] {
    set n [expr {int(floor(($x - $lo - 1.0 - 2 * $p_s) / $sw_pitch)) + 1}]
    if {$n > 0} { lappend GAPS [list [expr {abs($lo + $x)}] [expr {($lo + $x) / 2.0}] $n] }
    set lo $x
}
set SLOTS {}
foreach g [lsort -real -index 0 $GAPS] {
    lassign $g d xm n
    for {set i 0} {$i < $n && [llength $SLOTS] < [llength $SWITCHES]} {incr i} {
        lappend SLOTS [expr {$xm + ($i - ($n - 1) / 2.0) * $sw_pitch}]
    }
}
if {[llength $SLOTS] < [llength $SWITCHES]} { error "no room for the switches" }
set SLOTS [lsort -real $SLOTS]

foreach t $SWITCHES x $SLOTS {
    if {$t == "fix"} {
        put $swfix $x $y_sw
        foreach xc [list [expr {$x - $p_s / 2.0}] [expr {$x + $p_s / 2.0}]] net {out sfix} {
            vwire m2 $xc $y_sw [expr {$YR($net) + 0.15}]
            via 2 $xc $YR($net)
            lappend RAILX($net) $xc
        }
        gate_pad $x $y_sw $SW_L $SW_W -1
        set yv [gate_via $x $y_sw $SW_W 1]
        vwire m2 $x [expr {$yv - 0.15}] [expr {$YR(vdda) + 0.15}]
        via 2 $x $YR(vdda)
        lappend RAILX(vdda) $x
        continue
    }
    lassign $t dl sn dr gl gr
    put $sw $x $y_sw
    foreach xc [list [expr {$x - $p_s}] $x [expr {$x + $p_s}]] net [list $dl $sn $dr] {
        vwire m2 $xc $y_sw [expr {$YR($net) + 0.15}]
        via 2 $xc $YR($net)
        lappend RAILX($net) $xc
    }
    foreach xg [list [expr {$x - $p_s / 2.0}] [expr {$x + $p_s / 2.0}]] net [list $gl $gr] {
        gate_pad $xg $y_sw $SW_L $SW_W 1
        set yv [gate_via $xg $y_sw $SW_W -1]
        vwire m2 $xg $y_edge [expr {$yv + 0.15}]
        pin $net m2 [expr {$xg - 0.1}] $y_edge [expr {$xg + 0.1}] [expr {$y_edge + 0.4}]
    }
}

# channel rails and the risers' ends
foreach net $RAILS {
    hwire m3 $YR($net) [expr {[lmin $RAILX($net)] - 0.15}] [expr {[lmax $RAILX($net)] + 0.15}]
}
foreach net {d1 out s5 vdda} { padvia 3 $XR($net) $YR($net) }
pin out m3 [expr {$x_edge - 0.6}] [expr {$YR(out) - 0.15}] $x_edge [expr {$YR(out) + 0.15}]
# d1 to the left edge, for the start-up block's regulation check
pin d1 m3 [expr {-$x_edge}] [expr {$YR(d1) - 0.15}] [expr {-$x_edge + 0.6}] [expr {$YR(d1) + 0.15}]

# ---- substrate ties --------------------------------------------------------------------
foreach y [list $y_tapB $y_tapM $y_tapT] { tap_h p [expr {-$xtap - 0.18}] [expr {$xtap + 0.18}] $y }
foreach side {-1 1} { tap_v p [expr {$side * $xtap}] [expr {$y_tapB - 0.18}] [expr {$y_tapT + 0.18}] }
pin vssa m1 -1.0 [expr {$y_tapB - 0.15}] 1.0 [expr {$y_tapB + 0.15}]

# ---- mirror load -----------------------------------------------------------------------
set load [gen nmos $LOAD_W $LOAD_L 2 0]
set load_dummy [gen nmos $LOAD_W $LOAD_L 1 0]
put $load 0 $y_l
gate_strip [expr {-$p_l - 0.13}] [expr {$p_l - 0.21}] $y_l $LOAD_W 1
rect m1 [expr {-$p_l - 0.13}] [expr {$y_l + [sd_hi $LOAD_W] - 0.2}] [expr {-$p_l + 0.13}] [expr {$y_l + [gate_hi $LOAD_W]}]
set dy_l [expr {min(1.0, $LOAD_W / 4.0)}]
via 1 0 [expr {$y_l - $dy_l}]
vwire m2 0 $y_tapT [expr {$y_l - $dy_l + 0.15}]
set y_jog [expr {$y_l + $dy_l}]
stack 1 3 $XR(d1) $y_jog
stack 1 3 $XR(out) $y_jog
foreach net {d1 out} { vwire m4 $XR($net) $YR($net) $y_jog 0.3 }
vwire m4 $XR(s5) $YR(s5) $y_s5 0.3
set xld [expr {[halfdiff $LOAD_L 2] + 0.21 + [halfdiff $LOAD_L 1]}]
foreach side {-1 1} {
    set x [expr {$side * $xld}]
    put $load_dummy $x $y_l
    tie_dummy $x $y_l $LOAD_W $LOAD_L 1 1
    gate_strip [expr {$x - $p_l / 2.0 - 0.13}] [expr {$x + $p_l / 2.0 + 0.13}] $y_l $LOAD_W -1
    set xo [expr {$side * ($xld + $p_l / 2.0)}]
    rect m1 [expr {$xo - 0.13}] $y_tapT [expr {$xo + 0.13}] $y_l
}

# ---- PMOS: pair (ABBA over BAAB), tail, in one well ------------------------------------
set pair [gen pmos $PAIR_W $PAIR_L 4 0]
set pair_dummy [gen pmos $PAIR_W $PAIR_L 1 0]
set tail [gen pmos $TAIL_W $TAIL_L 2 0]
set tail_dummy [gen pmos $TAIL_W $TAIL_L 1 0]

set xpd [expr {[halfdiff $PAIR_L 4] + 0.21 + [halfdiff $PAIR_L 1]}]
set xpt [expr {$xpd + [halfdiff $PAIR_L 1] + 0.88}]
set xtd [expr {[halfdiff $TAIL_L 2] + 0.21 + [halfdiff $TAIL_L 1]}]
set xnt [expr {max($xtd + [halfdiff $TAIL_L 1] + 0.88, $xpt + 2.5, $XR(vdda) + 1.0)}]
set XM(d1) [expr {-$xpt}]
set XM(out) $xpt
set XM(inp) [expr {-$xpt - 1.0}]
set XM(inn) [expr {$xpt + 1.0}]
set XM(tail) [expr {$xpt + 2.0}]

rect nwell [expr {-$xnt - 0.9}] $y_nw0 [expr {$xnt + 0.9}] $y_top
tap_h n [expr {-$xnt - 0.18}] [expr {$xnt + 0.18}] $y_ntapB
tap_h n [expr {-$xnt - 0.18}] [expr {$xnt + 0.18}] $y_ntapT
foreach side {-1 1} {
    tap_v n [expr {$side * $xnt}] [expr {$y_ntapB - 0.18}] [expr {$y_ntapT + 0.18}]
    tap_v n [expr {$side * $xpt}] [expr {$y_ntapB - 0.18}] [expr {$y_p1 + $PAIR_W / 2.0}]
}
pin vdda m1 -1.0 [expr {$y_ntapT - 0.15}] 1.0 [expr {$y_ntapT + 0.15}]
stack 1 3 $XR(vdda) $y_ntapB
vwire m4 $XR(vdda) $YR(vdda) $y_ntapB 0.3

# pair rows: contact nets left to right and gate nets of the four fingers
set ROWS [list \
    [list $y_p1 {d1 tail out tail d1} {inp inn inn inp}] \
    [list $y_p2 {out tail d1 tail out} {inn inp inp inn}]]
set TRACK(d1) [expr {max($PAIR_W / 4.0, 0.6)}]
set TRACK(out) 0.0
set TRACK(tail) [expr {-$TRACK(d1)}]
set k 0
foreach row $ROWS {
    lassign $row y nets gates
    put $pair 0 $y
    foreach side {-1 1} {
        put $pair_dummy [expr {$side * $xpd}] $y
        tie_dummy [expr {$side * $xpd}] $y $PAIR_W $PAIR_L 1 1
        rect m1 [expr {$side * ($xpd + $p_p / 2.0)}] [expr {$y - 0.2}] [expr {$side * $xpt}] [expr {$y + 0.2}]
    }
    # drain and source tracks in Metal2, to the Metal3 lines at the side
    foreach net {d1 out tail} {
        set yt [expr {$y + $TRACK($net)}]
        set xs [list $XM($net)]
        for {set i 0} {$i < 5} {incr i} {
            if {[lindex $nets $i] == $net} {
                set xc [expr {($i - 2) * $p_p}]
                via 1 $xc $yt
                lappend xs $xc
            }
        }
        hwire m2 $yt [expr {[lmin $xs] - 0.15}] [expr {[lmax $xs] + 0.15}]
        via 2 $XM($net) $yt
        lappend TRACKS($net) $yt
    }
    # gate vias above (dir 1) and below (dir -1) for the bars
    for {set i 0} {$i < 4} {incr i} {
        set xg [expr {($i - 1.5) * $p_p}]
        set g [lindex $gates $i]
        if {$k == 0} {
            if {$g == "inp"} { lappend BAR(top) $xg [gate_via $xg $y $PAIR_W 1] }
            if {$g == "inn"} { lappend BAR(mid) $xg [gate_via $xg $y $PAIR_W -1] }
        } else {
            if {$g == "inn"} { lappend BAR(mid) $xg [gate_via $xg $y $PAIR_W 1] }
            if {$g == "inp"} { lappend BAR(bot) $xg [gate_via $xg $y $PAIR_W -1] }
        }
    }
    incr k
}

# gate bars: inp above row 1 and below row 2, inn in the channel between the rows
foreach bar {top bot} {
    set xs [list $XM(inp)]
    foreach {xg yv} $BAR($bar) { lappend xs $xg }
    hwire m2 $yv [expr {[lmin $xs] - 0.15}] [expr {[lmax $xs] + 0.15}]
    via 2 $XM(inp) $yv
    set YB($bar) $yv
}
set xs [list $XM(inn)]
set ys {}
foreach {xg yv} $BAR(mid) { lappend xs $xg; lappend ys $yv }
set y_mid [expr {([lmin $ys] + [lmax $ys]) / 2}]
rect m2 [expr {[lmin $xs] - 0.15}] [expr {[lmin $ys] - 0.15}] \
    [expr {[lmax $xs] + 0.15}] [expr {[lmax $ys] + 0.15}]
via 2 $XM(inn) $y_mid
vwire m3 $XM(inp) [expr {$YB(bot) - 0.15}] $y_top 0.3
vwire m3 $XM(inn) [expr {$y_mid - 0.15}] $y_top 0.3
pin inp m3 [expr {$XM(inp) - 0.15}] [expr {$y_top - 0.6}] [expr {$XM(inp) + 0.15}] $y_top
pin inn m3 [expr {$XM(inn) - 0.15}] [expr {$y_top - 0.6}] [expr {$XM(inn) + 0.15}] $y_top

# d1 and out down to the load's drains, tail up to the tail row
foreach net {d1 out} {
    vwire m3 $XM($net) [expr {$y_jog - 0.15}] [expr {[lmax $TRACKS($net)] + 0.15}] 0.3
    hwire m3 $y_jog $XM($net) $XR($net)
}
vwire m3 $XM(tail) [expr {[lmin $TRACKS(tail)] - 0.15}] [expr {$y_t + 0.15}] 0.3

# tail: source to the well tie, drains on one track, gates (vbp) bridged above
put $tail 0 $y_t
gate_strip [expr {-$p_t + 0.21}] [expr {$p_t - 0.21}] $y_t $TAIL_W 1
set yv [gate_via [expr {-$p_t / 2.0}] $y_t $TAIL_W 1]
vwire m2 [expr {-$p_t / 2.0}] [expr {$yv - 0.15}] $y_top
pin vbp m2 [expr {-$p_t / 2.0 - 0.1}] [expr {$y_top - 0.6}] [expr {-$p_t / 2.0 + 0.1}] $y_top
set dy_t [expr {min(1.0, $TAIL_W / 4.0)}]
via 1 0 [expr {$y_t + $dy_t}]
vwire m2 0 [expr {$y_t + $dy_t - 0.15}] [expr {$y_ntapT + 0.15}]
via 1 0 $y_ntapT
foreach xc [list [expr {-$p_t}] $p_t] { via 1 $xc $y_t }
hwire m2 $y_t [expr {min(-$p_t, $XM(tail)) - 0.15}] [expr {max($p_t, $XM(tail)) + 0.15}]
via 2 $XM(tail) $y_t
foreach side {-1 1} {
    set x [expr {$side * $xtd}]
    put $tail_dummy $x $y_t
    tie_dummy $x $y_t $TAIL_W $TAIL_L 1 1
    set xo [expr {$side * ($xtd + $p_t / 2.0)}]
    rect m1 [expr {$xo - 0.13}] [expr {$y_t + [gate_lo $TAIL_W]}] [expr {$xo + 0.13}] $y_ntapT
}

# ---- cuts, ports, output -------------------------------------------------------------
foreach v $VIAS {
    lassign $v n x y
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
set idx 0
foreach name $PORTS {
    set p [lsearch -index 0 -inline $PIN $name]
    if {$p == ""} { error "no pin for port $name" }
    lassign $p name layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    select clear
    label $name c $layer
    select area label
    port make [incr idx]
    select clear
}

select top cell
gds write $out_gds
quit -noprompt
