# alsis_sense drawn with the kit's Magic device generators; writes build/layout/alsis_sense.gds

set U 200.0 ;# internal units per um (5 nm grid)
proc i {x} { global U; return [expr {int(round($x*$U))}] }
proc R {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}
proc C {x y w h} { box values [i [expr {$x-$w/2.0}]] [i [expr {$y-$h/2.0}]] [i [expr {$x+$w/2.0}]] [i [expr {$y+$h/2.0}]] }
proc via1 {x y} { C $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { C $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { C $x $y 0.32 0.32; sky130::via3_draw }
proc pin {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make
}
# horizontal tap strip (diffusion type d, contact type c), x0..x1 at height y, li and m1 on it
proc tapstrip {d c x0 x1 y} {
    R $d $x0 [expr {$y-0.085}] $x1 [expr {$y+0.085}]
    R $c [expr {$x0+0.45}] [expr {$y-0.085}] [expr {$x1-0.45}] [expr {$y+0.085}]
    R li [expr {$x0+0.37}] [expr {$y-0.085}] [expr {$x1-0.37}] [expr {$y+0.085}]
    box values [i [expr {$x0+0.45}]] [i [expr {$y-0.085}]] [i [expr {$x1-0.45}]] [i [expr {$y+0.085}]]
    sky130::mcon_draw horz
}
# guard ring through the kit's generator: contact centres gw x gh around (cx, cy), m1 all round
proc ring {d c sub cx cy gw gh} {
    set p [dict merge $sky130::ruleset [dict create plus_diff_type $d plus_contact_type $c \
        sub_type $sub full_metal 1]]
    box values [i $cx] [i $cy] [i $cx] [i $cy]
    sky130::guard_ring $gw $gh $p
    set x0 [expr {$cx-$gw/2.0}]; set x1 [expr {$cx+$gw/2.0}]
    set y0 [expr {$cy-$gh/2.0}]; set y1 [expr {$cy+$gh/2.0}]
    foreach y [list $y0 $y1] {
        box values [i [expr {$x0+0.5}]] [i [expr {$y-0.085}]] [i [expr {$x1-0.5}]] [i [expr {$y+0.085}]]
        sky130::mcon_draw horz
        R m1 [expr {$x0-0.115}] [expr {$y-0.115}] [expr {$x1+0.115}] [expr {$y+0.115}]
    }
    foreach x [list $x0 $x1] {
        box values [i [expr {$x-0.085}]] [i [expr {$y0+0.5}]] [i [expr {$x+0.085}]] [i [expr {$y1-0.5}]]
        sky130::mcon_draw vert
        R m1 [expr {$x-0.115}] [expr {$y0-0.115}] [expr {$x+0.115}] [expr {$y1+0.115}]
    }
}
# one cell definition per distinct device, placed by its centre with getcell
array set defs {}
proc place {dev params x y {orient 0}} {
    # the generator centres a device's bounding box on the cell origin: with one gate contact
    # (top only: nfets here, bottom only: the clamps) the channel sits off the origin
    if {[dict exists $params botc] && [dict get $params botc] == 0} { set y [expr {$y + 0.155}] }
    if {[dict exists $params topc] && [dict get $params topc] == 0} { set y [expr {$y - 0.1775}] }
    global defs
    set key "$dev $params"
    if {![info exists defs($key)]} {
        set before [cellname list children alsis_sense]
        box values [i -50] [i -50] [i -50] [i -50]
        magic::gencell sky130::$dev tmpdev {*}$params
        set after [cellname list children alsis_sense]
        foreach d $after { if {[lsearch $before $d] < 0} { set defs($key) $d } }
        select cell tmpdev
        delete
        select clear
    }
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $defs($key) $orient child 0 0 parent [i $x] [i $y]
    select clear
}
proc fet {dev args} {
    set p [sky130::${dev}_defaults]
    foreach {k v} $args { dict set p $k $v }
    return $p
}

load alsis_sense -force
snap internal
drc off

# ---------------------------------------------------------------- bank
# 34 mirrored rows, 0 and 33 dummies; a row is two halves of 16 units and a dummy finger at each
# end, either side of an n-tap column (LU.3: p-diffusion within 15 um of an n-tap)
set P 0.48      ;# finger pitch
set RP 1.28     ;# row pitch (rows share their gate-contact rows)
set NH 34       ;# fingers in a half row
set NR 34       ;# rows 0..33, 0 and 33 dummies
set XB 1.8      ;# x of drain column 0 of the left half
set Y0 2.1      ;# y of row 0
set XT [expr {$XB + $NH*$P + 0.53}]   ;# n-tap column
set XB2 [expr {$XT + 0.53}]           ;# x of column 0 of the right half
proc colx {h c} { global XB XB2 P; if {$h} { return [expr {$XB2 + $c*$P}] }; return [expr {$XB + $c*$P}] }
proc rowy {r} { global Y0 RP; return [expr {$Y0 + $r*$RP}] }
# drain column of unit u (0..31): units 0..15 in the left half, 16..31 in the right
proc ux {u} { if {$u < 16} { return [colx 0 [expr {2+2*$u}]] }; return [colx 1 [expr {2+2*($u-16)}]] }

# outer p-tap ring (VSS) first: the generator paints its inside as substrate, over any well
set W [expr {[colx 1 $NH] + 0.57 + 0.75}]         ;# right edge of the ring (centre)
set ytop [expr {[rowy [expr {$NR-1}]] + 1.19 + 3.77 + 1.6 + 0.7 + 0.75}]  ;# top edge (centre)
ring psd psc psub [expr {(0.2+$W)/2}] [expr {(0.2+$ytop)/2}] [expr {$W-0.2}] [expr {$ytop-0.2}]

set prow [fet sky130_fd_pr__pfet_01v8 w 0.64 l 0.15 nf $NH guard 0]
for {set r 0} {$r < $NR} {incr r} {
    set o [expr {$r % 2 ? "v" : "0"}]
    foreach h {0 1} { place sky130_fd_pr__pfet_01v8 $prow [expr {[colx $h 0] + $NH*$P/2.0}] [rowy $r] $o }
}
# n-well and n-tap ring (VDD) around the bank, n-tap column in its middle
set rl [expr {[colx 0 0] - 0.57}]
set rr [expr {[colx 1 $NH] + 0.57}]
set rb [expr {[rowy 0] - 1.19}]
set rt [expr {[rowy [expr {$NR-1}]] + 1.19}]
R nwell [expr {$rl-0.265}] [expr {$rb-0.265}] [expr {$rr+0.265}] [expr {$rt+0.265}]
ring nsd nsc nwell [expr {($rl+$rr)/2}] [expr {($rb+$rt)/2}] [expr {$rr-$rl}] [expr {$rt-$rb}]
R nsd [expr {$XT-0.085}] $rb [expr {$XT+0.085}] $rt
R nsc [expr {$XT-0.085}] [expr {$rb+0.45}] [expr {$XT+0.085}] [expr {$rt-0.45}]
R li [expr {$XT-0.085}] $rb [expr {$XT+0.085}] $rt
box values [i [expr {$XT-0.085}]] [i [expr {$rb+0.45}]] [i [expr {$XT+0.085}]] [i [expr {$rt-0.45}]]
sky130::mcon_draw vert
R m1 [expr {$XT-0.115}] $rb [expr {$XT+0.115}] $rt

# VDD m1 columns: every source column and the end columns of each half, ring to ring
foreach h {0 1} {
    for {set c 0} {$c <= $NH} {incr c} {
        if {$c % 2 == 1 || $c == 0 || $c == $NH} {
            R m1 [expr {[colx $h $c]-0.115}] $rb [expr {[colx $h $c]+0.115}] $rt
        }
    }
    # dummy rows: drain columns to the ring as well
    for {set c 2} {$c < $NH} {incr c 2} {
        R m1 [expr {[colx $h $c]-0.115}] $rb [expr {[colx $h $c]+0.115}] [rowy 0]
        R m1 [expr {[colx $h $c]-0.115}] [rowy [expr {$NR-1}]] [expr {[colx $h $c]+0.115}] $rt
    }
}

# segment of each row: 1-16 segment 10, 17-24 9, 25-28 8, 29-30 7, 31 6; drains on one m2 track
# a row, to a collecting line L_s a segment at the left
set segrows {}
foreach {s n} {10 16 9 8 8 4 7 2 6 1} { for {set k 0} {$k < $n} {incr k} { lappend segrows $s } }
foreach s {6 7 8 9 10} { set Lx($s) [expr {$XB + 0.41 - 0.4*($s-6)}] }
# channel above the bank: jog heights, net 6 lowest (planar staircase)
foreach s {6 7 8 9 10} { set Jy($s) [expr {$rt + 0.77 + 0.4*($s-6)}] }

for {set r 1} {$r <= 31} {incr r} {
    set s [lindex $segrows [expr {$r-1}]]
    set y [rowy $r]
    for {set u 0} {$u < 32} {incr u} { via1 [ux $u] $y }
    R m2 [expr {$Lx($s)-0.1}] [expr {$y-0.13}] [expr {[ux 31]+0.13}] [expr {$y+0.13}]
    if {![info exists Lbot($s)]} { set Lbot($s) $y }
}

# switch-column centres (nfet XSi below, pfet XCi above; drain line at X-0.645)
set Xs(10) [expr {$XB + 2.545}]
foreach s {9 8 7 6} { set Xs($s) [expr {$Xs(10) + 2.5*(10-$s)}] }
# mixed row 32: groups (segment, first unit, units, escape unit), escapes straight up on m2
set mixed {5 0 16 14  2 16 2 17  4 18 8 21  1 26 1 26  3 27 4 29  0 31 1 31}
set y32 [rowy 32]
foreach {s u0 n ue} $mixed {
    for {set u $u0} {$u < $u0+$n} {incr u} { via1 [ux $u] $y32 }
    R m2 [expr {[ux $u0]-0.13}] [expr {$y32-0.13}] [expr {[ux [expr {$u0+$n-1}]]+0.13}] [expr {$y32+0.13}]
    set Ex($s) [ux $ue]
    if {$s > 0} { set Xs($s) [expr {$Ex($s) + 0.645}] }
}

# ---------------------------------------------------------------- rows above the bank
# m2 jogs, the nfet row under the VC bus on m3, the clamps in their n-well; SEGi and RST out on m2
set yn [expr {$rt + 3.77}]    ;# nfet row
set yp [expr {$yn + 1.6}]     ;# pfet row
set yt [expr {$yp + 0.7}]     ;# n-tap strip of the pfet row

# left-hand lines, jogs and the drain lines of segments 6..10
foreach s {6 7 8 9 10} {
    set xd [expr {$Xs($s) - 0.645}]
    R m2 [expr {$Lx($s)-0.1}] [expr {$Lbot($s)-0.13}] [expr {$Lx($s)+0.1}] [expr {$Jy($s)+0.1}]
    R m2 [expr {$Lx($s)-0.1}] [expr {$Jy($s)-0.1}] [expr {$xd+0.1}] [expr {$Jy($s)+0.1}]
    R m2 [expr {$xd-0.1}] [expr {$Jy($s)-0.1}] [expr {$xd+0.1}] [expr {$yp+0.18}]
}
# escapes of the mixed row straight up to their switches (segment 0 to the VC bus)
foreach s {5 2 4 1 3} {
    R m2 [expr {$Ex($s)-0.1}] $y32 [expr {$Ex($s)+0.1}] [expr {$yp+0.18}]
}
R m2 [expr {$Ex(0)-0.13}] $y32 [expr {$Ex(0)+0.13}] $yn
via2 $Ex(0) $yn

# switches and clamps
set pn [fet sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 botc 0]
set pp [fet sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0]
foreach s {1 2 3 4 5 6 7 8 9 10} {
    set x $Xs($s)
    place sky130_fd_pr__nfet_01v8 $pn $x $yn
    place sky130_fd_pr__pfet_01v8 $pp $x $yp
    via1 [expr {$x-0.645}] $yn                 ;# Di to the switch drain
    via1 [expr {$x-0.645}] $yp                 ;# Di to the clamp drain
    via1 [expr {$x+0.645}] $yn                 ;# switch source to the VC bus
    via2 [expr {$x+0.645}] $yn
    R m1 [expr {$x-0.15}] [expr {$yn+0.485}] [expr {$x+0.15}] [expr {$yp-0.53}]   ;# gates
    via1 $x [expr {$yn+0.485}]
    R m2 [expr {$x-0.1}] [expr {$yn+0.485}] [expr {$x+0.1}] [expr {$ytop+0.1}]   ;# SEGi up
    R m1 [expr {$x+0.645-0.115}] $yp [expr {$x+0.645+0.115}] $yt             ;# clamp source to VDD
    pin SEG$s m2 [expr {$x-0.1}] [expr {$ytop-0.5}] [expr {$x+0.1}] [expr {$ytop-0.3}]
}
# reset stack XR1 (VC-RM) and XR2 (RM-VSS), gates on RST
set xr1 [expr {$Xs(10) - 2.585}]
set xr2 [expr {$Xs(10) - 1.505}]
place sky130_fd_pr__nfet_01v8 [fet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0] $xr1 $yn
place sky130_fd_pr__nfet_01v8 [fet sky130_fd_pr__nfet_01v8 w 0.42 l 0.25 nf 1 guard 0 botc 0] $xr2 $yn
R m1 [expr {$xr1+0.22}] [expr {$yn-0.1}] [expr {$xr2-0.27}] [expr {$yn+0.1}]      ;# RM
R m1 [expr {$xr1-0.115}] [expr {$yn+0.37}] [expr {$xr2+0.115}] [expr {$yn+0.60}]  ;# gates
set xrst [expr {($xr1+$xr2)/2}]
via1 $xrst [expr {$yn+0.485}]
R m2 [expr {$xrst-0.1}] [expr {$yn+0.485}] [expr {$xrst+0.1}] [expr {$ytop+0.1}]
pin RST m2 [expr {$xrst-0.1}] [expr {$ytop-0.5}] [expr {$xrst+0.1}] [expr {$ytop-0.3}]
via1 [expr {$xr1-0.22}] $yn
via2 [expr {$xr1-0.22}] $yn
set yps [expr {$rt + 2.9}]    ;# p-tap strip (VSS) under the nfet row
R m1 [expr {$xr2+0.27-0.115}] $yps [expr {$xr2+0.27+0.115}] $yn               ;# XR2 source to VSS
# VC bus on m3 along the nfet row
R m3 [expr {$xr1-0.22-0.2}] [expr {$yn-0.2}] [expr {$Ex(0)+0.2}] [expr {$yn+0.2}]
pin VC m3 [expr {$xr1-0.22-0.2}] [expr {$yn-0.2}] [expr {$xr1}] [expr {$yn+0.2}]

# taps of the switch rows, the clamps' n-well, VDD riser at the right
tapstrip psd psc 0.2 [expr {$rr - 1.2}] $yps
set xw0 [expr {$Xs(10) - 0.97}]
set xvdd [expr {$rr - 0.45}]
R nwell $xw0 [expr {$yp-0.95}] [expr {$xvdd+0.8}] [expr {$yt+0.27}]
tapstrip nsd nsc [expr {$xw0+0.2}] [expr {$xvdd+0.6}] $yt
R m1 [expr {$xvdd-0.2}] [expr {$rt-0.1}] [expr {$xvdd+0.2}] [expr {$yt+0.115}]

# ---------------------------------------------------------------- MIM over the bank's upper rows
# the bank under it is wired on m1 and m2 only
set xm 1.0
set ym [expr {$rt - 0.2 - 20.4}]
set cp [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cp w 20
dict set cp l 20
box values [i $xm] [i $ym] [i $xm] [i $ym]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcm {*}$cp
# top plate (m4) to the VC bus; bottom plate (m3) to the p-tap ring at the left
set xs [expr {$xm + 4.0}]
R m4 $xs [expr {$ym + 19.9}] [expr {$xs+1.0}] [expr {$yn+0.2}]
via3 [expr {$xs+0.5}] $yn
R m3 0.05 [expr {$ym+9.0}] [expr {$xm+0.5}] [expr {$ym+10.0}]
via1 0.2 [expr {$ym+9.5}]
via2 0.2 [expr {$ym+9.5}]

# ---------------------------------------------------------------- pins
pin VSS m1 0.085 [expr {$ym+5}] 0.315 [expr {$ym+6}]
pin VDD m1 [expr {$rl-0.115}] [expr {$ym+5}] [expr {$rl+0.115}] [expr {$ym+6}]

select top cell
puts "ALSIS_SENSE bbox (um): [expr {[lindex [box values] 0]/$U}] [expr {[lindex [box values] 1]/$U}] [expr {[lindex [box values] 2]/$U}] [expr {[lindex [box values] 3]/$U}]"
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/layout
gds write build/layout/alsis_sense.gds
quit -noprompt
