# alsis_comp drawn with the kit's Magic device generators (units um); writes build/layout/alsis_comp.gds
drc off
cellname create alsis_comp
load alsis_comp

# ---- helpers
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
set CUTS {}
proc cut {type x y h} {global CUTS; lappend CUTS [list $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]}
proc v1 {x y} {r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
               r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; cut via1 $x $y 0.13}
proc v2 {x y} {r metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               r metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; cut via2 $x $y 0.14}
proc m2v {x y1 y2} {r metal2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]}

# bus band: one m3 track a net, pitch 0.8
# nfet-only nets low, VDD on top; X and Y each between quiet nets (on adjacent tracks they
# coupled by 3.2 fF, Magic extraction)
set NETS {VSS TS T2 TL D1 INP INN X NB EN Y ENB OUT XD VDD}
set YB0 3.2
set i 0
foreach n $NETS {set TRK($n) [expr {$YB0 + 0.8*$i}]; incr i}
set RISERS {}
# terminal at (x, y) to its net's track: m2 riser and via2; remembers the riser for the check
proc tobus {xy net} {
    global TRK RISERS
    lassign $xy x y
    m2v $x $y $TRK($net); v2 $x $TRK($net)
    lappend RISERS [list $x [expr {min($y,$TRK($net))}] [expr {max($y,$TRK($net))}] $net]
}

