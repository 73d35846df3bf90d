# alsis_ring drawn with the kit's Magic device generators (units um); writes build/layout/alsis_ring.gds
# m1 local, m2 risers, m3 tracks
drc off
cellname create alsis_ring
load alsis_ring

# ---- helpers
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
set CUTS {}
proc cut {type x y h} {global CUTS; lappend CUTS [list $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]}
proc v1 {x y} {r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
               r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; cut via1 $x $y 0.13}
proc v2 {x y} {r metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               r metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; cut via2 $x $y 0.14}
proc v3 {x y} {r metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               r metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]; cut via3 $x $y 0.16}

# bus band: one m3 track a net, pitch 0.8, VSS lowest; only n0 and e0 overlap side by side
set NETS {VSS n1 n4 n2 n0 e0 n3 EN CLK VDD}
set i 0
foreach n $NETS {set TRK($n) [expr {11.2 + 0.8*$i}]; set XS($n) {}; incr i}
set RISERS {}
# terminal at (x, y) to its net's track: m2 riser and via2
proc tobus {xy net} {
    global TRK RISERS XS
    lassign $xy x y
    r metal2 [expr {$x-0.15}] $y [expr {$x+0.15}] $TRK($net); v2 $x $TRK($net)
    lappend RISERS [list $x [expr {min($y,$TRK($net))}] [expr {max($y,$TRK($net))}] $net]
    lappend XS($net) $x
}

# generator cells, one per kind and size; nfets have the gate strip on top (on the right when
# turned upright), pfets below
array set GEN {}
proc dev {inst kind w l x y {rot 0}} {
    global GEN DEV
    set key $kind/$w/$l
    if {![info exists GEN($key)]} {
        set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
        dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0
        if {$kind eq "nfet"} {dict set p topc 1; dict set p botc 0} else {dict set p topc 0; dict set p botc 1}
        set GEN($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$p]
        load alsis_ring
    }
    # the cell is centred on its box: the one gate strip moves the channel by 0.155 (n) or 0.18 (p)
    set d [expr {$kind eq "nfet" ? 0.155 : -0.18}]
    box 0 0 0 0
    if {$rot} {getcell $GEN($key) 90 child 0 0 parent [format %.3fum [expr {$x+$d}]] [format %.3fum $y]
    } else {getcell $GEN($key) child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y+$d}]]}
    set DEV($inst) [list $x $y $w $l $kind]
}
# ear: m1 from a pad outward by 0.615 (or len) with a via1 at its end; returns the via's x y
proc ear {inst side {len 0.615}} {
    global DEV; lassign $DEV($inst) x y w l
    set c [expr {$x + $side*($l/2.0 + 0.145)}]
    set o [expr {$c + $side*$len}]
    r metal1 $c [expr {$y-0.16}] $o [expr {$y+0.16}]
    set vx [expr {$o - $side*0.16}]
    v1 $vx $y
    return [list $vx $y]
}
# gate via just outside the strip (above for nfets, below for pfets); returns x y
proc gv {inst} {
    global DEV; lassign $DEV($inst) x y w l kind
    set vy [expr {$kind eq "nfet" ? $y + $w/2.0 + 0.375 : $y - $w/2.0 - 0.42}]
    v1 $x $vy
    return [list $x $vy]
}
proc fet {inst kind w l x y a g b} {
    dev $inst $kind $w $l $x $y
    tobus [ear $inst -1] $a; tobus [gv $inst] $g; tobus [ear $inst 1] $b
}
# a stage's nfet stack, upright at x and x + 1.6: top pads to a and b, feet joined (series node)
proc nstack {ia ib x y a g b} {
    foreach i [list $ia $ib] xi [list $x [expr {$x+1.6}]] t [list $a $b] {
        dev $i nfet 0.42 18 $xi $y 90
        r metal1 [expr {$xi-0.16}] [expr {$y+9.145}] [expr {$xi+0.16}] [expr {$y+9.76}]
        r metal1 [expr {$xi-0.16}] [expr {$y-9.76}] [expr {$xi+0.16}] [expr {$y-9.145}]
        v1 $xi [expr {$y+9.6}]; tobus [list $xi [expr {$y+9.6}]] $t
        v1 [expr {$xi+0.66}] [expr {$y+8.4}]; tobus [list [expr {$xi+0.66}] [expr {$y+8.4}]] $g
    }
    r metal1 [expr {$x-0.16}] [expr {$y-9.76}] [expr {$x+1.76}] [expr {$y-9.44}]
}
# a stage's pfet stack at x and x + 2: outer pads to a and b, inner pads and gates joined on m1
proc pstack {ia ib w l x y a g b} {
    dev $ia pfet $w $l $x $y; dev $ib pfet $w $l [expr {$x+2.0}] $y
    r metal1 [expr {$x+$l/2.0+0.03}] [expr {$y-0.16}] [expr {$x+2.0-$l/2.0-0.03}] [expr {$y+0.16}]
    set gy [expr {$y - $w/2.0 - 0.32}]
    r metal1 [expr {$x-$l/2.0+0.02}] [expr {$gy-0.115}] [expr {$x+2.0+$l/2.0-0.02}] [expr {$gy+0.115}]
    v1 [expr {$x+1.0}] [expr {$gy-0.1}]
    tobus [ear $ia -1] $a; tobus [list [expr {$x+1.0}] [expr {$gy-0.1}]] $g; tobus [ear $ib 1] $b
}
# MIM 10 x 10 with its capm centred at x y; top plate on m4 up to the track of net
set MIMX {}
proc mim {x y net} {
    global GEN TRK XS MIMX
    if {![info exists GEN(mim)]} {
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set p w 10; dict set p l 10
        set GEN(mim) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
        load alsis_ring
    }
    box 0 0 0 0
    getcell $GEN(mim) child 0 0 parent [format %.3fum [expr {$x+0.73}]] [format %.3fum $y]
    set xs [expr {$x - 3.5}]
    r metal4 [expr {$xs-0.3}] [expr {$y+4.7}] [expr {$xs+0.3}] [expr {$TRK($net)+0.3}]
    v3 $xs $TRK($net)
    lappend XS($net) $xs
    lappend MIMX $x
}

