# alsis_ref, drawn with the kit's device generators; run from the project root
drc off
cellname create alsis_ref
load alsis_ref

# ---- helpers (um; generator cells placed by their centre, nf = 1, no guard ring)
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
proc m1h {y x1 x2} {r metal1 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}]}
proc m2v {x y1 y2} {r metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2}
proc m2h {y x1 x2} {r metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}
proc m3h {y x1 x2} {r metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]}

array set GEN {}
proc dev {inst kind w l x y {rot 0}} {
    global GEN DEV
    set key $kind/$w/$l
    if {![info exists GEN($key)]} {
        set gen [expr {$kind eq "nlvt" ? "nfet_01v8_lvt" : "${kind}_01v8"}]
        set p [sky130::sky130_fd_pr__${gen}_defaults]
        dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0
        set GEN($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$p]
        load alsis_ref
    }
    box 0 0 0 0
    if {$rot} {getcell $GEN($key) 90 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {getcell $GEN($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]}
    set DEV($inst) [list $x $y $w $l $kind]
}
# generator geometry: s/d pads at x = +-(l/2 + 0.145), 0.23 wide, +-w/2 tall;
# gate m1 strips at +-(w/2 + g0 .. w/2 + g0 + 0.23), g0 = 0.16 (nfet) or 0.205 (pfet)
proc pdx {l} {expr {$l/2.0 + 0.145}}
proc g0 {kind} {expr {$kind eq "pfet" ? 0.205 : 0.16}}
# ear: m1 from a pad outward (0.615 or len) with a via1 at its end; returns the via's x y
proc ear {inst side {len 0.615}} {
    global DEV; lassign $DEV($inst) x y w l kind
    set c [expr {$x + $side*[pdx $l]}]
    set o [expr {$c + $side*$len}]
    m1h $y $c $o
    set vx [expr {$o - $side*0.16}]
    v1 $vx $y
    return [list $vx $y]
}
# gate via on the top (+1) or bottom (-1) strip, outward; returns x y
proc gv {inst side {dx 0}} {
    global DEV; lassign $DEV($inst) x y w l kind
    set vy [expr {$y + $side*($w/2.0 + [g0 $kind] + 0.16)}]
    v1 [expr {$x+$dx}] $vy
    return [list [expr {$x+$dx}] $vy]
}
# a pad (side) joined to both gate strips on m1: a diode, or with both sides a dummy
proc diode {inst side} {
    global DEV; lassign $DEV($inst) x y w l kind
    set gh [expr {$w/2.0 + [g0 $kind] + 0.23}]
    r metal1 [expr {$x + $side*([pdx $l] + 0.115)}] [expr {$y-$gh}] [expr {$x + $side*($l/2.0 - 0.2)}] [expr {$y+$gh}]
}
# gate strips of stacked rows joined (m1 and li)
proc gatefill {x y1 y2 l w kind} {
    set e [expr {$w/2.0 + [g0 $kind]}]
    r metal1 [expr {$x-$l/2.0+0.02}] [expr {$y1+$e}] [expr {$x+$l/2.0-0.02}] [expr {$y2-$e}]
    r locali [expr {$x-$l/2.0}] [expr {$y1+$e+0.03}] [expr {$x+$l/2.0}] [expr {$y2-$e-0.03}]
}

# ---- sink array: 8 columns of 24 units W=0.42 L=2 and a ring of dummies
# codes bottom to top: C base (CS), 0..3 bit (S0..S3), N mirror input XNC, D dummy;
# point-symmetric about the array's centre, so every code's centroid is the centre
set COLS {
    D231C2C3C33332303231C32D
    21033333C3312C1C232CC233
    323C2C310C23333221333C01
    3C322C30323N21C2331CC333
    333CC1332C12D32303C223C3
    10C33312233332C013C2C323
    332CC232C1C2133C33333012
    D23C13230323333C3C2C132D
}
set NC 8; set NR 24
# rows 1.55 apart (gate contacts of neighbouring rows keep licon and mcon spacing); odd columns
# 0.78 above even ones, so the stubs of two columns that face one channel interleave
set PY 1.55
proc uy {c r} {global PY; expr {$r*$PY + ($c % 2 ? 0.39 : -0.39)}}
# drain to the left in even columns, to the right in odd ones
proc dside {c} {expr {$c % 2 ? 1 : -1}}
set NETS {C 0 1 2 3 V}
proc code {c r} {
    global COLS NR
    if {$c < 0 || $c >= [llength $COLS] || $r < 0 || $r >= $NR} {return D}
    string index [lindex $COLS $c] $r
}
proc srcnet {k} {expr {$k eq "N" || $k eq "D" ? "V" : $k}}
proc gnet {k} {expr {$k eq "D" ? "VSS" : "N"}}
# tracks of the source channel between columns 2j and 2j+1, the same count in mirrored channels
for {set j 0} {$j < 4} {incr j} {
    set used {}
    foreach c [list [expr {2*$j}] [expr {2*$j+1}]] {
        for {set r 0} {$r < $NR} {incr r} {
            set k [code $c $r]
            if {$k eq "D" && ($r == 0 || $r == $NR-1)} continue
            lappend used [srcnet $k]
        }
    }
    set CH($j) [lmap n $NETS {expr {$n in $used ? $n : [continue]}}]
}
for {set j 0} {$j < 4} {incr j} {
    set NT($j) [expr {max([llength $CH($j)], [llength $CH([expr {3-$j}])])}]
}
# column centres: unit 2.52 over its pads, vref channel 1.1 (a p-tap down its middle), source
# channel 0.92 + 0.55 a track
set XDL 0.0
set x [expr {$XDL + 3.62}]
for {set c 0} {$c < $NC} {incr c} {
    set XC($c) $x
    set gap [expr {$c % 2 ? 1.1 : 0.92 + 0.55*($NT([expr {$c/2}])-1)}]
    set x [expr {$x + 2.52 + $gap}]
}
set XDR $x
# vref tracks: V0 left of column 0, V(k) right of column 2k-1
set XV(0) [expr {$XC(0) - 1.81}]
for {set k 1} {$k <= $NC/2} {incr k} {set XV($k) [expr {$XC([expr {2*$k-1}]) + 1.81}]}
for {set j 0} {$j < 4} {incr j} {
    set i 0
    foreach n $CH($j) {set XT($j,$n) [expr {$XC([expr {2*$j}]) + 1.72 + 0.55*$i}]; incr i}
}

# units; a dummy's pads join its gate, which joins the dummy ring, or a VSS track inside the array
for {set c -1} {$c <= $NC} {incr c} {
    set xc [expr {$c < 0 ? $XDL : ($c == $NC ? $XDR : $XC($c))}]
    for {set r -1} {$r <= $NR} {incr r} {
        set k [code $c $r]
        set y [uy $c $r]
        dev U$c.$r nfet 0.42 2 $xc $y
        if {$k eq "D"} {diode U$c.$r -1; diode U$c.$r 1}
        if {$c >= 0 && $c < $NC} {
            set d [dside $c]
            if {$k eq "N"} {diode U$c.$r $d}
            if {$k ni {D N}} {
                set vx $XV([expr {$d < 0 ? $c/2 : ($c+1)/2}])
                m1h $y [expr {$xc + $d*1.145}] [expr {$vx - $d*0.16}]
                v1 $vx $y
            }
            if {$k ne "D" || ($r > 0 && $r < $NR-1)} {
                set key [expr {$c/2}],[srcnet $k]
                m1h $y [expr {$xc - $d*1.145}] [expr {$XT($key) - $d*0.16}]
                v1 $XT($key) $y
                if {![info exists TTOP($key)] || $y > $TTOP($key)} {set TTOP($key) $y}
            }
        }
        # gate strips joined to the next row's with the same gate net
        if {$r < $NR && [gnet $k] eq [gnet [code $c [expr {$r+1}]]]} {
            gatefill $xc $y [uy $c [expr {$r+1}]] 2 0.42 nfet
        }
    }
}
# dummy rows and columns tied by m1 straps to two VSS lines (joined to the ring)
set YLB [expr {[uy 0 -1] - 1.16}]
set YLT [expr {[uy 1 $NR] + 1.16}]
for {set c -1} {$c <= $NC} {incr c} {
    set xc [expr {$c < 0 ? $XDL : ($c == $NC ? $XDR : $XC($c))}]
    r metal1 [expr {$xc-0.98}] [expr {$YLB+0.2}] [expr {$xc+0.98}] [expr {[uy $c -1]-0.37}]
    r metal1 [expr {$xc-0.98}] [expr {$YLT-0.2}] [expr {$xc+0.98}] [expr {[uy $c $NR]+0.37}]
}
# vref tracks to an m3 line above the array; V0 goes on up to the bus
set YV [expr {$YLT + 0.9}]
set YN [expr {$YV + 0.8}]
for {set k 0} {$k <= $NC/2} {incr k} {
    m2v $XV($k) [expr {[uy 0 0]-0.16}] [expr {$YV+0.2}]
    v2 $XV($k) $YV
}
m3h $YV $XV(0) $XV([expr {$NC/2}])
# gates (N): a via in each column's upper rows, and in column 4's lower group under its dummy
for {set c 0} {$c < $NC} {incr c} {
    set y [expr {([uy $c 21] + [uy $c 22])/2.0}]
    v1 $XC($c) $y
    m2v $XC($c) [expr {$y-0.16}] [expr {$YN+0.15}]
}
v1 $XC(4) [expr {([uy 4 10] + [uy 4 11])/2.0}]
m2v $XC(4) [expr {([uy 4 10] + [uy 4 11])/2.0 - 0.16}] $YN
m2h $YN $XC(0) $XC(7)

# ---- source lines (m3) under the array, bit switches and XE below them
set YL(C) [expr {$YLB - 1.1}]
set k 1
foreach n {3 2 1 0} {set YL($n) [expr {$YL(C) - 0.8*$k}]; incr k}
foreach key [array names XT] {
    lassign [split $key ,] j n
    set tx $XT($key)
    if {$n eq "V"} {
        m2v $tx [expr {$YLB-0.16}] [expr {$TTOP($key)+0.16}]
        v1 $tx $YLB
    } else {
        m2v $tx [expr {$YL($n)-0.2}] [expr {$TTOP($key)+0.16}]
        v2 $tx $YL($n)
        lappend LX($n) $tx
    }
}
set YSW [expr {$YL(0) - 1.9}]
set YCS [expr {$YSW - 1.35}]
# switches turned: drain pad up (from its line), source pad down (CS), gate right
set SWX [list $XC(2) $XC(3) $XC(4) $XC(5)]
foreach n {0 1 2 3} sx $SWX {
    dev XW$n nfet 0.84 0.15 $sx $YSW 1
    r metal1 [expr {$sx-0.16}] [expr {$YSW+0.105}] [expr {$sx+0.16}] [expr {$YSW+0.495}]
    v1 $sx [expr {$YSW+0.335}]
    m2v $sx [expr {$YSW+0.335}] $YL($n)
    v2 $sx $YL($n)
    lappend LX($n) $sx
    r metal1 [expr {$sx-0.16}] [expr {$YCS-0.15}] [expr {$sx+0.16}] [expr {$YSW-0.105}]
    set gx [expr {$sx + 0.725}]
    r metal1 [expr {$gx-0.16}] [expr {$YSW-0.16}] [expr {$gx+0.16}] [expr {$YSW+0.16}]
    v1 $gx $YSW
    set PORTX($n) $gx
    # the unused left gate strip, grown to the m1 minimum area
    r metal1 [expr {$sx-0.885}] [expr {$YSW-0.16}] [expr {$sx-0.565}] [expr {$YSW+0.16}]
}
# XE: W=1.68, top pad VSS (to the ring), bottom pad CS
set xe [expr {$XDR - 0.76}]
dev XE nfet 1.68 0.15 $xe $YSW 1
r metal1 [expr {$xe-0.16}] [expr {$YSW+0.105}] [expr {$xe+0.16}] [expr {$YSW+0.495}]
r metal1 [expr {$xe-0.16}] [expr {$YCS-0.15}] [expr {$xe+0.16}] [expr {$YSW-0.105}]
set gx [expr {$xe + 1.145}]
r metal1 [expr {$gx-0.16}] [expr {$YSW-0.16}] [expr {$gx+0.16}] [expr {$YSW+0.16}]
v1 $gx $YSW
set PORTX(E) $gx
r metal1 [expr {$xe-1.305}] [expr {$YSW-0.16}] [expr {$xe-0.985}] [expr {$YSW+0.16}]
r metal1 [expr {[lindex $SWX 0]-0.3}] [expr {$YCS-0.15}] [expr {$xe+0.3}] [expr {$YCS+0.15}]
# CS line down to the switches' source row
set xcs $XC(6)
m2v $xcs $YCS $YL(C); v2 $xcs $YL(C); v1 $xcs $YCS
lappend LX(C) $xcs
foreach n {C 0 1 2 3} {
    m3h $YL($n) [expr {[tcl::mathfunc::min {*}$LX($n)]-0.2}] [expr {[tcl::mathfunc::max {*}$LX($n)]+0.2}]
}

# ---- buses (m3) and the nfets under them
set YNR [expr {$YN + 2.1}]
set BY [expr {$YNR + 2.0}]
set i 0
foreach n {VSS ENB EN NB N HD VSS2 A VDD VREF} {set BUS($n) [expr {$BY + 0.8*$i}]; incr i}
# A, the divider's slow node, between quiet lines; row 3, over the buses: risers from below stop
# at or under N, those from above at or over N
set YNR3 [expr {$BUS(VREF) + 2.0}]
# pin (via at x y) to bus: m2 riser and via2
proc tobus {xy net} {global BUS; lassign $xy x y; m2v $x $y $BUS($net); v2 $x $BUS($net)}
# row 1: NB, the divider's nfets (XN1's riser to A shared with XPC0's and XH2's; NQ only
# between XN1 and XNC), the helper's load and the kick compensation
dev XNB nfet 1 4 5.5 $YNR
diode XNB -1
tobus [ear XNB -1] NB
tobus [ear XNB 1] VSS
dev XNBPD nfet 0.42 0.5 10.0 $YNR
tobus [ear XNBPD -1] NB
tobus [ear XNBPD 1] VSS
tobus [gv XNBPD 1] ENB
dev XIN nfet 0.42 0.5 12.9 $YNR
tobus [ear XIN -1] ENB
tobus [ear XIN 1] VSS
tobus [gv XIN 1] EN
dev XN1 nfet 0.42 4 18.73 $YNR
diode XN1 -1
tobus [ear XN1 -1] A
ear XN1 1
dev XNC nfet 0.42 2 22.93 $YNR
diode XNC -1
ear XNC -1
tobus [ear XNC 1] VSS
# the helper's load: drain (and gate) left, the first one also joins the array's N line
set x 29.6
foreach d {XHB2 XHB3 XHB4 XHB5} {
    dev $d nfet 0.42 2.3 $x $YNR
    diode $d -1
    set a [ear $d -1]; tobus $a N
    if {$d eq "XHB2"} {m2v [lindex $a 0] $YN [lindex $a 1]}
    tobus [ear $d 1] VSS
    set x [expr {$x + 4.1}]
}
# XCC in its own n-well on EN, an n-tap right of it
set xc 47.0
dev XCC pfet 3.6 2 $xc $YNR
tobus [ear XCC -1] EN
set a [ear XCC 1]; tobus $a EN
tobus [gv XCC 1] N
set tx [expr {$xc + 2.45}]
r nwell [expr {$xc-2.2}] [expr {$YNR-1.9}] [expr {$tx+0.5}] [expr {$YNR+1.9}]
r nsubdiff [expr {$tx-0.2}] [expr {$YNR-1.0}] [expr {$tx+0.2}] [expr {$YNR+1.0}]
r locali [expr {$tx-0.12}] [expr {$YNR-0.9}] [expr {$tx+0.12}] [expr {$YNR+0.9}]
r metal1 [expr {$xc+1.7}] [expr {$YNR-0.16}] [expr {$tx+0.16}] [expr {$YNR+0.16}]
lappend CUTS [list nsubdiffcont [expr {$tx-0.085}] [expr {$YNR-0.8}] [expr {$tx+0.085}] [expr {$YNR+0.8}]]
lappend CUTS [list mcon [expr {$tx-0.085}] [expr {$YNR-0.085}] [expr {$tx+0.085}] [expr {$YNR+0.085}]]
# row 3: the helper, five copies of XN1 sharing their ears pairwise, and its lvt cascode;
# x chosen clear of the risers that cross the row; XH2's gate shares XPC0's riser to A
set x 11.4
set i 0
foreach d {XH1 XH2 XH3 XH4 XH5} dx {0 -0.47 0 0 0} {
    dev $d nfet 0.42 4 $x $YNR3
    set l [expr {$i % 2 ? "N" : "HD"}]; set rt [expr {$i % 2 ? "HD" : "N"}]
    tobus [ear $d -1] $l
    tobus [ear $d 1] $rt
    tobus [gv $d -1 $dx] A
    set x [expr {$x + 5.2}]; incr i
}
set x [expr {$x - 5.2 + 4.4}]
foreach d {XHC1 XHC2} side {1 -1} {
    dev $d nlvt 2 0.5 $x $YNR3
    tobus [ear $d $side] VDD
    tobus [ear $d [expr {-$side}]] HD
    tobus [gv $d -1] A
    set x [expr {$x + 1.7}]
}
# VREF from the array's V0 track, EN from XE's gate
m2v $XV(0) $YV $BUS(VREF); v2 $XV(0) $BUS(VREF)
m2v $PORTX(E) $YSW $BUS(EN); v2 $PORTX(E) $BUS(EN)

# ---- n-well: XIP XPU XPS, the divider's 8 pfets (XPC) and the NB stack (XNS) side by side
set XA 8.13; set XB [expr {$XA + 23.5}]
set YT [expr {$YNR3 + 1.9}]
set YW [expr {$YT + 0.8}]
set YP [expr {$YW + 2.3}]
set YS [expr {$YP + 2.2}]
dev XIP pfet 0.42 0.5 4.0 $YP
tobus [ear XIP -1] VDD
tobus [ear XIP 1] ENB
tobus [gv XIP -1] EN
dev XPU pfet 0.42 0.5 7.0 $YP
tobus [ear XPU -1] VDD
tobus [ear XPU 1] VREF
tobus [gv XPU -1] EN
# stacks: rows 2.0 apart, gates joined between rows; series links on m2, alternating sides
proc stack {name n x} {
    global YS
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$YS + 2.0*$i}]
        dev $name$i pfet 0.42 20 $x $y
        if {$i > 0} {gatefill $x [expr {$y-2.0}] $y 20 0.42 pfet}
        if {$i > 0} {
            set side [expr {$i % 2 ? 1 : -1}]
            lassign [ear $name[expr {$i-1}] $side] x1 y1; lassign [ear $name$i $side] x2 y2
            m2v $x1 $y1 $y2
        }
    }
}
stack XPC 8 $XA
tobus [ear XPC0 -1] VDD
tobus [gv XPC0 -1 8.0] A
diode XPC7 -1
stack XNS 5 $XB
tobus [ear XNS0 -1] VDD
tobus [gv XNS0 -1 -8.0] ENB
tobus [ear XNS4 1 1.415] NB
# n-tap row on VDD at the well's foot, to XNS0's VDD riser
set xt [expr {$XB - 10.6}]
r nsubdiff -2.5 [expr {$YW+0.3}] [expr {$XB+10.0}] [expr {$YW+0.8}]
r locali -2.5 [expr {$YW+0.4}] [expr {$XB+10.0}] [expr {$YW+0.7}]
v1 $xt [expr {$YW+0.55}]
set CUTS2 [list [list nsubdiffcont -2.3 [expr {$YW+0.465}] [expr {$XB+9.8}] [expr {$YW+0.635}]] \
               [list mcon [expr {$xt-0.085}] [expr {$YW+0.465}] [expr {$xt+0.085}] [expr {$YW+0.635}]]]