# generator cells, one per kind and size; nfets have the gate strip on top, pfets below
array set GEN {}
proc dev {inst kind w l x y} {
    global GEN DEV
    set key $kind/$w/$l
    if {![info exists GEN($key)]} {
        set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
        dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0
        if {$kind eq "nfet"} {dict set p topc 1; dict set p botc 0} else {dict set p topc 0; dict set p botc 1}
        set GEN($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$p]
        load alsis_comp
    }
    box 0 0 0 0
    getcell $GEN($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set DEV($inst) [list $x $y $w $l $kind]
}
# generator geometry: S/D pads at x +- (l/2 + 0.145); gate strip from w/2 + g0 to w/2 + g0 + 0.23
proc pdx {l} {expr {$l/2.0 + 0.145}}
proc g0 {kind} {expr {$kind eq "nfet" ? 0.16 : 0.205}}
# ear: m1 from a pad outward by 0.615 with a via1 at its end; returns the via's x y
proc ear {inst side} {
    global DEV; lassign $DEV($inst) x y w l kind
    set c [expr {$x + $side*[pdx $l]}]
    set o [expr {$c + $side*0.615}]
    r metal1 [expr {min($c,$o)}] [expr {$y-0.16}] [expr {max($c,$o)}] [expr {$y+0.16}]
    set vx [expr {$o - $side*0.16}]
    v1 $vx $y
    return [list $vx $y]
}
# gate via on the strip (top for nfets, bottom for pfets); returns x y
proc gv {inst} {
    global DEV; lassign $DEV($inst) x y w l kind
    set s [expr {$kind eq "nfet" ? 1 : -1}]
    set vy [expr {$y + $s*($w/2.0 + [g0 $kind] + 0.16)}]
    v1 $x $vy
    return [list $x $vy]
}
# one device and its three nets: left pad, gate, right pad
proc fet {inst kind w l x y left gate right} {
    dev $inst $kind $w $l $x $y
    tobus [ear $inst -1] $left
    tobus [gv $inst] $gate
    tobus [ear $inst 1] $right
}
# a row of devices left to right: {inst w l left gate right} ..., gap between outer ear vias
proc row {kind y x0 gap devs} {
    set x $x0
    foreach d $devs {
        lassign $d inst w l a g b
        set x [expr {$x + $l/2.0 + 0.76}]
        fet $inst $kind $w $l $x $y $a $g $b
        set x [expr {$x + $l/2.0 + 0.76 + $gap}]
    }
    return $x
}

# ---- nfet row: the pair D M1A M2A M2B M1B D under the mirror; the switches of X and D1 and the
# output nfet (short X and Y wires); the NB mirror D M6A M8 M6B D; the enable switches.
# dummies (D) tie all their terminals to one rail; lvs drops them
set YN 0.0
set x [row nfet $YN 0.0 0.6 {
    {DA1 3 3 VSS VSS VSS}
    {M1A 3 3 D1  INP TL}
    {M2A 3 3 TL  INN X}
    {M2B 3 3 X   INN TL}
    {M1B 3 3 TL  INP D1}
    {DA2 3 3 VSS VSS VSS}
}]
set x [row nfet $YN [expr {$x + 0.8}] 0.6 {
    {M16 2    0.5 D1  EN  XD}
    {M13 0.42 1   X   ENB VSS}
    {M15 0.5  0.5 OUT Y   VSS}
}]
set x [row nfet $YN [expr {$x + 0.8}] 0.6 {
    {DB1 1 4 VSS VSS VSS}
    {M6A 1 4 TL  NB  TS}
    {M8  1 4 Y   NB  T2}
    {M6B 1 4 TS  NB  TL}
    {DB2 1 4 VSS VSS VSS}
}]
set x [row nfet $YN [expr {$x + 0.8}] 0.6 {
    {M9  1    0.5 T2  EN  VSS}
    {M7  2    0.5 TS  EN  VSS}
    {M12 0.42 0.5 ENB EN  VSS}
}]
set XR $x

# ---- pfet row over the bus band, in one n-well: the mirror D M3A M4A M4B M3B D over the pair,
# then the other pfets; shifted right until none of its risers meets an nfet riser
set PROWS {
    {{DP1 4 2 VDD VDD VDD}
     {M3A 4 2 XD  XD  VDD}
     {M4A 4 2 VDD XD  X}
     {M4B 4 2 X   XD  VDD}
     {M3B 4 2 VDD XD  XD}
     {DP2 4 2 VDD VDD VDD}}
    {{M5  0.42 1   Y   X   VDD}
     {M10 0.42 0.5 Y   EN  VDD}
     {M14 1    0.5 OUT Y   VDD}
     {M11 0.42 0.5 ENB EN  VDD}}
}
set YP 17.4
proc clashes {x0 devs} {
    global RISERS TRK
    set n 0
    set x $x0
    foreach d $devs {
        lassign $d inst w l a g b
        set x [expr {$x + $l/2.0 + 0.76}]
        foreach {px net} [list [expr {$x-$l/2.0-0.6}] $a $x $g [expr {$x+$l/2.0+0.6}] $b] {
            foreach q $RISERS {
                lassign $q qx q0 q1 qn
                if {$qn ne $net && abs($qx-$px) < 0.6 && $q1 + 0.5 > $TRK($net)} {incr n}
            }
        }
        set x [expr {$x + $l/2.0 + 0.76 + 0.6}]
    }
    return $n
}
# each group of the pfet row from the first clear place
set x 2.0
foreach devs $PROWS {
    while {[clashes $x $devs] > 0} {set x [expr {$x + 0.05}]}
    lappend PX $x
    set x [expr {[row pfet $YP $x 0.6 $devs] + 0.8}]
}
set PX0 [lindex $PX 0]
puts "pfet groups from x = $PX"
set XPR $x
set NW0 [expr {$PX0 - 1.4}]; set NW1 [expr {$XPR + 0.8}]
r nwell $NW0 [expr {$YP - 3.0}] $NW1 [expr {$YP + 3.6}]
# n-tap row on VDD at the top of the well, tied to the VDD track at both ends
set YT [expr {$YP + 2.9}]
r nsubdiff [expr {$NW0+0.4}] [expr {$YT-0.25}] [expr {$NW1-0.4}] [expr {$YT+0.25}]
r locali [expr {$NW0+0.4}] [expr {$YT-0.15}] [expr {$NW1-0.4}] [expr {$YT+0.15}]
r metal1 [expr {$NW0+0.4}] [expr {$YT-0.16}] [expr {$NW1-0.4}] [expr {$YT+0.16}]
set CUTS2 [list [list nsubdiffcont [expr {$NW0+0.5}] [expr {$YT-0.085}] [expr {$NW1-0.5}] [expr {$YT+0.085}]] \
               [list mcon [expr {$NW0+0.5}] [expr {$YT-0.085}] [expr {$NW1-0.5}] [expr {$YT+0.085}]]]
foreach xv [list [expr {$NW0+0.7}] [expr {$NW1-0.7}]] {v1 $xv $YT; tobus [list $xv $YT] VDD}

# ---- p-tap ring on VSS around the block
set RX0 -1.2; set RX1 [expr {max($XR, $NW1) + 1.2}]; set RY0 -3.0; set RY1 [expr {$YP + 5.0}]
foreach {x1 y1 x2 y2} [list $RX0 $RY0 $RX1 $RY0  $RX0 $RY1 $RX1 $RY1  $RX0 $RY0 $RX0 $RY1  $RX1 $RY0 $RX1 $RY1] {
    r psubdiff [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    r locali [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    r metal1 [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    lappend CUTS2 [list psubdiffcont [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
    lappend CUTS2 [list mcon [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
}
# each track runs from its net's first riser to its last; VSS also joins the ring's sides
foreach xv [list $RX0 $RX1] {v1 $xv $TRK(VSS); v2 $xv $TRK(VSS)
    lappend RISERS [list $xv $TRK(VSS) $TRK(VSS) VSS]}
foreach n $NETS {
    set xs {}
    foreach q $RISERS {if {[lindex $q 3] eq $n} {lappend xs [lindex $q 0]}}
    set TX0($n) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    r metal3 $TX0($n) [expr {$TRK($n)-0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$TRK($n)+0.2}]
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

# ---- ports, on the m3 tracks at their left ends
set i 1
foreach n {VDD VSS EN INP INN NB OUT} {
    box [format %.3fum [expr {$TX0($n) + 0.1}]] [format %.3fum $TRK($n)] [format %.3fum [expr {$TX0($n) + 0.1}]] [format %.3fum $TRK($n)]
    label $n c metal3
    port make $i
    incr i
}

select top cell
puts "alsis_comp bbox (internal units): [box values]"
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
gds write build/layout/alsis_comp.gds
quit -noprompt
