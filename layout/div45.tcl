# div45: the MCML divide-by-4/5 core of Husdiv, drawn with the kit's device generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/div45.tcl
#
# writes build/layout/div45.gds. Six latch columns side by side, in the order of the ring
#   M3 (and)  S3  M1 (nor)  S1  M2  S2
# so that each latch feeds the next one to its right on one differential track pair (T1); Q2, which
# S2 sends back to M1 and M3 and out, runs on its own pair (T2), MC5 from the port to M3 on a third (T3).
#
# EACH HALF ON ITS OWN SIDE. A column is mirror-symmetric about its centre line: every device, track
# and strap of QN on one side, its twin of QP at the mirrored place on the other, so that the halves
# carry equal wires and meet only where the circuit joins them (the latch pair's cross-coupling, one
# crossing a link). A column's orientation s puts QP on the right (s = +1) or on the left (s = -1);
# the orientations alternate along the ring so that each link pair runs straight across one column
# pitch, both halves of one length. Where P and N tracks of one pair must run side by side (the latch
# pair's gate tracks, the link and Q2 pairs, CK) a VSS shield runs between them: capacitance between
# the halves counts about twice against the swing, to ground once (doc/design-notes.md).
#
# Each column, from the bottom: the clock row (the sensing and holding clock devices, H S H in common
# centroid about the centre line, sources on the VSS rail), CKP and CKN with VSS shields, the latch
# pair right above them (so that the holding tail is 5 um of metal3, not 20), the data row(s), the
# link channel, the two res_high_po loads, the VDD rail. The latch pair is two nf = 2 devices with
# shared drains (one drain junction a half, as the schematic's ad and pd count it), mirrored; the
# data devices and the clock devices are one-finger cells at the schematic's finger width, so that the
# extracted devices fall in the schematic's model bins. Under each row a channel of metal2 tracks
# collects its sources and drains, above it the gate tracks. Metal3 straps join the tracks of one
# column; metal1 is the devices' own, the ties and the rails. Units are um.

set root [pwd]          ;# run from the repository's top, as make does
set out build/layout
file mkdir $out
cd $out
drc off
snap internal
load div45
select top cell

# ---------------------------------------------------------------------------------------------------
# drawing primitives: rect, via1, via2, tie, ntie, gendev and pin from layout/prims.tcl

source [file join $root layout prims.tcl]

