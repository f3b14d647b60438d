# core.tcl: the drawn core of Tunella (ref_scbeta + bias_dist as one cell `core`), IHP SG13G2.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl
# writes core.gds (or $env(CORE_GDS)) and the .mag files into the current directory.
# Units: microns; every box is given with "um" (R, V), so snap and units settings do not matter.
#
# Floorplan (192.2 x 202.5 um), bottom to top:
#   0     .. 103.2  caps: Cs halves, Cp, Ct, Cv (pins up). VR reaches the top by a Metal3 riser
#                   from the Cp bus, between the two Cs halves (x 63.3).
#   103.2 .. 111.0  channel: the four Cs switches right on the ta and tb pins; nine Metal4 tracks.
#   111.0 .. 181.1  karray (turned 180, pins down at its right end) | gap (Metal2 from the logic) |
#                   nmos (turned 180, pins down), and above it the small logic; right column:
#                   VDDA, VSS, vbpt in Metal2 from the top strip to the channel; vg from the strip
#                   to the logic and VCM from the logic to the channel on one line, cut.
#   182.1 .. 199.6  prow, mirrored (vg, VSS at its right end), pins up.
#   199.6 .. 202.5  strip: Metal4 from the prow's VDDA, vbpt, vg, VSS pins to the right column;
#                   the prow's pins go on up in Metal3 to the top edge as the ports.
# Layers between blocks: horizontal Metal4 (channel, strip) or Metal3 (logic tracks), vertical
# Metal3 (pins), Metal2 (long verticals); each vertical meets only its own net's track.

set cs_w 29.6        ;# side of each Cs half (um), passed to core_caps; up to 30.0 (the draft: 29.6)
set m2_well VR       ;# the net of M2's n-well ties (n-tap rings of the 24 M2 units); the slip: VDDA

units microns

# ---- helpers --------------------------------------------------------------------------------
proc R {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
               [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
# one via (0.3 um square: one cut and its enclosures) centred at x y
proc V {layer x y} {R $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]}
# a port: layer rectangle, labelled at its centre, port number n ("" = next)
proc pin {net x1 y1 x2 y2 {layer metal3} {n ""}} {
    R $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make {*}$n
    select clear
}
# a plain label on a metal (a small rectangle of it under the label)
proc tag {net layer x y} {
    R $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label $net c $layer
}
# place a cell with the lower-left of its (turned) bounding box at x y; o: 0, 180, h (mirror x)
proc place {cell name x y {o 0}} {
    box values 0 0 0 0
    getcell $cell $o child [dict get {0 ll 180 ur h lr} $o] parent ${x}um ${y}um
    identify $name
}
# start a cell afresh (the script can run twice in one session)
proc fresh {cell} {
    load $cell
    foreach i [cellname list childinst $cell] {select cell $i; delete}
    box values -1000um -1000um 1000um 1000um
    select area
    delete
}

# =============================================================================================
# The four pieces (each from /work/scratch/layout/PIECE/PIECE.tcl, with the shared helpers).
# =============================================================================================

# ---- K array: M1 + 24 x M2 (sg13_lv_pmos 6 x 8/1 each), 5 x 5, M1 at the centre ------------
# Every unit has its own n-tap ring and n-well island, 1.8 um apart, so M1 and each M2 see the same
# well edges (the well-proximity shift drops out of dV). Thin dummy islands round the array, shorted
# to VDDA. Every unit row carries the same Metal2 lines (two gate bars on vbp; tracks vbp, VBN_REF,
# VR, VDDA over the fingers); each unit drops vias to the tracks its S/D and ring need. Metal3 buses
# at both ends join the rows; the left ones rise to the pins. A p+ ring (VSS) round it all.
proc kar_place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
# a dummy, shorted (gate bar, S/D strips, ring) by one Metal1 plate at its top
proc kar_dummy {cell name x y nf w} {
    kar_place $cell $name $x $y
    set hx [expr {$nf*0.69 + 0.13}]
    R metal1 [expr {$x-$hx}] [expr {$y+$w/2.0-0.2}] [expr {$x+$hx}] [expr {$y+$w/2.0+0.6}]
}
# a Metal2 line along a row, from bus to bus, with a via2 to its net's bus at each end
proc kar_line {net y1 y2 xa xb bus} {
    R metal2 $xa $y1 $xb $y2
    foreach xx [dict get $bus $net] {V via2 $xx [expr {($y1+$y2)/2.0}]}
}
proc core_karray {} {
    set common {l 1 conn_gates 1 guard 1 viasrc 0 viadrn 0 doports 0}
    set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 nf 6 viagate 100 {*}$common]
    set dcol [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 nf 2 viagate 0 {*}$common]
    set drow [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 nf 6 viagate 0 {*}$common]
    set dcor [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 nf 2 viagate 0 {*}$common]
    fresh core_karray
    # grid: unit islands 10.22 x 10.10 um, 1.8 um apart (NW.b1); dummy columns 4.70 wide, rows 3.10 high
    set px 12.02; set py 11.90          ;# unit pitch
    set dxd 9.26; set dyd 8.40          ;# unit centre to dummy column / row centre
    set xL 3.65;  set yB 2.85           ;# dummy column / row centres: the VSS ring 1 um outside the wells
    set x0 [expr {$xL + $dxd}]
    set y0 [expr {$yB + $dyd}]
    set xR [expr {$x0 + 4*$px + $dxd}]
    set yT [expr {$y0 + 4*$py + $dyd}]
    set W  [expr {$xR + 3.65}]
    set H  [expr {$yT + 2.85}]
    # unit S/D columns at -4.14 .. 4.14 step 1.38: odd steps source, even steps drain;
    # Metal2 tracks over the fingers (offsets from the unit centre):
    set trk {vbp 2.7 VBN_REF 0.9 VR -0.9 VDDA -2.7}
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$y0 + $r*$py}]
        for {set c 0} {$c < 5} {incr c} {
            set x [expr {$x0 + $c*$px}]
            if {$r == 2 && $c == 2} {
                kar_place $unit m1 $x $y
                lassign {VDDA vbp VDDA} src drn well
            } else {
                kar_place $unit m2_r${r}c${c} $x $y
                lassign [list VR VBN_REF $::m2_well] src drn well
            }
            foreach k {-3 -1 1 3} {V via1 [expr {$x+$k*1.38}] [expr {$y+[dict get $trk $src]}]}
            foreach k {-2 0 2}    {V via1 [expr {$x+$k*1.38}] [expr {$y+[dict get $trk $drn]}]}
            # the unit's n-tap ring (its well tie), both sides
            foreach s {-1 1} {V via1 [expr {$x+$s*4.65}] [expr {$y+[dict get $trk $well]}]}
        }
        foreach {xd nm} [list $xL dl$r $xR dr$r] {
            kar_dummy $dcol $nm $xd $y 2 8
            foreach s {-1 1} {V via1 [expr {$xd+$s*1.89}] [expr {$y+[dict get $trk VDDA]}]}
        }
    }
    # dummy rows and corners, tied to VDDA through a Metal2 line at their centre
    foreach {yd nm} [list $yB db $yT dt] {
        for {set c 0} {$c < 5} {incr c} {
            set x [expr {$x0 + $c*$px}]
            kar_dummy $drow ${nm}$c $x $yd 6 1
            foreach s {-1 1} {V via1 [expr {$x+$s*4.65}] $yd}
        }
        foreach {xd s2} [list $xL l $xR r] {
            kar_dummy $dcor ${nm}$s2 $xd $yd 2 1
            foreach s {-1 1} {V via1 [expr {$xd+$s*1.89}] $yd}
        }
    }
    # Metal3 buses at both ends, mirror images; the left ones go on up to the pins
    set bus [dict create]
    foreach net {VDDA VR vbp VBN_REF} off {-2.13 -0.71 0.71 2.13} {
        dict set bus $net [list [expr {$xL+$off}] [expr {$xR-$off}]]
    }
    set xa [expr {$xL - 2.63}]
    set xb [expr {$xR + 2.63}]
    dict for {net xs} $bus {
        lassign $xs xl xr
        R metal3 [expr {$xl-0.5}] [expr {$yB-0.5}] [expr {$xl+0.5}] $H
        R metal3 [expr {$xr-0.5}] [expr {$yB-0.5}] [expr {$xr+0.5}] [expr {$yT+0.5}]
    }
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$y0 + $r*$py}]
        # gate bars on the generator's own Metal2 gate straps (+-4.075 .. 4.365)
        kar_line vbp [expr {$y+4.075}] [expr {$y+4.365}] $xa $xb $bus
        kar_line vbp [expr {$y-4.365}] [expr {$y-4.075}] $xa $xb $bus
        dict for {net off} $trk {kar_line $net [expr {$y+$off-0.3}] [expr {$y+$off+0.3}] $xa $xb $bus}
    }
    foreach yd [list $yB $yT] {kar_line VDDA [expr {$yd-0.15}] [expr {$yd+0.15}] $xa $xb $bus}
    # VSS: p+ ring, inset 0.03 um so that its pSD ends on the bounding box
    set a 0.03; set b 0.33
    foreach {x1 y1 x2 y2} [list $a $a [expr {$W-$a}] $b  $a [expr {$H-$b}] [expr {$W-$a}] [expr {$H-$a}] \
                                $a $a $b [expr {$H-$a}]  [expr {$W-$b}] $a [expr {$W-$a}] [expr {$H-$a}]] {
        R psd $x1 $y1 $x2 $y2
        R metal1 $x1 $y1 $x2 $y2
        R psc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    }
    set xv [expr {$xL + 4.0}]
    set yv [expr {$H - 0.18}]
    V via1 $xv $yv
    V via2 $xv $yv
    R metal2 [expr {$xv-0.5}] [expr {$yv-0.15}] [expr {$xv+0.5}] $H   ;# M2.d: area >= 0.144
    set i 1
    foreach {net xp} [list VDDA [lindex [dict get $bus VDDA] 0] VR [lindex [dict get $bus VR] 0] \
                        vbp [lindex [dict get $bus vbp] 0] VBN_REF [lindex [dict get $bus VBN_REF] 0] VSS $xv] {
        pin $net [expr {$xp-0.5}] [expr {$H-1.0}] [expr {$xp+0.5}] $H metal3 $i
        incr i
    }
    # the bounding box (0,0)-(W,H), also written as prBoundary; in internal units (0.005 um)
    units internal
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($W*200)}] [expr {round($H*200)}]]
    units microns
}