# ---- stage slices in the order 0 4 1 3 2, so that no stage node spans more than two slices:
# nfet stack at y = 0, MIM over its upper half, pfets over the band
set YP [expr {$TRK(VDD) + 2.6}]
set YM 5.4
set X 0.0
foreach s {0 4 1 3 2} {
    set g n[expr {($s+4) % 5}]
    nstack N${s}a N${s}b [expr {$X+1.0}] 0.0 n$s $g [expr {$s ? "VSS" : "e0"}]
    if {$s == 0} {
        # NAND with EN: the EN switches, then the stack's pfets past their risers
        dev N0e nfet 0.84 0.5 [expr {$X+5.0}] 8.0
        tobus [ear N0e -1] e0; tobus [gv N0e] EN; tobus [ear N0e 1] VSS
        fet P0e pfet 0.42 0.5 [expr {$X+7.3}] $YP n0 EN VDD
        pstack P0a P0b 2 1 [expr {$X+9.9}] $YP n0 n4 VDD
        mim [expr {$X+6.5}] $YM n0
        set X [expr {$X + 13.0}]
    } else {
        pstack P${s}a P${s}b 2 1 [expr {$X+5.5}] $YP n$s $g VDD
        mim [expr {$X+6.0}] $YM n$s
        set X [expr {$X + 12.0}]
    }
}
# MIM bottom plates joined into one m3 plate, up to the VSS track
r metal3 [expr {[lindex $MIMX 0]-5.2}] [expr {$YM-5.2}] [expr {[lindex $MIMX end]+6.66}] $TRK(VSS)

# ---- edge stage beside stage 2, whose node it reads: three inverters, each nfet 3.2 under its
# pfet, wired locally (wire on e1 and e2 slows CLK's edges); the drains joined by an m2 line, which
# reaches the next inverter's gate line by m1 between the rows
set x $X
set YE [expr {$YP - 3.2}]
foreach {k wn ln wp lp} {1 0.42 4 0.42 1  2 0.42 0.5 0.84 0.5  3 0.65 0.15 1.3 0.15} {
    set h [expr {$ln/2.0 + 0.6}]
    set x [expr {$x + $h + 0.16}]
    dev E${k}n nfet $wn $ln $x $YE
    dev E${k}p pfet $wp $lp $x $YP
    tobus [ear E${k}n -1] VSS; tobus [ear E${k}p -1] VDD
    set gn [lindex [gv E${k}n] 1]; set gp [lindex [gv E${k}p] 1]
    if {$k == 1} {tobus [list $x $gp] n2} else {
        r metal2 [expr {$x-0.15}] $gn [expr {$x+0.15}] $gp
        foreach xv [list $xd $x] {v1 $xv [expr {$YP-1.8}]}
        r metal1 $xd [expr {$YP-1.96}] $x [expr {$YP-1.64}]
    }
    set xd [expr {$x + $h}]
    ear E${k}n 1; ear E${k}p 1 [expr {($ln-$lp)/2.0 + 0.615}]
    r metal2 [expr {$xd-0.15}] $YE [expr {$xd+0.15}] $YP
    set x [expr {$xd + 0.6}]
}
tobus [list $xd $YE] CLK
set XR $x