# and one over XPC, its top rows being 15 um from the foot (the well ties it to VDD)
set y [expr {$YS + 15.355}]
r nsubdiff [expr {$XA-10.0}] [expr {$y-0.205}] [expr {$XA+10.0}] [expr {$y+0.205}]
r locali [expr {$XA-9.9}] [expr {$y-0.125}] [expr {$XA+9.9}] [expr {$y+0.125}]
lappend CUTS2 [list nsubdiffcont [expr {$XA-9.8}] [expr {$y-0.085}] [expr {$XA+9.8}] [expr {$y+0.085}]]

# ---- XD in its own p-well over deep n-well, body tied to its source VREF
set YD [expr {$YS + 8.0 + 5.3}]
# hole 0.41 off XD's diffusion; dnwell 1.03 past the hole, nwell 0.4 past the dnwell
set HX 10.7; set HY 2.01
r nwell [expr {$XA-10.9}] $YW [expr {$XB+$HX+1.43}] [expr {$YD-$HY}]
r nwell [expr {$XA-10.9}] [expr {$YD-$HY}] [expr {$XB-$HX}] [expr {$YS+15.85}]
r nwell [expr {$XB-$HX-1.43}] [expr {$YD-$HY-1.43}] [expr {$XB-$HX}] [expr {$YD+$HY+1.43}]
r nwell [expr {$XB+$HX}] [expr {$YD-$HY-1.43}] [expr {$XB+$HX+1.43}] [expr {$YD+$HY+1.43}]
r nwell [expr {$XB-$HX-1.43}] [expr {$YD+$HY}] [expr {$XB+$HX+1.43}] [expr {$YD+$HY+1.43}]
r dnwell [expr {$XB-$HX-1.03}] [expr {$YD-$HY-1.03}] [expr {$XB+$HX+1.03}] [expr {$YD+$HY+1.03}]
dev XD nfet 0.5 20 $XB $YD
diode XD 1
tobus [ear XD -1 1.415] VREF
tobus [ear XD 1 2.115] VDD
set xs [expr {$XB - 11.4}]
r psubdiff [expr {$XB-10.45}] [expr {$YD-1.55}] [expr {$XB+10.45}] [expr {$YD-1.1}]
r locali [expr {$xs-0.15}] [expr {$YD-1.475}] [expr {$XB+10.35}] [expr {$YD-1.175}]
r metal1 [expr {$xs-0.16}] [expr {$YD-1.485}] [expr {$xs+0.16}] $YD
lappend CUTS2 [list psubdiffcont [expr {$XB-10.25}] [expr {$YD-1.41}] [expr {$XB+10.25}] [expr {$YD-1.24}]]
lappend CUTS2 [list mcon [expr {$xs-0.085}] [expr {$YD-1.41}] [expr {$xs+0.085}] [expr {$YD-1.24}]]