# ---- NMOS mirrors M3, M4 and the bias copy MC -------------------------------------------------
# Per branch: out --[40u/1u cascode]-- d --[4/10]-- c -- b -- a -- VSS, every gate on VBN_REF.
# Twelve 4/10 devices in two rows of six columns, dummies at both ends: D MC M4 M3 M3 M4 MC D, each
# branch two mirrored columns (one centroid). A column is a two-device stack (P columns 0,2,4 top,
# Q columns 1,3,5 bottom of a branch). Cascodes: eight 5 um fingers above the P columns.
proc ndev {name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$args guard 0 viagate 0
}
proc core_nmos {} {
    fresh core_nmos
    # 4/10 device: 10.68 x 4.74; S/D strips x 0-0.3 and 10.38-10.68, y 0.40-4.34; gate bars
    # y 0.07-0.23 and 4.51-4.67
    set ring 0.6; set clr 0.8; set P 11.1
    set x0 [expr {$ring + $clr}]
    set Y2 [expr {$ring + $clr}]
    set Y1 [expr {$Y2 + 5.24}]
    set Yc [expr {$Y1 + 4.74 + 0.6}]
    for {set k -1} {$k <= 6} {incr k} {set X($k) [expr {$x0 + ($k + 1) * $P}]}
    set W [expr {$X(6) + 10.68 + $clr + $ring}]
    set H [expr {$Yc + 5.74 + $clr + $ring}]
    array set br {0 mc 1 m4 2 m3 3 m3 4 m4 5 mc}
    foreach {row Y} [list 1 $Y1 2 $Y2] {
        for {set k -1} {$k <= 6} {incr k} {
            if {$k < 0 || $k > 5} {
                ndev dum${row}_$k $X($k) $Y w 4 l 10 nf 1
                R metal1 $X($k) [expr {$Y+0.07}] [expr {$X($k)+0.4}] [expr {$Y+4.67}]
                R metal1 [expr {$X($k)+10.28}] [expr {$Y+0.07}] [expr {$X($k)+10.68}] [expr {$Y+4.67}]
            } else {
                ndev x$br($k)_${row}_$k $X($k) $Y w 4 l 10 nf 1
            }
        }
    }
    foreach Y [list $Y1 $Y2] {
        R metal1 $ring [expr {$Y+0.44}] [expr {$X(-1)+0.3}] [expr {$Y+4.3}]
        R metal1 [expr {$X(6)+10.38}] [expr {$Y+0.44}] [expr {$W-$ring}] [expr {$Y+4.3}]
    }
    # gate bars joined across the columns (VBN_REF), 0.21 um clear of the S/D strips
    set gx1 [expr {$X(0)+0.36}]
    set gx2 [expr {$X(5)+10.32}]
    R metal1 $gx1 [expr {$Y2+0.07}] $gx2 [expr {$Y2+0.23}]
    R metal1 $gx1 [expr {$Y2+4.51}] $gx2 [expr {$Y1+0.23}]
    R metal1 $gx1 [expr {$Y1+4.51}] $gx2 [expr {$Y1+4.67}]
    # right-strip straps: c in P columns, a in Q columns
    for {set k 0} {$k <= 5} {incr k} {
        R metal2 [expr {$X($k)+10.43}] [expr {$Y2+0.4}] [expr {$X($k)+10.63}] [expr {$Y1+4.34}]
    }
    # b: row-2 left strips of a branch's two columns, one Metal3 track each (nested spans)
    foreach {ka kb ty} {0 5 1.0  1 4 2.0  2 3 3.0} {
        set y [expr {$Y2+$ty}]
        V via2 [expr {$X($ka)+0.15}] $y
        V via2 [expr {$X($kb)+0.15}] $y
        R metal3 $X($ka) [expr {$y-0.15}] [expr {$X($kb)+0.3}] [expr {$y+0.15}]
    }
    # VSS: row-1 left strips of the Q columns, one track to the right side
    set yv [expr {$Y1+2.0}]
    foreach k {1 3 5} {V via2 [expr {$X($k)+0.15}] $yv}
    R metal3 $X(1) [expr {$yv-0.15}] $W [expr {$yv+0.15}]
    # cascodes (nf 8, w 5, l 1: 11.34 x 5.74) above the P columns; even strips d, odd strips out
    set yo [expr {$Yc+4.5}]
    set xv [expr {$X(3)+5.34}]
    foreach k {0 2 4} {
        set x $X($k)
        ndev x$br($k)_cas $x $Yc w 5 l 1 nf 8 conn_gates 1
        R metal2 [expr {$x+0.05}] [expr {$Y1+4.0}] [expr {$x+0.25}] [expr {$Yc+1.0}]
        foreach s {0 2 4 6 8} {V via2 [expr {$x+0.15+1.38*$s}] [expr {$Yc+1.0}]}
        R metal3 $x [expr {$Yc+0.85}] [expr {$x+11.34}] [expr {$Yc+1.15}]
        foreach s {1 3 5 7} {V via2 [expr {$x+0.15+1.38*$s}] $yo}
        R metal3 [expr {$x+1.38}] [expr {$yo-0.15}] [expr {$x+9.96}] [expr {$yo+0.15}]
    }
    R metal1 [expr {$X(0)+0.15}] [expr {$Yc+0.07}] [expr {$X(4)+11.19}] [expr {$Yc+0.23}]
    # VBN_REF riser: all gate bars, the cascode gates and M3's cascode drain (the diode)
    R metal2 [expr {$xv-0.15}] $Y2 [expr {$xv+0.15}] [expr {$yo+0.15}]
    foreach y [list [expr {$Y2+0.15}] [expr {$Y2+5.0}] [expr {$Y1+4.59}] [expr {$Yc+0.15}]] {V via1 $xv $y}
    V via2 $xv $yo
    R metal3 [expr {$X(2)+9.96}] [expr {$yo-0.15}] [expr {$xv+0.15}] [expr {$yo+0.15}]
    # substrate-tie ring (VSS): Metal1 on the edge, p+ 0.03 um in (its pSD grows by that much)
    foreach {x1 y1 x2 y2} [list 0 0 $W $ring  0 [expr {$H-$ring}] $W $H  0 0 $ring $H  [expr {$W-$ring}] 0 $W $H] {
        R metal1 $x1 $y1 $x2 $y2
        R psd [expr {max($x1,0.03)}] [expr {max($y1,0.03)}] [expr {min($x2,$W-0.03)}] [expr {min($y2,$H-0.03)}]
    }
    set c1 0.15; set c2 [expr {$ring-0.15}]
    foreach {x1 y1 x2 y2} [list $c1 $c1 [expr {$W-$c1}] $c2  $c1 [expr {$H-$c2}] [expr {$W-$c1}] [expr {$H-$c1}] \
                               $c1 $c1 $c2 [expr {$H-$c1}]  [expr {$W-$c2}] $c1 [expr {$W-$c1}] [expr {$H-$c1}]] {
        R psc $x1 $y1 $x2 $y2
    }
    # VSS riser in Metal3 over the right side of the ring
    set xr [expr {$W-$ring/2.0}]
    R metal3 [expr {$W-$ring}] 0 $W $H
    foreach y [list 1.0 $yv [expr {$Yc+3.0}] [expr {$H-1.2}]] {
        R metal2 [expr {$xr-0.25}] [expr {$y-0.25}] [expr {$xr+0.25}] [expr {$y+0.25}]
        V via1 $xr $y
        V via2 $xr $y
    }
    # pins on the top edge
    set yt [expr {$H-1.0}]
    R metal3 [expr {$xv-0.25}] [expr {$yo-0.15}] [expr {$xv+0.25}] $H
    pin VBN_REF [expr {$xv-0.5}] $yt [expr {$xv+0.5}] $H
    foreach {name k} {vbp 4 vbpt 0} {
        set x [expr {$X($k)+5.67}]
        R metal3 [expr {$x-0.25}] [expr {$yo-0.15}] [expr {$x+0.25}] $H
        pin $name [expr {$x-0.5}] $yt [expr {$x+0.5}] $H
    }
    pin VSS [expr {$W-1.0}] $yt $W $H
}

