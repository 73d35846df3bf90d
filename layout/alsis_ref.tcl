# alsis_ref layout: Magic with the kit's device generators (sky130A). Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/alsis_ref.tcl
# Writes build/layout/alsis_ref.gds. Units are um; every device is one generator cell (nf = 1,
# no guard ring) placed by its centre; wires are plain boxes: m1 local, m2 vertical, m3 buses.
#
# Floor plan, bottom to top:
#   code switches XW0..XW7 and XE in a row (turned 90 degrees: drain up, CS down, gate right)
#   sink array: two columns A (x = 0) and B (x = XB) of 37 rows of W=0.42 L=4 units, rows 0 and 36
#     dummies (gate, source, drain on VSS); units of B mirror those of A through the array's centre
#     (A row r <-> B row 36-r), so every code's centroid is the centre; XNC1/XNC2 at row 18
#   m3 buses VSS NB N ENB EN PT VDD VREF; XNB, XNBPD, XNPD, XIN under them
#   one n-well: XIP XPU XPS, XPC (L=16), XNS1..5 (L=20), and the deep n-well ring of XD, whose
#     p-well is tied to its source VREF
#   a p-tap ring on VSS around the block
drc off
cellname create alsis_ref
load alsis_ref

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
proc m2h {y x1 x2} {r metal2 [expr {min($x1,$x2)}] [expr {$y-0.15}] [expr {max($x1,$x2)}] [expr {$y+0.15}]}
proc m3h {y x1 x2} {r metal3 [expr {min($x1,$x2)}] [expr {$y-0.2}] [expr {max($x1,$x2)}] [expr {$y+0.2}]}