# ---- p-tap ring on VSS around the block
set RX0 [expr {$XA - 11.85}]; set RX1 [expr {$XB + 19.9}]
set RY0 [expr {$YCS - 0.85}]; set RY1 [expr {$YD + $HY + 2.4}]
# XCA, A's capacitor, right of the array: gate up to A at the strip's end, both pads to the ring
set xa [expr {$XDR + 5.54}]
set ya [expr {($YLB + $YLT)/2.0}]
dev XCA nfet 20 5 $xa $ya
set p1 [expr {$xa - [pdx 5]}]; set p2 [expr {$xa + [pdx 5]}]
v1 $p1 $ya; v1 $p2 $ya; m2h $ya $p1 $p2
r metal1 $p2 [expr {$ya-0.2}] $RX1 [expr {$ya+0.2}]
tobus [gv XCA 1 2.4] A
foreach {x1 y1 x2 y2} [list $RX0 $RY0 $RX1 $RY0  $RX0 $RY1 $RX1 $RY1  $RX0 $RY0 $RX0 $RY1  $RX1 $RY0 $RX1 $RY1] {
    r psubdiff [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    r locali [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    r metal1 [expr {$x1-0.225}] [expr {$y1-0.225}] [expr {$x2+0.225}] [expr {$y2+0.225}]
    lappend CUTS2 [list psubdiffcont [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
    lappend CUTS2 [list mcon [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]]
}
# the dummy lines are p-taps across the ring, joined by a p-tap down each vref channel
foreach y [list $YLB $YLT $YT] {
    r psubdiff $RX0 [expr {$y-0.3}] $RX1 [expr {$y+0.3}]
    r locali $RX0 [expr {$y-0.225}] $RX1 [expr {$y+0.225}]
    r metal1 $RX0 [expr {$y-0.225}] $RX1 [expr {$y+0.225}]
    lappend CUTS2 [list psubdiffcont $RX0 [expr {$y-0.085}] $RX1 [expr {$y+0.085}]]
    lappend CUTS2 [list mcon $RX0 [expr {$y-0.085}] $RX1 [expr {$y+0.085}]]
}
for {set k 0} {$k <= $NC/2} {incr k} {
    r psubdiff [expr {$XV($k)-0.205}] $YLB [expr {$XV($k)+0.205}] $YLT
    r locali [expr {$XV($k)-0.125}] $YLB [expr {$XV($k)+0.125}] $YLT
    lappend CUTS2 [list psubdiffcont [expr {$XV($k)-0.085}] $YLB [expr {$XV($k)+0.085}] $YLT]
}
# XE's source and the VSS bus to the ring
r metal1 [expr {$xe-0.16}] [expr {$YSW+0.32}] $RX1 [expr {$YSW+0.64}]
foreach n {VSS VSS2} {
    m3h $BUS($n) $RX0 $RX1
    foreach x [list $RX0 $RX1] {v1 $x $BUS($n); v2 $x $BUS($n)}
}
foreach n {NB N HD A ENB EN VDD VREF} {m3h $BUS($n) [expr {$RX0+0.8}] [expr {$RX1-0.8}]}

# ---- contacts and vias last, so that no later paint erases them
foreach c [concat $CUTS2 $CUTS] {lassign $c t x1 y1 x2 y2; r $t $x1 $y1 $x2 $y2}

# ---- ports, on metal in the top cell
set YBOT [expr {$RY0 - 1.0}]
foreach n {0 1 2 3 E} {m2v $PORTX($n) $YBOT $YSW}
proc pinlabel {name layer x y idx} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $idx
}
set px [expr {$RX0 + 1.2}]
set i 1
pinlabel VDD metal3 $px $BUS(VDD) $i; incr i
pinlabel VSS metal1 $RX0 [expr {($YLB+$YLT)/2.0}] $i; incr i
pinlabel EN metal2 $PORTX(E) [expr {$YBOT+0.2}] $i; incr i
for {set k 0} {$k < 4} {incr k} {pinlabel SEL$k metal2 $PORTX($k) [expr {$YBOT+0.2}] $i; incr i}
pinlabel VREF metal3 $px $BUS(VREF) $i; incr i
pinlabel NB metal3 $px $BUS(NB) $i; incr i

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