# ---- PMOS alpha row: V D C4 C2 T2 A T4 A T3 T1 C1 C3 D (10u/10u; V 2u/10u) --------------------
# T4 on the centroid of the diode A A, T2 and T3 symmetric about it (fc and Q first-order free of a
# linear gradient), T1 one slot from T3; dummies at both ends. Drains straight up in Metal2 to the
# pins, sources down to the n-tap strip; gate bars joined (vbpt). n-well with an n-tap ring
# (VDDA), then a p-tap ring (VSS).
# a ring of width w inside x1 y1 x2 y2: Metal1 over diffusion, contact inset 0.15; the
# diffusion's outer edge inset by e
proc tapring {diff cont x1 y1 x2 y2 w {e 0}} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        R metal1 $a $b $c $d
        R $diff [expr {max($a,$x1+$e)}] [expr {max($b,$y1+$e)}] [expr {min($c,$x2-$e)}] [expr {min($d,$y2-$e)}]
    }
    set i 0.15; set o [expr {$w-0.15}]
    foreach {a b c d} [list [expr {$x1+$i}] [expr {$y1+$i}] [expr {$x2-$i}] [expr {$y1+$o}] \
                           [expr {$x1+$i}] [expr {$y2-$o}] [expr {$x2-$i}] [expr {$y2-$i}] \
                           [expr {$x1+$i}] [expr {$y1+$i}] [expr {$x1+$o}] [expr {$y2-$i}] \
                           [expr {$x2-$o}] [expr {$y1+$i}] [expr {$x2-$i}] [expr {$y2-$i}]] {
        R $cont $a $b $c $d
    }
}
proc core_prow {} {
    fresh core_prow
    # 10u/10u device (with its n-well): 11.3 x 10.74; drain strip x 0.31-0.61, source 10.69-10.99,
    # y 0.44-10.30; gate bars x 0.67-10.63, y 0.07-0.23 and 10.51-10.67
    set ring 0.6
    set pw [expr {$ring + 1.0}]          ;# n-well edge
    set nt [expr {$pw + 0.4}]            ;# n-tap ring
    set x0 [expr {$nt + $ring + 0.8}]    ;# first slot
    set Y $x0
    set P 11.3
    set W [expr {2*$x0 + 13*$P}]
    set H [expr {2*$Y + 10.74}]
    set slots {V D C4 C2 T2 A T4 A T3 T1 C1 C3 D}
    array set net {V vg C1 ICM1 C2 ICM2 C3 ICM3 C4 ICM4 T1 ITAIL1 T2 ITAIL2 T3 ITAIL3 T4 ITAIL4 A vbpt}
    set i 0
    foreach s $slots {
        set x [expr {$x0 + $i*$P}]
        set X($i) $x
        box values ${x}um ${Y}um ${x}um ${Y}um
        magic::gencell sg13g2::sg13_lv_pmos p${i}_$s w [expr {$s eq "V" ? 2 : 10}] l 10 nf 1 guard 0 viagate 0
        if {$s eq "D"} {
            R metal1 [expr {$x+0.31}] [expr {$Y+0.07}] [expr {$x+0.71}] [expr {$Y+10.67}]
            R metal1 [expr {$x+10.59}] [expr {$Y+0.07}] [expr {$x+10.99}] [expr {$Y+10.67}]
        }
        R metal2 [expr {$x+10.74}] [expr {$nt+0.15}] [expr {$x+10.94}] [expr {$Y+1.0}]
        V via1 [expr {$x+10.84}] [expr {$nt+$ring/2.0}]
        incr i
    }
    # drains up to their pins (the second diode unit only to the gate bar; V's strip ends at 2.3)
    set yp [expr {$H-0.5}]
    set i 0
    foreach s $slots {
        set xd [expr {$X($i)+0.46}]
        if {$s ne "D" && !($s eq "A" && $i == 7)} {
            R metal2 [expr {$xd-0.1}] [expr {$Y + ($s eq "V" ? 2.0 : 4.0)}] [expr {$xd+0.1}] $yp
            V via2 $xd $yp
        }
        if {![info exists pinx($s)]} {set pinx($s) $xd}
        incr i
    }
    # gate bars joined (vbpt) C4 .. C3; V's bottom bar reaches C4's under the dummy
    R metal1 [expr {$X(2)+0.67}] [expr {$Y+0.07}] [expr {$X(11)+10.63}] [expr {$Y+0.23}]
    R metal1 [expr {$X(2)+0.67}] [expr {$Y+10.51}] [expr {$X(11)+10.63}] [expr {$Y+10.67}]
    set yj [expr {$nt+$ring+0.25}]
    R metal1 [expr {$X(0)+5.55}] $yj [expr {$X(2)+5.75}] [expr {$yj+0.2}]
    foreach i {0 2} {R metal1 [expr {$X($i)+5.55}] $yj [expr {$X($i)+5.75}] [expr {$Y+0.23}]}
    # the diode: both A drains onto the top gate bar
    foreach i {5 7} {
        set xd [expr {$X($i)+0.46}]
        R metal2 [expr {$xd-0.1}] [expr {$Y+10.0}] [expr {$xd+0.1}] [expr {$Y+10.81}]
        V via1 $xd [expr {$Y+10.66}]
    }
    R nwell $pw $pw [expr {$W-$pw}] [expr {$H-$pw}]
    tapring nsd nsc $nt $nt [expr {$W-$nt}] [expr {$H-$nt}] $ring
    tapring psd psc 0 0 $W $H $ring 0.03
    set y1 [expr {$H-1.0}]
    set xa [expr {$X(12)+0.46}]          ;# VDDA: from the top n-tap strip, above the right dummy
    V via1 $xa [expr {$H-$nt-$ring/2.0}]
    R metal2 [expr {$xa-0.15}] [expr {$H-$nt-$ring/2.0}] [expr {$xa+0.15}] $yp
    V via2 $xa $yp
    pin VDDA [expr {$xa-0.5}] $y1 [expr {$xa+0.5}] $H
    foreach s {A T1 T2 T3 T4 C1 C2 C3 C4 V} {
        pin $net($s) [expr {$pinx($s)-0.5}] $y1 [expr {$pinx($s)+0.5}] $H
    }
    R metal2 0.2 [expr {$H-0.55}] 0.8 [expr {$H-0.05}]
    V via1 0.5 [expr {$H-0.3}]
    V via2 0.5 [expr {$H-0.3}]
    pin VSS 0 $y1 1.0 $H
}