# generator cells, one per size; DEV(inst) = {x y w l kind rot}
array set GEN {}
proc dev {inst kind w l x y {rot 0}} {
    global GEN DEV
    set key $kind/$w/$l
    if {![info exists GEN($key)]} {
        set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
        dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0
        set GEN($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$p]
        load alsis_ref
    }
    box 0 0 0 0
    if {$rot} {getcell $GEN($key) 90 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {getcell $GEN($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]}
    set DEV($inst) [list $x $y $w $l $kind $rot]
}
# generator geometry (unrotated): S/D pads at x = +-(l/2 + 0.145), 0.23 wide, +-w/2 tall;
# gate m1 strips at +-(w/2 + g0 .. w/2 + g0 + 0.23), g0 = 0.16 (nfet) or 0.205 (pfet)
proc pdx {l} {expr {$l/2.0 + 0.145}}
proc g0 {kind} {expr {$kind eq "nfet" ? 0.16 : 0.205}}
# ear: m1 from a pad outward by 0.5 with a via1 at its end; returns the via's x y
proc ear {inst side} {
    global DEV; lassign $DEV($inst) x y w l kind
    set c [expr {$x + $side*[pdx $l]}]
    set o [expr {$c + $side*0.615}]
    r metal1 [expr {min($c,$o)}] [expr {$y-0.16}] [expr {max($c,$o)}] [expr {$y+0.16}]
    set vx [expr {$o - $side*0.16}]
    v1 $vx $y
    return [list $vx $y]
}
# gate via on the top (+1) or bottom (-1) strip, outward; returns x y
proc gv {inst side {dx 0}} {
    global DEV; lassign $DEV($inst) x y w l kind
    set e [expr {$y + $side*($w/2.0 + [g0 $kind])}]
    set vy [expr {$e + $side*0.16}]
    v1 [expr {$x+$dx}] $vy
    return [list [expr {$x+$dx}] $vy]
}
# diode: drain pad (side) joined to both gate strips on m1
proc diode {inst side} {
    global DEV; lassign $DEV($inst) x y w l kind
    set gh [expr {$w/2.0 + [g0 $kind] + 0.23}]
    set o [expr {$x + $side*([pdx $l] + 0.115)}]
    set i [expr {$x + $side*($l/2.0 - 0.32)}]
    r metal1 [expr {min($o,$i)}] [expr {$y-$gh}] [expr {max($o,$i)}] [expr {$y+$gh}]
}

# ---- sink array
# codes by row, bottom to top: D dummy, N mirror input (XNC), 0..7 sink of that stack code
set COLA "D75362740576527460N57536174367651746D"
set COLB "D64715676347163577N26472567504726357D"
set XB 12.4
set NR 37
# row pitch 1.55: the gate contacts of neighbouring rows keep licon and mcon spacing; rows 0, 36 (dummies) 0.3 further
set Y0 -9.0
proc rowy {r} {global Y0; expr {$Y0 + 1.55*$r + ($r>=1 ? 0.3 : 0) + ($r>=36 ? 0.3 : 0)}}
# source tracks (m2) between the columns: S0..S7, then VSS (XNC sources, dummies)
proc tx {k} {expr {3.2 + 0.7*$k}}
for {set r 0} {$r < $NR} {incr r} {
    set y [rowy $r]
    foreach col {A B} xc [list 0 $XB] s [list 1 -1] {
        set code [string index [set COL$col] $r]
        dev U$col$r nfet 0.42 4 $xc $y
        # drain pad on the outer side (-s), source pad facing the channel (+s)
        set dpx [expr {$xc - $s*2.145}]
        set spx [expr {$xc + $s*2.145}]
        if {$code eq "D" || $code eq "N"} {
            # drain joined to the gate: dummies then tie all to VSS, XNC becomes the diode
            r metal1 [expr {min($dpx-0.115,$xc-$s*1.8)}] [expr {$y-0.6}] [expr {max($dpx+0.115,$xc-$s*1.8)}] [expr {$y+0.6}]
        } else {
            # drain to the outer VREF track
            set vx [expr {$xc - $s*3.2}]
            r metal1 [expr {min($dpx,$vx)}] [expr {$y-0.16}] [expr {max($dpx,$vx)}] [expr {$y+0.16}]
            v1 $vx $y
        }
        if {$code eq "D"} {
            r metal1 [expr {min($spx-0.115,$xc+$s*1.8)}] [expr {$y-0.6}] [expr {max($spx+0.115,$xc+$s*1.8)}] [expr {$y+0.6}]
        }
        set k [expr {($code eq "D" || $code eq "N") ? 8 : $code}]
        if {$col eq "A"} {
            r metal1 [expr {$spx-0.115}] [expr {$y-0.16}] [expr {[tx $k]+0.16}] [expr {$y+0.16}]
            v1 [tx $k] $y
        } else {
            r metal1 [expr {$XB-2.9}] [expr {$y-0.16}] [expr {$spx+0.115}] [expr {$y+0.16}]
            r metal1 [expr {$XB-2.9}] [expr {$y-0.16}] [expr {$XB-2.6}] [expr {$y+0.81}]
            r metal1 [expr {[tx $k]-0.16}] [expr {$y+0.49}] [expr {$XB-2.6}] [expr {$y+0.81}]
            v1 [tx $k] [expr {$y+0.65}]
        }
    }
}
# gates of rows 1..35 of each column joined (net N): strips filled between rows (m1, li) and one
# 1 um m1 spine down the column (kept under 3 um wide: met1.3b)
foreach xc [list 0 $XB] {
    r metal1 [expr {$xc-0.5}] [expr {[rowy 1]-0.6}] [expr {$xc+0.5}] [expr {[rowy 35]+0.6}]
    for {set r 1} {$r < 35} {incr r} {
        r metal1 [expr {$xc-1.98}] [expr {[rowy $r]+0.37}] [expr {$xc+1.98}] [expr {[rowy [expr {$r+1}]]-0.37}]
        r locali [expr {$xc-2.0}] [expr {[rowy $r]+0.4}] [expr {$xc+2.0}] [expr {[rowy [expr {$r+1}]]-0.4}]
    }
    v1 $xc [rowy 35]
    m2v $xc [rowy 35] 48.9
}
set YN 48.9
m2h $YN 0 $XB
# VREF tracks, joined on m3 above the array
set YV 50.0
foreach x [list -3.2 [expr {$XB+3.2}]] {m2v $x [rowy 1] $YV; v2 $x $YV}
m3h $YV -3.2 [expr {$XB+3.2}]
# source tracks from row 0 (B side: row 0 + 0.65) down to the switch fan-out
set YSW [expr {[rowy 0] - 8.6}]
set SWX {}
for {set k 0} {$k <= 8} {incr k} {lappend SWX [expr {3.2 + 2.0*$k + ($k==8 ? 0.6 : 0)}]}
set top [expr {[rowy 36]+0.81}]
for {set k 0} {$k <= 8} {incr k} {
    set yk [expr {[rowy 0] - 1.5 - 0.7*(8-$k)}]
    set sx [lindex $SWX $k]
    m2v [tx $k] $top $yk
    m2h $yk [tx $k] $sx
    m2v $sx $yk [expr {$YSW+0.335}]
}

# ---- code switches and XE, turned: drain pad on top (from its track), CS pad below, gate right
set YCS [expr {$YSW-1.35}]
set YBOT [expr {$YSW - 4.4}]
for {set k 0} {$k <= 8} {incr k} {
    set sx [lindex $SWX $k]
    set w [expr {$k==8 ? 1.68 : 0.84}]
    dev SW$k nfet $w 0.15 $sx $YSW 1
    # top pad (y = +0.22) up to its track
    r metal1 [expr {$sx-0.16}] [expr {$YSW+0.105}] [expr {$sx+0.16}] [expr {$YSW+0.495}]
    v1 $sx [expr {$YSW+0.335}]
    # bottom pad down to the CS bus
    r metal1 [expr {$sx-0.16}] [expr {$YCS-0.15}] [expr {$sx+0.16}] [expr {$YSW-0.105}]
    # gate: right strip, via, m2 down to the port
    set gx [expr {$sx + $w/2.0 + 0.305}]
    r metal1 [expr {$gx-0.16}] [expr {$YSW-0.16}] [expr {$gx+0.16}] [expr {$YSW+0.16}]
    v1 $gx $YSW
    m2v $gx $YSW $YBOT
    # the unused left gate strip, grown to the m1 minimum area
    r metal1 [expr {$sx-$w/2.0-0.465}] [expr {$YSW-0.16}] [expr {$sx-$w/2.0-0.145}] [expr {$YSW+0.16}]
    set PORTX($k) $gx
}
r metal1 [expr {[lindex $SWX 0]-0.3}] [expr {$YCS-0.15}] [expr {[lindex $SWX 8]+0.3}] [expr {$YCS+0.15}]

# ---- buses (m3) and the devices under them
set BX0 -5.0; set BX1 21.3
array set BUS {VSS 54.2 NB 55.0 N 55.8 ENB 56.6 EN 57.4 PT 58.2 VDD 59.0 VREF 59.8}
foreach n {NB N ENB EN PT VDD VREF} {m3h $BUS($n) $BX0 $BX1}
m3h $BUS(VSS) -6.0 22.0
# pin (via at x y) to bus: m2 riser and via2
proc tobus {xy net} {global BUS; lassign $xy x y; m2v $x $y $BUS($net); v2 $x $BUS($net)}
set YNR 52.4
dev XNB nfet 1 4 1.0 $YNR
diode XNB -1
tobus [ear XNB -1] NB
tobus [ear XNB 1] VSS
dev XNBPD nfet 0.42 0.5 5.0 $YNR
tobus [ear XNBPD -1] NB
tobus [ear XNBPD 1] VSS
tobus [gv XNBPD 1] ENB
dev XNPD nfet 0.42 0.5 8.0 $YNR
tobus [ear XNPD -1] N
tobus [ear XNPD 1] VSS
tobus [gv XNPD 1] ENB
dev XIN nfet 0.42 0.5 11.0 $YNR
tobus [ear XIN -1] ENB
tobus [ear XIN 1] VSS
tobus [gv XIN 1] EN
# N from the array, VREF from the array's m3 join
m2v 6.6 $YN $BUS(N); v2 6.6 $BUS(N)
v2 -2.6 $YV; m2v -2.6 $YV $BUS(VREF); v2 -2.6 $BUS(VREF)
# EN from XE's gate line; VSS of the array (track 8, XE's source) to the ring
m2v [expr {$PORTX(8)}] $YSW $BUS(EN); v2 $PORTX(8) $BUS(EN)
set xe [lindex $SWX 8]
r metal1 [expr {$xe-0.16}] [expr {$YSW+0.32}] 22.0 [expr {$YSW+0.64}]

# ---- n-well: small pfets, XPC, the XNS stack; one n-well with a tap row on VDD
set YP 62.6
dev XIP pfet 0.42 0.5 0.0 $YP
tobus [ear XIP -1] VDD
tobus [ear XIP 1] ENB
tobus [gv XIP -1] EN
dev XPU pfet 0.42 0.5 3.0 $YP
tobus [ear XPU -1] VDD
set vpu [ear XPU 1]
tobus $vpu VREF
tobus [gv XPU -1] EN
dev XPS pfet 0.84 0.15 10.0 $YP
tobus [ear XPS -1] VDD
tobus [ear XPS 1] PT
tobus [gv XPS -1] ENB
r metal1 9.84 [expr {$YP+0.625}] 10.16 [expr {$YP+0.945}]  ;# the unused top gate strip, to the m1 minimum area
dev XPC pfet 0.42 16 7.0 64.8
diode XPC -1
tobus [ear XPC -1] N
tobus [ear XPC 1] PT
for {set i 0} {$i < 5} {incr i} {
    set y [expr {67.2 + 2.0*$i}]
    dev XNS$i pfet 0.42 20 7.0 $y
    if {$i < 4} {
        # the gates of the stack joined by m1 between rows: ENB
        r metal1 -2.98 [expr {$y+0.415}] 16.98 [expr {$y+2.0-0.415}]
    }
}
tobus [gv XNS0 -1 -2.0] ENB
set a [ear XNS0 -1]; tobus $a VDD
foreach {i j side} {0 1 1  1 2 -1  2 3 1  3 4 -1} {
    lassign [ear XNS$i $side] x1 y1; lassign [ear XNS$j $side] x2 y2; m2v $x1 $y1 $y2
}
# NB from the last of the stack: a longer ear past the stack's jumpers
r metal1 17.145 [expr {75.2-0.16}] 18.56 [expr {75.2+0.16}]
v1 18.4 75.2
tobus {18.4 75.2} NB
r nwell -4.2 60.8 18.2 77.5
# n-tap row on VDD at the well's foot, to XNS1's VDD riser
r nsubdiff -3.9 61.05 16.0 61.55
r locali -3.9 61.15 16.0 61.45
r metal1 -3.76 61.14 -3.3 61.46
v1 -3.6 61.3
set CUTS2 [list [list nsubdiffcont -3.7 61.215 15.8 61.385] [list mcon -3.7 61.215 -3.53 61.385]]

# ---- XD in its own p-well over deep n-well, body tied to its source VREF
set XD 8.45; set YD 80.5
r dnwell [expr {$XD-7.0}] [expr {$YD-3.0}] [expr {$XD+7.0}] [expr {$YD+3.0}]
r nwell [expr {$XD-7.4}] [expr {$YD-3.4}] [expr {$XD+7.4}] [expr {$YD-1.97}]
r nwell [expr {$XD-7.4}] [expr {$YD+1.97}] [expr {$XD+7.4}] [expr {$YD+3.4}]
r nwell [expr {$XD-7.4}] [expr {$YD-3.4}] [expr {$XD-5.97}] [expr {$YD+3.4}]
r nwell [expr {$XD+5.97}] [expr {$YD-3.4}] [expr {$XD+7.4}] [expr {$YD+3.4}]
dev XD nfet 0.44 8 $XD $YD
diode XD 1
set a [ear XD -1]; m2v 3.85 [lindex $a 1] $YP
tobus [ear XD 1] VDD
r psubdiff [expr {$XD-4.4}] [expr {$YD-1.55}] [expr {$XD+4.4}] [expr {$YD-1.1}]
r locali 3.7 [expr {$YD-1.475}] [expr {$XD+4.3}] [expr {$YD-1.175}]
r metal1 3.69 [expr {$YD-1.485}] 4.01 [expr {$YD+0.16}]
lappend CUTS2 [list psubdiffcont [expr {$XD-4.2}] [expr {$YD-1.41}] [expr {$XD+4.2}] [expr {$YD-1.24}]]
lappend CUTS2 [list mcon 3.765 [expr {$YD-1.41}] 3.935 [expr {$YD-1.24}]]

# ---- p-tap ring on VSS around the block
set RX0 -6.0; set RX1 22.0; set RY0 [expr {$YSW - 2.9}]; set RY1 85.5
foreach {x1 y1 x2 y2} [list $RX0 $RY0 $RX1 $RY0  $RX0 $RY1 $RX1 $RY1  $RX0 $RY0 $RX0 $RY1  $RX1 $RY0 $RX1 $RY1] {
    r psubdiff [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    r locali [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    r metal1 [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    lappend CUTS2 [list psubdiffcont [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
    lappend CUTS2 [list mcon [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
}
foreach x [list $RX0 $RX1] {v1 $x $BUS(VSS); v2 $x $BUS(VSS)}

# ---- contacts and vias last, so that no later paint erases them
foreach c [concat $CUTS2 $CUTS] {lassign $c t x1 y1 x2 y2; r $t $x1 $y1 $x2 $y2}

# ---- ports, on metal in the top cell
proc pinlabel {name layer x y idx} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $idx
}
set i 1
pinlabel VDD metal3 -4.5 $BUS(VDD) $i; incr i
pinlabel VSS metal1 $RX0 20.0 $i; incr i
pinlabel EN metal2 $PORTX(8) [expr {$YBOT+0.2}] $i; incr i
for {set k 0} {$k < 8} {incr k} {pinlabel SEL$k metal2 $PORTX($k) [expr {$YBOT+0.2}] $i; incr i}
pinlabel VREF metal3 -4.5 $BUS(VREF) $i; incr i
pinlabel NB metal3 -4.5 $BUS(NB) $i; incr i

select top cell
set bb [box values]
puts "alsis_ref bbox (internal units): $bb"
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
gds write build/layout/alsis_ref.gds
quit -noprompt