# one finger of nfet_01v8 with its lower left corner at (x, y); the generator draws the drain and source
# as metal1 stripes over the diffusion (left x+0.03..0.26, right x+0.47..0.70) and the gate contact
# above it (x+0.22..0.51, from 0.16 to 0.39 over the diffusion)
proc nfet {x y w {l 0.15}} {
    gendev sky130_fd_pr__nfet_01v8 m $x $y [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
}

# two fingers of 2 um (the generator's w is a finger's) with a shared drain (S D S), both gate contacts on top: the generator would
# alternate them at L = 0.15 (min_allc), so the contact columns are drawn 0.06 wider (gate_to_diffcont
# 0.175) to give the two poly contacts their spacing. Lower left at (x, y); diffusion x..x+1.37,
# y+0.13..y+2.13; stripes S x+0.03..0.26, D x+0.57..0.80, S x+1.11..1.34; gate contacts x+0.27..0.56
# and x+0.81..1.10, from 0.16 to 0.39 over the diffusion
proc nfet2 {x y} {
    gendev sky130_fd_pr__nfet_01v8 m $x $y [list w 2 l 0.15 nf 2 m 1 guard 0 topc 1 botc 0 \
        min_allc 0 gate_to_diffcont 0.175]
}

# a res_high_po of 0.69 um with its lower left corner at (x, y); heads of metal1 at x+0.05..0.64,
# y+0.03..2.13 and y+5.53..7.63 (for l = 3.5)
proc rhigh {x y l} {
    gendev sky130_fd_pr__res_high_po_0p69 r $x $y [list l $l nx 1 m 1 guard 0]
}

# ---------------------------------------------------------------------------------------------------
# the floor plan: column width, the heights of rows and tracks, the places of straps

set COLW 9.0            ;# a latch column; a VSS tie strap on its left edge, 0 .. 0.5
set XC 4.665            ;# the column's centre line, from its left edge
set NCOL 6
set WIDTH [expr {$NCOL * $COLW + 0.5}]

# metal2 tracks are 0.3 high; y of their lower edges. A name ending in N or P is the QN or QP side's
# segment of a split track: the two halves share the height, each on its own side of the centre line
array set TR {
    A_t1 0.7   A_t2 1.2
    shield1 4.4  CKP 4.9  shieldm 5.65  CKN 6.4  shield2 7.15
    L_t1 7.9   L_qN 8.4   L_qP 8.4
    L_g1 11.75 L_sh 12.25 L_g2 12.75
    D_t1 13.5  D_dN 14.0  D_dP 14.0  D_gN 17.2  D_gP 17.2
    E_t1 17.95 E_dN 18.45 E_dP 18.45 E_gN 21.65 E_gP 21.65
    T1a 22.45  T1s 22.95  T1b 23.45
    T4a 23.95  T4s 24.45  T4b 24.95
    T2a 25.45  T2s 25.95  T2b 26.45
    T3a 26.95  T3b 27.45
}
proc ylo {name} { global TR; return $TR($name) }
proc yhi {name} { global TR; expr {$TR($name) + 0.3} }
proc ymid {name} { global TR; expr {$TR($name) + 0.15} }

# base of the diffusion of each row
set YB_A 1.8            ;# clock row, fingers of 2 um
set YB_L 8.95           ;# latch pair, two nf = 2 devices of 2 um fingers
set YB_D 14.55          ;# data row: a plain latch's pair (1.5 um), a merged gate's lower pair (2 um)
set YB_E 19.0           ;# upper data row of the merged gates (2 um)
set Y_RES 28.2          ;# the loads, above the link channel
set Y_MK 28.89          ;# the AND latch's keeper, between the loads (its via on the loads' via stack)
set VDD_LO 35.5         ;# the VDD rail over the loads' upper heads
set VDD_HI 36.3
set TOP_LO 36.7         ;# top row of the guard ring
set TOP_HI 37.2

# distances of the metal3 straps from the centre line: the sensing tail on it, the holding tail at
# 0.78 either side (over the holding fingers' drains), n2 at 0.8 on the QN side, the upper data row's
# inputs at 1.5, the lower's at 2.2, the outputs at 2.9 (under their loads)
array set SD { net1 0 net2 0.78 n2 0.8 in2 1.5 in1 2.2 Q 2.9 }

# each column's metal2 tracks span just the vias on them (0.2 beyond), drawn when the column is done
proc use {track x} { global SPAN; lappend SPAN($track) $x }
proc tracks {} {
    global SPAN
    foreach t [array names SPAN] {
        set xs [lsort -real $SPAN($t)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [ylo $t] [expr {[lindex $xs end] + 0.2}] [yhi $t]
    }
    array unset SPAN
}
proc track {name x1 x2} { rect m2 $x1 [ylo $name] $x2 [yhi $name] }

# ---------------------------------------------------------------------------------------------------
# one finger and its wiring: the left and right stripes go down to a track of the channel under the
# row ("rail" for the VSS rail at the bottom, 0 .. 0.5), the gate contact goes up to a gate track

proc stripe {xs yb to} {
    if {$to eq "rail"} {
        rect m1 $xs 0.3 [expr {$xs + 0.23}] [expr {$yb + 0.05}]
    } else {
        rect m1 $xs [expr {[ylo $to] - 0.03}] [expr {$xs + 0.23}] [expr {$yb + 0.05}]
        via1 [expr {$xs + 0.115}] [ymid $to]
        use $to [expr {$xs + 0.115}]
    }
}

proc finger {x yb w left right gate {l 0.15}} {
    nfet $x [expr {$yb - 0.13}] $w $l
    stripe [expr {$x + 0.03}] $yb $left
    stripe [expr {$x + 0.47}] $yb $right
    set pad [expr {$yb + $w + 0.16}]
    rect m1 [expr {$x + 0.22}] $pad [expr {$x + 0.51}] [expr {[yhi $gate] + 0.03}]
    via1 [expr {$x + 0.365}] [ymid $gate]
    if {![string match CK? $gate]} { use $gate [expr {$x + 0.365}] }
}

# a finger centred at the column's offset u (xc + s u) with its inner stripe (the one nearer the centre
# line) to track inner and its outer one to track outer; u = 0 puts the inner stripe on the left
proc mfinger {xc s u yb w inner outer gate} {
    set xm [expr {$xc + $s * $u}]
    if {$xm >= $xc} { set left $inner; set right $outer } else { set left $outer; set right $inner }
    if {$u == 0} { set left $inner; set right $outer }
    finger [expr {$xm - 0.365}] $yb $w $left $right $gate
}

# a dummy finger: gate, drain and source joined on metal1 and tied to the VSS strap at xtie
proc dummy {x yb w xtie} {
    nfet $x [expr {$yb - 0.13}] $w
    rect m1 [expr {$x + 0.03}] [expr {$yb + $w - 0.3}] [expr {$x + 0.70}] [expr {$yb + $w + 0.39}]
    set y1 [expr {$yb + 0.1}]
    set y2 [expr {$yb + 0.4}]
    if {$xtie < $x} {
        rect m1 $xtie $y1 [expr {$x + 0.26}] $y2
    } else {
        rect m1 [expr {$x + 0.47}] $y1 $xtie $y2
    }
}

# dummies centred at xc - u and xc + u, tied to the column's strap on the left and the next one's on
# the right
proc dummies {x0 xc u yb w} {
    global COLW
    dummy [expr {$xc - $u - 0.365}] $yb $w [expr {$x0 + 0.45}]
    dummy [expr {$xc + $u - 0.365}] $yb $w [expr {$x0 + $COLW + 0.05}]
}

# a data row: the QN side's device (drain dN, gate track gN) and the QP side's (drain dP, gate gP),
# one finger each centred 0.5 either side of the centre line, sources inward on the source track src,
# drains outward; dummies at 1.5
proc datarow {x0 xc s yb w src dN dP gN gP} {
    mfinger $xc [expr {-$s}] 0.5 $yb $w $src $dN $gN
    mfinger $xc $s 0.5 $yb $w $src $dP $gP
    dummies $x0 $xc 1.5 $yb $w
}

# ---------------------------------------------------------------------------------------------------
# metal3 straps at xc + side * SD(name), side +1 or -1
proc sx {xc side name} { global SD; expr {$xc + $side * $SD($name)} }
proc strap {x y1 y2} { rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }
proc strapvia {x track} {
    via2 $x [ymid $track]
    use $track $x
}
# a strap from track t1 up to track t2, with its vias
proc riser {x t1 t2} {
    strap $x [expr {[ylo $t1] - 0.05}] [expr {[yhi $t2] + 0.05}]
    strapvia $x $t1
    strapvia $x $t2
}

# ---------------------------------------------------------------------------------------------------
# one latch column at x0, orientation s (+1: QP on the right). kind: plain, nor or and. ckS and ckH:
# the CK tracks of the sensing and holding clock devices (CKP and CKN in a master, the other way round
# in a slave). The links are drawn by the core below; each column records where its straps meet them
proc latch {x0 s kind ckS ckH} {
    global XC COLW YB_A YB_L YB_D YB_E Y_RES VDD_LO SD
    set xc [expr {$x0 + $XC}]

    # VSS strap with ties on the column's left edge, from the bottom rail up to below the VDD rail
    tie $x0 0 [expr {$x0 + 0.5}] [expr {$VDD_LO - 0.3}]

    # CLOCK ROW: the holding device's two fingers of 2 um either side of the sensing device's one (H S H,
    # common centroid about the centre line), fingers at the schematic's 2 um (a 1 um finger is in a
    # narrower model bin and carries a quarter less current), sources on the VSS rail; the holding
    # drains inward to A_t1 (net2), the sensing drain to A_t2 (net1); dummies at 2 um
    mfinger $xc -1 1 $YB_A 2 A_t1 rail $ckH
    mfinger $xc 1 0 $YB_A 2 A_t2 rail $ckS
    mfinger $xc 1 1 $YB_A 2 A_t1 rail $ckH
    dummies $x0 $xc 2 $YB_A 2

    # LATCH PAIR: MH1 (drain QN, gate QP) on the QN side and MH2 (drain QP, gate QN) on the QP side,
    # each two fingers about one shared drain, 0.25 from the centre line, sources on L_t1 (net2),
    # drains outward on the split track L_q; each device's gate contacts joined by a metal1 bar. MH1's
    # bar reaches L_g1 (QP), MH2's L_g2 (QN) over the shield L_sh, the pair's one crossing
    foreach side [list [expr {-$s}] $s] q {N P} g {L_g1 L_g2} {
        set x [expr {$side > 0 ? $xc + 0.25 : $xc - 1.62}]
        nfet2 $x [expr {$YB_L - 0.13}]
        stripe [expr {$x + 0.03}] $YB_L L_t1
        stripe [expr {$x + 0.57}] $YB_L L_q$q
        stripe [expr {$x + 1.11}] $YB_L L_t1
        set bar [expr {$YB_L + 2.16}]
        rect m1 [expr {$x + 0.27}] $bar [expr {$x + 1.10}] [expr {$bar + 0.23}]
        rect m1 [expr {$x + 0.54}] $bar [expr {$x + 0.83}] [expr {[yhi $g] + 0.03}]
        via1 [expr {$x + 0.685}] [ymid $g]
        use $g [expr {$x + 0.685}]
    }
    dummies $x0 $xc 2.265 $YB_L 2
    # the shield between the cross-coupled gate tracks, tied to the column's VSS strap
    rect m2 $x0 [ylo L_sh] [expr {$xc + 1.3}] [yhi L_sh]
    via1 [expr {$x0 + 0.25}] [ymid L_sh]

    # DATA ROWS. kind plain: MS1 (drain QN, gate DP) and MS2 (drain QP, gate DN), 1.5 um, sources net1.
    # nor: lower MB2 (drain n2, gate BN) and MB1 (drain QP, gate BP) from net1; upper MA2 (drain QN,
    # gate AN) and MA1 (drain QP, gate AP) from n2. and: lower MA1 (drain n2, gate AP) and MA2 (drain QP,
    # gate AN) from net1; upper MM1 (drain QN, gate MC5P) and MM2 (drain QP, gate MC5N) from n2; 2 um
    # each gate track runs on to its input strap, on its own side (the links come down to them)
    if {$kind eq "plain"} {
        datarow $x0 $xc $s $YB_D 1.5 D_t1 D_dN D_dP D_gN D_gP
    } else {
        datarow $x0 $xc $s $YB_D 2 D_t1 D_dN D_dP D_gN D_gP
        datarow $x0 $xc $s $YB_E 2 E_t1 E_dN E_dP E_gN E_gP
        use E_gN [sx $xc [expr {-$s}] in2]
        use E_gP [sx $xc $s in2]
    }
    use D_gN [sx $xc [expr {-$s}] in1]
    use D_gP [sx $xc $s in1]

    # STRAPS. the holding tail net2, two straps from the clock row's drains to the latch pair's sources
    foreach side {-1 1} { riser [sx $xc $side net2] A_t1 L_t1 }
    # the sensing tail net1 on the centre line, from the clock row to the (lower) data row's sources
    riser $xc A_t2 D_t1

    # the outputs QN and QP, each on its own side, from the latch pair's drains up to the loads' lower
    # heads; on the way they take the cross-coupled gate tracks and the data rows' drains
    set xqn [sx $xc [expr {-$s}] Q]
    set xqp [sx $xc $s Q]
    set qtop [expr {$Y_RES + 1.4}]
    foreach x [list $xqn $xqp] q {N P} g {L_g2 L_g1} {
        strap $x [expr {[ylo L_qN] - 0.05}] $qtop
        strapvia $x L_q$q
        strapvia $x $g
    }
    if {$kind eq "plain"} {
        strapvia $xqn D_dN
        strapvia $xqp D_dP
    } else {
        # the lower row's QN-side drain is n2: up to the upper row's sources. QP's drain wire there has
        # a twin on QN, a stub of metal2 from the QN strap towards the centre line, so that the halves
        # keep equal wires
        strapvia $xqp D_dP
        riser [sx $xc [expr {-$s}] n2] D_dN E_t1
        stub $xqn [expr {$xc - $s * 1.2}] [ymid D_dN]
        strapvia $xqn E_dN
        strapvia $xqp E_dP
    }

    # LOADS: RN and RP over their own straps, lower heads on the straps (via1 and via2 stacked), upper
    # heads under the VDD rail
    foreach x [list $xqn $xqp] {
        rhigh [expr {$x - 0.345}] $Y_RES 3.5
        set yv [expr {$Y_RES + 0.9}]
        rect m1 [expr {$x - 0.145}] [expr {$yv - 0.16}] [expr {$x + 0.145}] [expr {$yv + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
        rect m2 [expr {$x - 0.17}] [expr {$yv - 0.3}] [expr {$x + 0.17}] [expr {$yv + 0.3}]
        via2 $x $yv
    }

    if {$kind eq "and"} {
        keeper $xc $s
        # the keeper's metal2 to QP has a twin on QN
        stub $xqn [expr {$xc - $s * 1.2}] [expr {$Y_RES + 0.9}]
    }
    tracks
}

# a metal2 stub from a strap at x1 (0.2 beyond its via) to x2 at height y
proc stub {x1 x2 y} {
    set a [expr {$x1 < $x2 ? $x1 - 0.2 : $x2}]
    set b [expr {$x1 < $x2 ? $x2 : $x1 + 0.2}]
    rect m2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    via2 $x1 $y
}

# the AND latch's keeper MK (0.42/1, drain QP, source n2, gate VDD) between the loads, its left stripe
# under the n2 strap (drawn on up from the upper data row), its right stripe on metal2 to the QP strap
# beside RP's lower head; its gate contact straight up to the VDD rail. Drawn for s = +1 (M3)
proc keeper {xc s} {
    global Y_MK VDD_LO SD
    set xn [sx $xc [expr {-$s}] n2]
    set xk [expr {$xn - 0.145}]
    nfet $xk [expr {$Y_MK - 0.13}] 0.42 1
    set yc [expr {$Y_MK + 0.21}]
    # right stripe (x+1.32..1.56) to QP at the stripe's height; the stripes of a 0.42 um finger are
    # short, so the via gets metal1 of its own
    rect m1 [expr {$xk + 1.27}] [expr {$yc - 0.13}] [expr {$xk + 1.61}] [expr {$yc + 0.13}]
    via1 [expr {$xk + 1.44}] $yc
    set xqp [sx $xc $s Q]
    rect m2 [expr {$xk + 1.24}] [expr {$yc - 0.15}] [expr {$xqp + 0.2}] [expr {$yc + 0.15}]
    via2 $xqp $yc
    # left stripe (x+0.03..0.26) drawn on down 0.6 to n2, where the n2 strap ends
    set yn [expr {$yc - 0.55}]
    rect m1 [expr {$xk + 0.03}] [expr {$yn - 0.16}] [expr {$xk + 0.26}] $yc
    via1 [expr {$xk + 0.145}] $yn
    rect m2 [expr {$xn - 0.2}] [expr {$yn - 0.15}] [expr {$xn + 0.2}] [expr {$yn + 0.15}]
    via2 $xn $yn
    strap $xn [yhi E_t1] [expr {$yn + 0.2}]
    rect m1 [expr {$xk + 0.31}] [expr {$Y_MK + 0.58}] [expr {$xk + 1.27}] [expr {$VDD_LO + 0.1}]
}

# ---------------------------------------------------------------------------------------------------
# the core

# ring order, kinds, orientations and clocks. Each link runs from a column's outputs to the next one's
# inputs on the same sides, so the orientation alternates into a plain latch (whose P input drives the
# QN side) and is kept into the NOR latch (whose P input drives the QP side)
set COLS {
    M3 and    1 CKP CKN
    S3 plain -1 CKN CKP
    M1 nor   -1 CKP CKN
    S1 plain  1 CKN CKP
    M2 plain -1 CKP CKN
    S2 plain  1 CKN CKP
}
set k 0
foreach {name kind s ckS ckH} $COLS {
    latch [expr {$k * $COLW}] $s $kind $ckS $ckH
    set X0($name) [expr {$k * $COLW}]
    set S($name) $s
    incr k
}

# the P input of a row drives the QN side in a plain latch and an AND latch, the QP side in the NOR
# latch: the side (from the centre line) of the strap that takes a pair's P half
proc pside {col kind} {
    global S
    expr {$kind eq "nor" ? $S($col) : -$S($col)}
}
proc xc {col} { global X0 XC; expr {$X0($col) + $XC} }
# an output strap's place, and an input strap's (in1 or in2) for the P or N half
proc xout {col half} { global S SD; expr {[xc $col] + ($half eq "P" ? 1 : -1) * $S($col) * $SD(Q)} }
proc xin {col kind in half} {
    global SD
    set p [pside $col $kind]
    expr {[xc $col] + ($half eq "P" ? $p : -$p) * $SD($in)}
}

# an input strap from a link track down to its data row's gate track
proc instrap {x t g} {
    strap $x [expr {[ylo $g] - 0.05}] [expr {[yhi $t] + 0.05}]
    via2 $x [ymid $t]
    via2 $x [ymid $g]
}

# T1 and T4: each column's output to the next one's first input, the halves apart by the shield T1s
# or T4s, which reaches the tie strap between the two columns. A column's inputs lie inside its
# outputs, so consecutive links overlap there: they alternate between the pairs T1 and T4
set RING {M3 S3 M1 S1 M2 S2}
set KIND {M3 and S3 plain M1 nor S1 plain M2 plain S2 plain}
for {set k 0} {$k < 5} {incr k} {
    set a [lindex $RING $k]
    set b [lindex $RING [expr {$k + 1}]]
    set kb [dict get $KIND $b]
    set xp1 [xout $a P]; set xn1 [xout $a N]
    set xp2 [xin $b $kb in1 P]; set xn2 [xin $b $kb in1 N]
    set T [expr {$k % 2 ? "T4" : "T1"}]
    if {$xp2 > $xn2} { set tp ${T}b; set tn ${T}a } else { set tp ${T}a; set tn ${T}b }
    foreach x1 [list $xp1 $xn1] x2 [list $xp2 $xn2] t [list $tp $tn] {
        track $t [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}]
        via2 $x1 [ymid $t]
    }
    # the input straps down to the lower data row's gate tracks (P on the P input's side)
    instrap $xp2 $tp D_g[expr {[pside $b $kb] * $S($b) > 0 ? "P" : "N"}]
    instrap $xn2 $tn D_g[expr {[pside $b $kb] * $S($b) > 0 ? "N" : "P"}]
    # the shield over the span that both halves share, to the tie strap at the columns' boundary
    set lo [expr {max(min($xp1, $xp2), min($xn1, $xn2)) - 0.2}]
    set hi [expr {min(max($xp1, $xp2), max($xn1, $xn2)) + 0.2}]
    set xt [expr {$X0($b) + 0.25}]
    track ${T}s [expr {min($lo, $xt - 0.2)}] [expr {max($hi, $xt + 0.2)}]
    via1 $xt [ymid ${T}s]
}

# T2: Q2 from S2 back to M1's second input and M3's first, and out at the right edge, the halves apart
# by the shield T2s the whole width
set Q2P [xout S2 P]
set Q2N [xout S2 N]
set taps [list [xin M3 and in1 P] [xin M3 and in1 N] [xin M1 nor in2 P] [xin M1 nor in2 N]]
set x2lo [expr {min([lindex $taps 0], [lindex $taps 1]) - 0.2}]
track T2a $x2lo $WIDTH
track T2b $x2lo $WIDTH
track T2s 0 $WIDTH
via2 $Q2P [ymid T2a]
via2 $Q2N [ymid T2b]
# each tap's strap goes down from its track: the P half's from T2a (the lower), the N half's from T2b
instrap [xin M3 and in1 P] T2a D_gN
instrap [xin M3 and in1 N] T2b D_gP
instrap [xin M1 nor in2 P] T2a [expr {$S(M1) * [pside M1 nor] > 0 ? "E_gP" : "E_gN"}]
instrap [xin M1 nor in2 N] T2b [expr {$S(M1) * [pside M1 nor] > 0 ? "E_gN" : "E_gP"}]

# T3: MC5 from the port to M3's second input (a CMOS pair, settled long before it is sampled)
track T3a 0 [expr {[xin M3 and in2 P] + 0.2}]
track T3b 0 [expr {[xin M3 and in2 N] + 0.2}]
instrap [xin M3 and in2 P] T3a E_gN
instrap [xin M3 and in2 N] T3b E_gP

# GUARD RING: substrate ties all round, the bottom row being the VSS rail of the clock rows' sources
tie 0 0 $WIDTH 0.5
tie 0 $TOP_LO $WIDTH $TOP_HI
tie 0 0.5 0.5 $TOP_LO
tie [expr {$WIDTH - 0.5}] 0.5 $WIDTH $TOP_LO

# VDD rail over the loads' upper heads, inside the ring
rect m1 0.7 $VDD_LO [expr {$WIDTH - 0.7}] $VDD_HI

# CKP and CKN the whole width with a VSS shield between them and on their other sides; the shields
# are tied to every column's VSS strap and to the ring
foreach t {CKP CKN} { track $t 0 [expr {$WIDTH - 0.6}] }
foreach t {shield1 shieldm shield2 T2s} { track $t 0 $WIDTH }
for {set k 0} {$k <= $NCOL} {incr k} {
    set xs [expr {$k == $NCOL ? $WIDTH - 0.25 : $k * $COLW + 0.25}]
    foreach t {shield1 shieldm shield2 T2s} { via1 $xs [ymid $t] }
}

# PORTS, labelled on metal in the top cell, in the schematic's order
set QX [expr {$WIDTH - 0.3}]
pin VDD  m1 1.0 $VDD_LO 2.0 $VDD_HI 1
pin VSS  m1 1.0 0 2.0 0.5 2
pin CKP  m2 0 [ylo CKP] 0.3 [yhi CKP] 3
pin CKN  m2 0 [ylo CKN] 0.3 [yhi CKN] 4
pin MC5P m2 0 [ylo T3a] 0.3 [yhi T3a] 5
pin MC5N m2 0 [ylo T3b] 0.3 [yhi T3b] 6
pin Q2P  m2 $QX [ylo T2a] $WIDTH [yhi T2a] 7
pin Q2N  m2 $QX [ylo T2b] $WIDTH [yhi T2b] 8

# inner nets labelled (not ports), so that benches can set and probe them by the schematic's names:
# each column's output on its QP and QN straps
foreach {name net} {M3 M3 S3 Q3 M1 M1 S1 Q1 M2 M2} {
    foreach h {P N} {
        set x [xout $name $h]
        box [expr {$x - 0.17}]um [ylo L_g1]um [expr {$x + 0.17}]um [yhi L_g1]um
        label $net$h c m3
    }
}

select top cell
gds write div45.gds
puts "div45: $ndev devices, written to [pwd]/div45.gds"
quit -noprompt