# ---- MIM capacitors: Cs halves, Cp (12 x 30), Ct (3 x 30), Cv (25.8) -------------------------
# Slot pitch 31.8 um. Row 1: Ct1 CsA CsB Ct2 Ct3 Cv next to the pin edge; below, Cp as the
# generator's 6 x 2 array; under it the VR bus (Metal4). CsA and CsB mirror each other (a Ct unit
# outside, a Cp unit below, the same three Metal5 tabs), their top-plate wires drawn alike.
# a kit cap_cmim (array) with the lower-left of its Metal5 bottom plate(s) at (x, y); the
# generator places an array by its last unit, so move it by its real bounding box
proc caps_unit {name x y w {nx 1} {ny 1} {l ""}} {
    if {$l eq ""} {set l $w}
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx $nx ny $ny
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set p [expr {$w + 1.8}]
    set q [expr {$l + 1.8}]
    move to [expr {$x - ($x2 - $x1 - ($nx*$p - 0.6))/2}]um [expr {$y - ($y2 - $y1 - ($ny*$q - 0.6))/2}]um
    select clear
}
# Metal4 pad -> Via3 -> Metal3 up to the top edge, a port on its top 1 um ((xc, y4): the Via4)
proc caps_pin {net xc y4 ytop} {
    R via3 [expr {$xc-0.2}] [expr {$y4+0.8}] [expr {$xc+0.2}] [expr {$y4+1.2}]
    R m3   [expr {$xc-0.5}] [expr {$y4+0.7}] [expr {$xc+0.5}] $ytop
    box values [expr {$xc-0.5}]um [expr {$ytop-1.0}]um [expr {$xc+0.5}]um ${ytop}um
    label $net n metal3
    select area label
    port make
}
# top plate out across the edge yt of the bottom plate (s = 1 up, -1 down): TopMetal1 strap ->
# TopVia1 on a Metal5 island -> Via4 -> Metal4 pad. Returns the Via4's centre y.
proc caps_topdrop {xc yt s} {
    R m6   [expr {$xc-0.82}] [expr {$yt-$s*1.5}] [expr {$xc+0.82}] [expr {$yt+$s*2.0}]
    R m5   [expr {$xc-0.31}] [expr {$yt+$s*0.9}] [expr {$xc+0.31}] [expr {$yt+$s*2.6}]
    R via5 [expr {$xc-0.31}] [expr {$yt+$s*0.9}] [expr {$xc+0.31}] [expr {$yt+$s*1.52}]
    R via4 [expr {$xc-0.2}]  [expr {$yt+$s*2.0}] [expr {$xc+0.2}]  [expr {$yt+$s*2.4}]
    R m4   [expr {$xc-0.5}]  [expr {$yt+$s*1.9}] [expr {$xc+0.5}]  [expr {$yt+$s*3.6}]
    return [expr {$yt+$s*2.2}]
}
# bottom plate out of its edge yt: Metal5 tab -> Via4 -> Metal4 pad. Returns the Via4's centre y.
proc caps_botdrop {x yt {s 1}} {
    R m5   [expr {$x-0.5}] [expr {$yt-$s*0.2}] [expr {$x+0.5}] [expr {$yt+$s*2.6}]
    R via4 [expr {$x-0.2}] [expr {$yt+$s*2.0}] [expr {$x+0.2}] [expr {$yt+$s*2.4}]
    R m4   [expr {$x-0.5}] [expr {$yt+$s*1.9}] [expr {$x+0.5}] [expr {$yt+$s*3.6}]
    return [expr {$yt+$s*2.2}]
}
proc core_caps {W} {
    if {$W < 2.0 || $W > 30.0} {error "core_caps: w must be 2 .. 30 um (got $W)"}
    fresh core_caps
    set P 31.8; set B 31.2                     ;# slot pitch, bottom plate of a 30 um unit
    set yb 3.6                                 ;# Cp block bottom: room for the VR drops and bus
    set y1  [expr {$yb + 2*$P - 0.6 + 1.2}]    ;# row 1 bottom
    set yt1 [expr {$y1 + $B}]                  ;# row 1 top
    set ytop [expr {$yt1 + 4.2}]
    for {set i 0} {$i < 6} {incr i} {set xc($i) [expr {$i*$P + $B/2}]}
    foreach i {0 1 2 3 4 5} name {ct1 csa csb ct2 ct3 cv} w [list 30 $W $W 30 30 25.8] {
        set o($i) [expr {(30.0 - $w)/2}]
        caps_unit $name [expr {$i*$P + $o($i)}] [expr {$y1 + $o($i)}] $w
    }
    caps_unit cp 0 $yb 30 6 2
    # VDDA bottom plates tied by 1 um Metal5 tabs (row 1 Ct1..Ct3, each down to its Cp column,
    # Cp column 4 to 5)
    set ym  [expr {$y1 + 15.6}]
    set ycp [expr {$yb + 2*$P - 0.6}]
    foreach i {0 1 2 3 4} {
        if {$i < 4} {
            R m5 [expr {$i*$P + $B - $o($i) - 0.5}] [expr {$ym-0.5}] [expr {($i+1)*$P + $o([expr {$i+1}]) + 0.5}] [expr {$ym+0.5}]
        }
        R m5 [expr {$xc($i)-0.5}] [expr {$ycp-0.5}] [expr {$xc($i)+0.5}] [expr {$y1+$o($i)+0.5}]
    }
    foreach yr [list [expr {$yb + 15.6}] [expr {$yb + $P + 15.6}]] {
        R m5 [expr {4*$P + $B - 0.5}] [expr {$yr-0.5}] [expr {5*$P + 0.5}] [expr {$yr+0.5}]
    }
    # Cs top plates straight up to their pins; Ct top plates joined by Metal4 under row 1
    foreach i {1 2} net {ta tb} {caps_pin $net $xc($i) [caps_topdrop $xc($i) [expr {$yt1 - $o($i)}] 1] $ytop}
    foreach i {0 3 4} {
        caps_topdrop $xc($i) $yt1 1
        R m4 [expr {$xc($i)-0.5}] [expr {$yt1-5.5}] [expr {$xc($i)+0.5}] [expr {$yt1+2.0}]
    }
    R m4 [expr {$xc(0)-0.5}] [expr {$yt1-5.5}] [expr {$xc(4)+0.5}] [expr {$yt1-4.5}]
    caps_pin vbpt $xc(3) [expr {$yt1 + 2.2}] $ytop
    set xv [expr {$xc(4) + 8.0}]
    caps_pin VDDA $xv [caps_botdrop $xv $yt1] $ytop
    set ycv [expr {$yt1 - $o(5)}]
    caps_pin VCM $xc(5) [caps_topdrop $xc(5) $ycv 1] $ytop
    set xs [expr {$xc(5) + 8.0}]
    caps_pin VSS $xs [caps_botdrop $xs $ycv] $ytop
    # VR: each Cp column's top strap drops onto a Metal4 bus below the block, which rises on the right
    foreach i {0 1 2 3 4 5} {caps_topdrop $xc($i) $yb -1}
    set xr [expr {5*$P + $B + 1.0}]
    R m4 [expr {$xc(0)-0.5}] 0 [expr {$xr+1.0}] 1.7
    R m4 $xr 0 [expr {$xr+1.0}] [expr {$yt1+3.6}]
    caps_pin VR [expr {$xr+0.5}] [expr {$yt1 + 2.2}] $ytop
    select clear
}