# ---- n-well over the pfet row, n-tap row on VDD at its top, tied to the outer VDD risers
set NW0 4.0; set NW1 [expr {$XR + 1.0}]
r nwell $NW0 [expr {$YP - 1.8}] $NW1 [expr {$YP + 2.7}]
set YT [expr {$YP + 1.9}]
r nsubdiff [expr {$NW0+0.4}] [expr {$YT-0.25}] [expr {$NW1-0.4}] [expr {$YT+0.25}]
r locali [expr {$NW0+0.4}] [expr {$YT-0.15}] [expr {$NW1-0.4}] [expr {$YT+0.15}]
r metal1 [expr {$NW0+0.4}] [expr {$YT-0.16}] [expr {$NW1-0.4}] [expr {$YT+0.16}]
set CUTS2 [list [list nsubdiffcont [expr {$NW0+0.5}] [expr {$YT-0.085}] [expr {$NW1-0.5}] [expr {$YT+0.085}]] \
               [list mcon [expr {$NW0+0.5}] [expr {$YT-0.085}] [expr {$NW1-0.5}] [expr {$YT+0.085}]]]
set vx {}
foreach q $RISERS {if {[lindex $q 3] eq "VDD"} {lappend vx [lindex $q 0]}}
foreach xv [list [tcl::mathfunc::min {*}$vx] [tcl::mathfunc::max {*}$vx]] {v1 $xv $YT; tobus [list $xv $YT] VDD}

# ---- p-tap ring on VSS around the block, and a p-tap strip across it over the nfet stacks
set RX0 -1.2; set RX1 [expr {$NW1 + 1.4}]; set RY0 -10.6; set RY1 [expr {$YP + 4.2}]
foreach {x1 y1 x2 y2} [list $RX0 $RY0 $RX1 $RY0  $RX0 $RY1 $RX1 $RY1  $RX0 $RY0 $RX0 $RY1  $RX1 $RY0 $RX1 $RY1 \
                            $RX0 10.3 $RX1 10.3] {
    r psubdiff [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    r locali [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    r metal1 [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    lappend CUTS2 [list psubdiffcont [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
    lappend CUTS2 [list mcon [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
}
foreach xv [list $RX0 $RX1] {v1 $xv $TRK(VSS); v2 $xv $TRK(VSS); lappend XS(VSS) $xv}
lappend XS(CLK) [expr {$RX1 - 0.6}]
foreach n $NETS {
    set TX0($n) [expr {[tcl::mathfunc::min {*}$XS($n)] - 0.2}]
    set TX1($n) [expr {[tcl::mathfunc::max {*}$XS($n)] + 0.2}]
    r metal3 $TX0($n) [expr {$TRK($n)-0.2}] $TX1($n) [expr {$TRK($n)+0.2}]
}

# ---- check: risers of different nets must not touch on m2 (0.3 wide, 0.14 apart)
foreach a $RISERS {
    foreach b $RISERS {
        lassign $a xa ya0 ya1 na; lassign $b xb yb0 yb1 nb
        if {$na ne $nb && abs($xa-$xb) < 0.6 && $ya0 < $yb1 + 0.5 && $yb0 < $ya1 + 0.5} {
            puts "RISER CLASH: $na at $xa ($ya0..$ya1) with $nb at $xb ($yb0..$yb1)"
        }
    }
}

# ---- contacts and vias last, so that no later paint erases them
foreach c [concat $CUTS2 $CUTS] {lassign $c t x1 y1 x2 y2; r $t $x1 $y1 $x2 $y2}

# ---- ports on the m3 tracks: VDD VSS EN at their left ends, CLK at the right edge
set i 1
foreach {n x} [list VDD [expr {$TX0(VDD)+0.1}] VSS [expr {$TX0(VSS)+0.1}] EN [expr {$TX0(EN)+0.1}] CLK [expr {$TX1(CLK)-0.1}]] {
    box [format %.3fum $x] [format %.3fum $TRK($n)] [format %.3fum $x] [format %.3fum $TRK($n)]
    label $n c metal3
    port make $i
    incr i
}

select top cell
puts "alsis_ring bbox (internal units): [box values]"
if {[info exists ::env(ALSIS_DRC)]} {
    drc on; drc check; drc catchup
    puts "DRC count: [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        set l {}
        foreach b [lrange $boxes 0 5] {lappend l [lmap v $b {expr {$v*0.005}}]}
        puts "DRC: [llength $boxes] x $why : $l"
    }
}
file mkdir build/layout
gds write build/layout/alsis_ring.gds
quit -noprompt