# =============================================================================================
# Small devices, tracks and the assembly
# =============================================================================================

# A small device of the kit's generator (cached), gate contact on one side only (g = 1: above,
# -1: below) and no vias. Returns {cell dx dy dg}: contacts at (-dx, dy) and (dx, dy), gate
# contact at (0, dg) from the cell's origin (read from the generator's labels).
proc sdcell {type w l g} {
    global sdc
    set key "$type $w $l $g"
    if {![info exists sdc($key)]} {
        set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 viasrc 0 viadrn 0 \
                   viagate 0 [expr {$g > 0 ? "botc" : "topc"}] 0]
        set top [cellname list self]
        load $c
        findlabel S; lassign [box values] dx dy
        findlabel G; set dg [lindex [box values] 1]
        load $top
        set sdc($key) [list $c $dx $dy $dg]
    }
    return $sdc($key)
}

# A row of small devices from x0 rightwards, S/D contacts at height y, gate contacts toward g.
# devs: name w l net-left net-gate net-right (a MOS's source and drain may be swapped). A terminal
# on the row's rail (Metal1 edge at yr) is strapped to it in Metal1; any other gets a via1 beside
# the device (S/D: a Metal1 jog 0.5 um out; gate: 0.3 um past its contact) and is returned as a
# connection {net x y} for `tracks`. Returns {x-end connections}.
proc srow {type devs x0 y g rail yr} {
    set conns {}
    set x $x0
    foreach {nm w l nL nG nR} $devs {
        lassign [sdcell $type $w $l $g] c dx dy dg
        set x [expr {$x + $dx + 0.65}]
        box values 0 0 0 0
        getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y-$dy}]]
        identify $nm
        foreach net [list $nL $nR] s {-1 1} {
            set xc [expr {$x + $s*$dx}]
            if {$net eq $rail} {
                R metal1 [expr {$xc-0.13}] $y [expr {$xc+0.13}] $yr
            } else {
                set xv [expr {$xc + $s*0.5}]
                R metal1 $xc [expr {$y-0.105}] $xv [expr {$y+0.105}]
                V via1 $xv $y
                lappend conns [list $net $xv $y]
            }
        }
        set yg [expr {$y - $dy + $dg}]
        set yv [expr {$yg + $g*0.3}]
        R metal1 [expr {$x-0.15}] $yg [expr {$x+0.15}] [expr {$yv + $g*0.15}]
        V via1 $x $yv
        lappend conns [list $nG $x $yv]
        set x [expr {$x + $dx + 0.95}]
    }
    return [list $x $conns]
}

# the vias from metal a to metal b at (x, y), with 0.3 x 0.5 pads on the metals between (area)
proc vias {a b x y} {
    set i [string index $a end]; set j [string index $b end]
    if {$i > $j} {lassign [list $i $j] j i}
    for {set k $i} {$k < $j} {incr k} {
        V via$k $x $y
        if {$k > $i} {R metal$k [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]}
    }
}

# Tracks: one 0.3 um line of metal tl per net, at the heights ys {net y ...}; each connection
# {net x y0 lay} is a 0.3 um line of metal lay from y0 to its net's track (none if y0 is ""), with
# the vias from lay to tl at the track. A track runs from its leftmost to its rightmost connection.
proc tracks {tl ys conns} {
    array set Y $ys
    foreach cn $conns {
        lassign $cn net x y0 lay
        set y $Y($net)
        if {$y0 ne ""} {
            R $lay [expr {$x-0.15}] [expr {min($y,$y0)-0.15}] [expr {$x+0.15}] [expr {max($y,$y0)+0.15}]
        }
        if {$lay ne $tl} {vias $lay $tl $x $y}
        lappend X($net) $x
    }
    foreach net [array names X] {
        # at least 0.6 um long, so that a track with one connection keeps Metal3's least area
        set x1 [tcl::mathfunc::min {*}$X($net)]
        set x2 [expr {max([tcl::mathfunc::max {*}$X($net)], $x1 + 0.3)}]
        R $tl [expr {$x1-0.15}] [expr {$Y($net)-0.15}] [expr {$x2+0.15}] [expr {$Y($net)+0.15}]
        lappend xs $net $x1
    }
    return $xs
}
# track heights: nets from bottom to top at pitch 0.6 um from y0
proc heights {y0 nets} {
    set ys {}
    foreach n $nets {lappend ys $n $y0; set y0 [expr {$y0 + 0.6}]}
    return $ys
}

# A small MIM (cap_cmim w wide, l high), bottom plate's lower-left at (x, yb); both plates drop
# below it to Metal4 (top plate at the centre, bottom plate 1.6 um right), then via3 and via2 to a
# Metal2 line down to its track. Returns the two connections and the x past it.
proc smim {name w l x yb top bot} {
    caps_unit $name $x $yb $w 1 1 $l
    set xc [expr {$x + ($w + 1.2)/2}]
    set yt [expr {[caps_topdrop $xc $yb -1] - 1.0}]
    set yo [expr {[caps_botdrop [expr {$xc+1.6}] $yb -1] - 1.0}]
    foreach xx [list $xc [expr {$xc+1.6}]] yy [list $yt $yo] {vias metal2 metal4 $xx $yy}
    return [list [list [list $top $xc $yt metal2] [list $bot [expr {$xc+1.6}] $yo metal2]] \
                 [expr {$xc + max(($w+1.2)/2, 2.1) + 1.2}]]
}

# ---- the small devices of ref_scbeta and bias_dist (sizes and reasons: core_draft.spice) -----
# name w l  left gate right. P row (bulk VDDA): clock gate and inverters, power-down, the X
# detector's switches and Schmitt, the Y detector's sample and hold, BIAS_OK's NAND and inverter.
set pdevs {
    g1a 0.5 0.13 n1 CK1 VDDA      g1b 0.5 0.13 n1 EN_A VDDA     p1a 0.5 0.13 p1 n1 VDDA
    g2a 0.5 0.13 n2 CK2 VDDA      g2b 0.5 0.13 n2 EN_A VDDA     p2a 0.5 0.13 p2 n2 VDDA
    pd1 0.5 0.13 vbp EN_A VDDA    mz 2 0.3 ze vbp VDDA            msp 0.15 2 Z VBN_REF ze
    mh 0.3 0.5 Z okn ze
    sx1 0.15 1 tx n1 VDDA         sx2 0.15 1 X n2 tx            px 0.3 0.13 X EN_A VDDA
    st2 0.3 0.5 okx X s1          st1 0.3 0.5 s1 X VDDA         st5 0.3 0.5 s1 okx VSS 
    sh1 0.15 1 hm n1 vbp          sh2 0.15 1 hv n2 hm           my 1 1 Y hv VDDA
    iy1 0.45 0.5 oky Y VDDA       na1 0.3 0.13 okn okx VDDA     na2 0.3 0.13 okn oky VDDA
    na5 0.3 0.13 okn Z VDDA
    bo1 0.5 0.13 BIAS_OK okn VDDA
}
# N row (bulk VSS), in the same order where the devices pair up; the VCM generator at the end
# (vr on vs: the reference; vf the follower onto VCM, vk its current, a copy of vs). vs itself
# (0.25/34, as vk) is too long for this row: it lies above the logic's MIMs (core_top).
set ndevs {
    g1c 0.5 0.13 n1 CK1 g1m       g1d 0.5 0.13 g1m EN_A VSS     p1b 0.3 0.13 p1 n1 VSS
    g2c 0.5 0.13 n2 CK2 g2m       g2d 0.5 0.13 g2m EN_A VSS     p2b 0.3 0.13 p2 n2 VSS
    sz1 0.15 1 Z p1 zs            sz2 0.15 1 zs p2 VSS
    sd 0.15 10 X VBN_REF VSS      inj 0.15 4 vbp X inj          inje 0.3 0.13 inj EN_A VSS
    st3 0.3 0.5 okx X s2          st4 0.3 0.5 s2 X VSS          st6 0.3 0.5 s2 okx VDDA 
    sy1 0.15 1 Y p1 ty            sy2 0.15 1 ty p2 tym          sy3 0.15 1 tym p2 VSS
    iy2 0.15 0.5 oky Y VSS        na3 0.3 0.13 okn okx nam      na4 0.3 0.13 nam oky nam2
    na6 0.3 0.13 nam2 Z VSS
    bo2 0.3 0.13 BIAS_OK okn VSS
    vr 0.7 1 vg vg vs             vf 0.7 1 VDDA vg VCM          vk 0.25 34 VCM vs VSS
}
# MIMs: name width height top-plate bottom-plate, in two tiers right of the PMOS row: the
# detectors' capacitors next to it; above them cko and cky (2.6 x 6 um, on the detectors'
# outputs) and Z's switched and hold capacitors cz and czh, their plates dropping in Metal2
# between the lower tier's drops.
set mims {cx 2 2 tx VSS  cxk 2 2 X VDDA  chm 8 8 hm VDDA  chv 8 8 hv VDDA  cy0 3.5 3.5 Y VSS
          cy 4.5 4.5 ty VSS}
set mims2 {cko 2.6 6 okx VSS  cky 2.6 6 oky VSS  cz 2 2 zs VSS  czh 10 3.5 Z VSS}
# logic tracks, bottom to top (NMOS-only nets low, PMOS-only nets high)
set lnets {VSS g1m g2m inj tym nam nam2 zs vs VCM vg s2 ty VBN_REF p1 p2 CK1 CK2 EN_A n1 n2
           okx oky okn BIAS_OK X Y Z tx s1 ze vbp vbpt hm hv VDDA}

# The logic block from (x0, y0): p-tap rail (VSS), NMOS row, one Metal3 track per net, PMOS row
# in an n-well under its n-tap rail (VDDA), the MIMs right of the PMOS row. PMOS terminals come
# down to the tracks in Metal2, NMOS terminals up in Metal4 (via stacks), so the two never meet;
# `more` adds connections (exits). Returns the track heights.
proc core_logic {x0 y0 more} {
    set yN [expr {$y0 + 2.2}]
    set ys [heights [expr {$yN + 1.6}] $::lnets]
    set yP [expr {[lindex $ys end] + 1.8}]
    set yR [expr {$yP + 1.5}]
    lassign [srow nmos $::ndevs [expr {$x0+1.0}] $yN 1 VSS [expr {$y0+0.6}]] xn cn
    lassign [srow pmos $::pdevs [expr {$x0+1.0}] $yP -1 VDDA $yR] xp cp
    set conns $more
    foreach c $cn {lassign $c net x y; vias metal1 metal4 $x $y; lappend conns [list $net $x $y metal4]}
    foreach c $cp {lappend conns [concat $c metal2]}
    # rails, each tied to its track at the left end
    R metal1 $x0 $y0 $xn [expr {$y0+0.6}]
    R psd $x0 $y0 $xn [expr {$y0+0.6}]
    R psc [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$xn-0.15}] [expr {$y0+0.45}]
    vias metal1 metal4 [expr {$x0+0.3}] [expr {$y0+0.3}]
    lappend conns [list VSS [expr {$x0+0.3}] [expr {$y0+0.3}] metal4]
    R nwell [expr {$x0-0.3}] [expr {$yP-1.0}] [expr {$xp+0.3}] [expr {$yR+0.9}]
    R metal1 $x0 $yR $xp [expr {$yR+0.6}]
    R nsd $x0 $yR $xp [expr {$yR+0.6}]
    R nsc [expr {$x0+0.15}] [expr {$yR+0.15}] [expr {$xp-0.15}] [expr {$yR+0.45}]
    V via1 [expr {$x0+0.3}] [expr {$yR+0.3}]
    lappend conns [list VDDA [expr {$x0+0.3}] [expr {$yR+0.3}] metal2]
    set xm [expr {$xp + 0.5}]
    set drops {}
    foreach {nm w l top bot} $::mims {
        lassign [smim $nm $w $l $xm [expr {[lindex $ys end] + 4.4}] $top $bot] cm xm
        lappend conns {*}$cm
        foreach c $cm {lappend drops [lindex $c 1]}
    }
    # the upper tier, 4.6 um above the lower's tallest (8 um) so that its drops clear it; each
    # capacitor moved right until its two drops are 0.8 um from every drop below
    set xm [expr {$xp + 0.5}]
    foreach {nm w l top bot} $::mims2 {
        while {1} {
            set xc [expr {$xm + ($w + 1.2)/2}]
            set clear 1
            foreach d $drops {
                if {abs($d - $xc) < 0.8 || abs($d - $xc - 1.6) < 0.8} {set clear 0; break}
            }
            if {$clear} break
            set xm [expr {$xm + 0.1}]
        }
        if {$xc + 1.6 > 187.8} {error "core_logic: $nm's drops reach the right column (x [format %.2f [expr {$xc + 1.6}]])"}
        lassign [smim $nm $w $l $xm [expr {[lindex $ys end] + 4.4 + 8.0 + 4.6}] $top $bot] cm xm
        lappend conns {*}$cm
        foreach c $cm {lappend drops [lindex $c 1]}
    }
    set xs [tracks metal3 $ys $conns]
    foreach net {X Y Z} {tag $net metal3 [expr {[dict get $xs $net] + 0.45}] [dict get $ys $net]}
    puts [format "logic: x %.2f .. %.2f, y %.2f .. %.2f (N row to %.2f, P row to %.2f)" $x0 [expr {max($xn,$xm)}] $y0 [expr {[lindex $ys end] + 10.1}] $xn $xp]
    return $ys
}

# ---- assembly ----------------------------------------------------------------------------------
# pin centres along each piece's pin edge, in the piece's own x (from the pieces' NOTES)
set kpins {VDDA 1.52 VR 2.94 vbp 4.36 VBN_REF 5.78 VSS 7.65}                    ;# karray, W 73.9
set npins {VBN_REF 51.14 vbp 62.57 vbpt 18.17 VSS 90.68}                        ;# nmos, W 91.18
set ppins {VDDA 139.46 VSS 0.5 ITAIL1 105.56 ITAIL2 49.06 ITAIL3 94.26 ITAIL4 71.66
           ICM1 116.86 ICM2 37.76 ICM3 128.16 ICM4 26.46 vg 3.86 vbpt 60.36}   ;# prow, W 153.7
set cpins {vbpt 111.0 VDDA 150.8 VCM 174.6 VSS 182.6}                           ;# caps (ta, tb below)

proc core_top {} {
    global kpins npins ppins cpins
    core_karray; core_nmos; core_prow; core_caps $::cs_w
    fresh core
    set yC 111.0               ;# bottom of karray, nmos: the channel's nine tracks and the switches below
    set xn 78.5                ;# nmos, right of the gap's Metal2 lines (x 74.4 .. 77.1)
    set xp 34.0; set yp 182.1  ;# prow, mirrored, its right end (187.7) clear of the right column
    set ytop 202.5
    place core_caps caps 0 0
    place core_karray karray 0 $yC 180
    place core_nmos nmos $xn $yC 180
    place core_prow prow $xp $yp h
    # Metal2 lines: between karray and nmos (logic <-> channel; the clock pair 1.3 um from the
    # bias pair), right of everything (strip <-> logic <-> channel); the last one is cut at the
    # logic: vg from the strip down to its logic track, VCM from its logic track to the channel
    set gap {vbp 74.4 VBN_REF 75.1 n1 76.4 n2 77.1}
    set col {VDDA 188.5 VSS 189.3 vbpt 190.1 vg 190.9}
    set xcut [dict get $col vg]

    # strip over the prow: its port pins go on up to the top edge (vg only to the strip); VDDA, vbpt, vg, VSS
    # also along Metal4 to the right column
    set ys [heights 200.2 {VDDA vbpt vg VSS}]
    set conns {}
    foreach {net x} $ppins {
        set x [expr {$xp + 153.7 - $x}]
        set px($net) $x
        set yr [expr {$net eq "vg" ? [dict get $ys vg] + 0.15 : $ytop}]
        R metal3 [expr {$x-0.5}] [expr {$yp+16.54}] [expr {$x+0.5}] $yr
        if {[dict exists $col $net]} {lappend conns [list $net $x [expr {$yp+17.04}] metal3]}
    }
    foreach {net x} $col {lappend conns [list $net $x "" metal2]}
    tracks metal4 $ys $conns
    array set YS $ys

    # the logic above nmos; its exits: the gap, the right column, the ports on the right edge
    set more {}
    foreach {net x} [concat $gap $col] {lappend more [list $net $x "" metal2]}
    lappend more [list VCM $xcut "" metal2]
    # vs (the VCM generator's diode, 0.25/34) above the logic's MIMs, under the prow: its source
    # on the prow's p-tap ring (VSS), its drain and gate joined in Metal2 and taken to the right,
    # then down in Metal4 (x 186.6, right of the MIMs and of the N row) to its logic track
    set yvs [expr {$yp - 1.5}]
    lassign [srow nmos {vs 0.25 34 vs vs VSS} 149.45 $yvs -1 VSS [expr {$yp+0.3}]] xe cv
    set xvs 186.6
    foreach c $cv {lassign $c net x y; lappend jy $y; lappend jx $x}
    set yj [tcl::mathfunc::min {*}$jy]
    R metal2 [expr {[lindex $jx 0]-0.15}] [expr {$yj-0.15}] [expr {[lindex $jx 0]+0.15}] [expr {[tcl::mathfunc::max {*}$jy]+0.15}]
    R metal2 [expr {[lindex $jx 0]-0.15}] [expr {$yj-0.15}] [expr {$xvs+0.15}] [expr {$yj+0.15}]
    vias metal2 metal4 $xvs $yj
    lappend more [list vs $xvs $yj metal4]
    foreach net {CK1 CK2 EN_A BIAS_OK VCM} {lappend more [list $net 192.05 "" metal3]}
    array set YL [core_logic 79.5 [expr {$yC + 19.12 + 1.1}] $more]

    # channel: Cs switches on the ta and tb pins, mirror images about the VR riser (x 63.3): the
    # pair's inner contacts are its Cs plate, joined in Metal2 and dropped onto the caps' pin
    set conns {}
    set ysw 104.1
    set dx [lindex [sdcell pmos 0.3 0.13 1] 1]
    foreach {cp devs} {47.4 {sa2 0.3 0.13 VDDA n2 ta  sa1 0.3 0.13 ta n1 VR}
                       79.2 {sb1 0.3 0.13 VR n2 tb  sb2 0.3 0.13 tb n1 VDDA}} {
        set x0 [expr {$cp - 2*$dx - 1.45}]      ;# the pair's two devices centred on the pin
        lassign [srow pmos $devs $x0 $ysw 1 "" 0] xe cs
        set xt {}
        foreach c $cs {
            lassign $c net x y
            if {$net in {ta tb}} {lappend xt $x; continue}
            lappend conns [list $net $x $y metal2]
            if {$net eq "VDDA"} {set xw [expr {$x + ($x < $cp ? -0.6 : 0.6)}]}
        }
        R metal2 [expr {[lindex $xt 0]-0.15}] [expr {$ysw-0.15}] [expr {[lindex $xt 1]+0.15}] [expr {$ysw+0.15}]
        V via2 $cp $ysw
        R metal3 [expr {$cp-0.15}] 102.7 [expr {$cp+0.15}] [expr {$ysw+0.15}]
        # n-tap (VDDA) beside the outer contact, and the pair's n-well
        R nsd [expr {$xw-0.3}] [expr {$ysw-0.3}] [expr {$xw+0.3}] [expr {$ysw+0.3}]
        R nsc [expr {$xw-0.15}] [expr {$ysw-0.15}] [expr {$xw+0.15}] [expr {$ysw+0.15}]
        R metal1 $xw [expr {$ysw-0.105}] [expr {$xw + ($xw < $cp ? 0.6 : -0.6)}] [expr {$ysw+0.105}]
        R nwell [expr {min($x0, $xw-0.6)}] 103.4 [expr {max($xe-0.3, $xw+0.6)}] 104.8
    }
    # VR from the caps' Cp bus (Metal4, y 0 .. 1.7) up between the Cs halves
    V via3 63.3 0.85
    lappend conns {VR 63.3 0.85 metal3}
    foreach {net x} $cpins {lappend conns [list $net $x 102.7 metal3]}
    foreach {net x} $kpins {lappend conns [list $net [expr {73.9 - $x}] [expr {$yC+0.5}] metal3]}
    foreach {net x} $npins {lappend conns [list $net [expr {$xn + 91.18 - $x}] [expr {$yC+0.5}] metal3]}
    foreach {net x} $gap {lappend conns [list $net $x $YL($net) metal2]}
    foreach {net x} $col {
        if {$net eq "vg"} {
            R metal2 [expr {$x-0.15}] [expr {$YL(vg)-0.15}] [expr {$x+0.15}] [expr {$YS(vg)+0.15}]
            lappend conns [list VCM $x $YL(VCM) metal2]
        } else {
            lappend conns [list $net $x $YS($net) metal2]
        }
    }
    lappend conns {VBN_REF 192.05 "" metal4}
    # order: VR and the clocks low, the bias lines high, supplies between
    set ych [heights 105.5 {VR VDDA n1 n2 VSS VCM vbpt vbp VBN_REF}]
    tracks metal4 $ych $conns
    array set YC $ych

    # ports, in the subcircuit's order; probes for the benches
    set n 1
    foreach net {VDDA VSS CK1 CK2 EN_A VBN_REF BIAS_OK ITAIL1 ITAIL2 ITAIL3 ITAIL4 ICM1 ICM2 ICM3 ICM4 VCM} {
        if {[info exists px($net)]} {
            pin $net [expr {$px($net)-0.5}] [expr {$ytop-1.0}] [expr {$px($net)+0.5}] $ytop metal3 $n
        } elseif {$net eq "VBN_REF"} {
            pin $net 191.2 [expr {$YC($net)-0.15}] 192.2 [expr {$YC($net)+0.15}] metal4 $n
        } else {
            pin $net 191.2 [expr {$YL($net)-0.15}] 192.2 [expr {$YL($net)+0.15}] metal3 $n
        }
        incr n
    }
    # inner nets that benches probe, named as the schematic's flattened names (xref/VR is
    # xref_VR), which is how signoff names a probe of the extracted core
    tag xref_VR metal4 56.0 $YC(VR)
    tag xref_vbp metal4 90.0 $YC(vbp)
    tag xbias_vbpt metal4 130.0 $YC(vbpt)
}

core_top
writeall force {*}[lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
gds write [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "core.gds"}]
quit -noprompt
