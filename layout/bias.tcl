# bias: the reference mirrors, replicas and power-down logic of Husdiv, drawn with the kit's generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
#
# writes build/layout/bias.gds. From the bottom:
#   the MIM row      C1 (VBN), C2 (VBCK) and CT (T), their VSS bottom plates tied up to the rail
#   the VSS rail     substrate ties the whole width
#   channel N        metal2 lanes for the NMOS sources and drains
#   the NMOS row     PD inverter, wake and hold logic, MCN beside the VBN mirror (dummy M2A M2B M1
#                    M2D M2C dummy, common centroid), MCK beside M6 (dummy M6 dummy), MCC beside M7
#                    (dummy M7 dummy), then R1, RS and R2
#   channel G1       metal2 lanes for the NMOS gates and the resistors' upper heads
#   channel G2       metal2 lanes for the PMOS gates
#   the PMOS row     in one N-well: the logic PMOS, MCP beside the mirror, then M3, M4 and M5
#                    interleaved in common centroid between two dummies
#   channel P        metal2 lanes for the PMOS drains
#   the VDD rail     N-well ties the whole width
# Sources and drains are the generators' metal1 stripes, drawn on down (NMOS) or up (PMOS) to their
# net's lane; gate contacts go to the gate channels. A net in more than one channel is joined by one
# vertical metal3 strap. Every port is a lane or a rail that reaches the left edge. Units are um.

set root [pwd]          ;# run from the repository's top, as make does
set out build/layout
file mkdir $out
cd $out
drc off
snap internal
load bias
select top cell

# ---------------------------------------------------------------------------------------------------
# drawing primitives: rect, via1, via2, tie, ntie, gendev and pin from layout/prims.tcl

source [file join $root layout prims.tcl]

# a via3 centred at (x, y), with its metal3 and metal4
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}


# ---------------------------------------------------------------------------------------------------
# the floor plan: channels of metal2 lanes (0.3 high, 0.5 apart), the rows between them

# the nets of each channel, lowest lane first
array set NETS {
    N  {PDB K h1 HOLD T TB VBN pg net1 net2 IREF VBCK VCMI net3}
    G1 {PD VCMI K VBN T TB PDB IREF VBCK net4 net3}
    G2 {PD VCMI PDB T TB pg}
    P  {PDB k1 K T TB HOLD pg net4 VBCK VCMI}
}
set VSS_HI 0.5                          ;# VSS rail 0 .. 0.5
array set BASE {N 0.9}                  ;# lowest lane of each channel
set YN [expr {$BASE(N) + 0.5 * [llength $NETS(N)] + 0.4}]     ;# NMOS diffusion base
set BASE(G1) [expr {$YN + 5.0 + 0.39 + 0.5}]                   ;# over the 5 um mirror's gate contacts
set BASE(G2) [expr {$BASE(G1) + 0.5 * [llength $NETS(G1)] + 0.3}]
set YP [expr {$BASE(G2) + 0.5 * [llength $NETS(G2)] + 0.6}]    ;# PMOS diffusion base, gate contacts under it
set BASE(P) [expr {$YP + 8.0 + 0.5}]
set VDD_LO [expr {$BASE(P) + 0.5 * [llength $NETS(P)] + 0.4}]  ;# VDD rail, 0.5 high
set VDD_HI [expr {$VDD_LO + 0.5}]
set CAP_TOP -2.2                         ;# the MIM row's cells end here, under the VSS rail

proc lane_lo {ch net} {
    global NETS BASE
    set k [lsearch -exact $NETS($ch) $net]
    if {$k < 0} { error "no lane for $net in channel $ch" }
    expr {$BASE($ch) + 0.5 * $k}
}
proc lane_c {ch net} { expr {[lane_lo $ch $net] + 0.15} }
proc lane_hi {ch net} { expr {[lane_lo $ch $net] + 0.3} }

# each lane spans the vias on it (0.2 beyond); drawn once everything is placed
proc use {ch net x} { global SPAN; lappend SPAN($ch,$net) $x }
proc lanes {} {
    global SPAN
    foreach key [array names SPAN] {
        lassign [split $key ,] ch net
        set xs [lsort -real $SPAN($key)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [lane_lo $ch $net] [expr {[lindex $xs end] + 0.2}] [lane_hi $ch $net]
    }
}

# ---------------------------------------------------------------------------------------------------
# wiring of one terminal

# an NMOS stripe (left edge xs) down to its lane in N, or to the VSS rail
proc sd_down {xs net} {
    global YN
    set xc [expr {$xs + 0.115}]
    if {$net eq "VSS"} {
        rect m1 $xs 0.3 [expr {$xs + 0.23}] [expr {$YN + 0.05}]
        return
    }
    rect m1 $xs [expr {[lane_lo N $net] - 0.03}] [expr {$xs + 0.23}] [expr {$YN + 0.05}]
    via1 $xc [lane_c N $net]
    use N $net $xc
}
# a PMOS stripe (left edge xs, diffusion w high) up to its lane in P, or to the VDD rail
proc sd_up {xs w net} {
    global YP VDD_LO
    set xc [expr {$xs + 0.115}]
    set y0 [expr {$YP + $w - 0.05}]
    if {$net eq "VDD"} {
        rect m1 $xs $y0 [expr {$xs + 0.23}] [expr {$VDD_LO + 0.3}]
        return
    }
    rect m1 $xs $y0 [expr {$xs + 0.23}] [expr {[lane_hi P $net] + 0.03}]
    via1 $xc [lane_c P $net]
    use P $net $xc
}
# a gate contact centred at xc: NMOS up from its pad (top at ytop) to G1, PMOS down (bottom at ybot) to G2
proc gate_up {xc ytop net} {
    rect m1 [expr {$xc - 0.145}] [expr {$ytop - 0.1}] [expr {$xc + 0.145}] [expr {[lane_hi G1 $net] + 0.03}]
    via1 $xc [lane_c G1 $net]
    use G1 $net $xc
}
proc gate_down {xc ybot net} {
    rect m1 [expr {$xc - 0.145}] [expr {[lane_lo G2 $net] - 0.03}] [expr {$xc + 0.145}] [expr {$ybot + 0.1}]
    via1 $xc [lane_c G2 $net]
    use G2 $net $xc
}

# ---------------------------------------------------------------------------------------------------
# devices. Each is one generator cell placed by its diffusion's lower left corner (xd); the stripes of
# finger i start at xd + 0.03 + i (l + 0.29), its gate contact is centred at xd + 0.29 + l/2 + i (l + 0.29).
# Every device keeps the schematic's finger width and length (the kit's model bins)

# an NMOS of one finger at xd: stripes to nets left and right, gate to net gate; returns its right edge
proc nmos {xd w l left right gate} {
    global YN
    gendev sky130_fd_pr__nfet_01v8 m $xd [expr {$YN - 0.13}] [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    sd_down [expr {$xd + 0.03}] $left
    sd_down [expr {$xd + 0.32 + $l}] $right
    gate_up [expr {$xd + 0.29 + $l / 2.0}] [expr {$YN + $w + 0.39}] $gate
    expr {$xd + $l + 0.58}
}
# an NMOS dummy: stripes to the VSS rail; its gate joined to them on metal1 (gate VSS), or else drawn
# to the lane of the net named
proc ndummy {xd w l gate} {
    global YN
    gendev sky130_fd_pr__nfet_01v8 m $xd [expr {$YN - 0.13}] [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    sd_down [expr {$xd + 0.03}] VSS
    sd_down [expr {$xd + 0.32 + $l}] VSS
    if {$gate eq "VSS"} {
        rect m1 [expr {$xd + 0.03}] [expr {$YN + $w - 0.3}] [expr {$xd + $l + 0.55}] [expr {$YN + $w + 0.39}]
    } else {
        gate_up [expr {$xd + 0.29 + $l / 2.0}] [expr {$YN + $w + 0.39}] $gate
    }
    expr {$xd + $l + 0.58}
}
# a PMOS of nf fingers at xd: stripes to the nets of sds (nf + 1 of them), gates to net gate ("" for a
# gate wired by the caller); returns its right edge
proc pmos {xd w l sds gate} {
    global YP
    set nf [expr {[llength $sds] - 1}]
    gendev sky130_fd_pr__pfet_01v8 m [expr {$xd - 0.18}] [expr {$YP - 0.5}] [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1]
    set i 0
    foreach net $sds {
        sd_up [expr {$xd + 0.03 + $i * ($l + 0.29)}] $w $net
        incr i
    }
    if {$gate ne ""} {
        for {set i 0} {$i < $nf} {incr i} {
            gate_down [expr {$xd + 0.29 + $l / 2.0 + $i * ($l + 0.29)}] [expr {$YP - 0.435}] $gate
        }
    }
    expr {$xd + $nf * ($l + 0.29) + 0.29}
}
# a PMOS dummy of one finger: stripes to the VDD rail, its gate joined to them under the diffusion
proc pdummy {xd w l} {
    global YP
    gendev sky130_fd_pr__pfet_01v8 m [expr {$xd - 0.18}] [expr {$YP - 0.5}] [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    sd_up [expr {$xd + 0.03}] $w VDD
    sd_up [expr {$xd + 0.32 + $l}] $w VDD
    rect m1 [expr {$xd + 0.03}] [expr {$YP - 0.435}] [expr {$xd + $l + 0.55}] [expr {$YP + 0.3}]
    expr {$xd + $l + 0.58}
}
# a res_high_po of 0.35 um, its lower end at (x, yb): the lower head to the lane of net lo in N (or to the
# VSS rail), the upper head to the lane of net hi in G1; each head's metal1 is drawn on away from the body
proc res {x yb l lo hi} {
    gendev sky130_fd_pr__res_high_po_0p35 r $x $yb [list l $l nx 1 m 1 guard 0]
    set xc [expr {$x + 0.175}]
    set h [expr {$l + 4.16}]
    if {$lo eq "VSS"} {
        rect m1 [expr {$xc - 0.13}] 0.3 [expr {$xc + 0.13}] [expr {$yb + 0.5}]
    } else {
        set c [lane_c N $lo]
        if {$c > $yb + 1.95} { error "res: lane $lo over the lower head" }
        if {$c < $yb + 0.2} { rect m1 [expr {$xc - 0.13}] [expr {$c - 0.16}] [expr {$xc + 0.13}] [expr {$yb + 0.5}] }
        via1 $xc $c
        use N $lo $xc
    }
    set c [lane_c G1 $hi]
    set top [expr {$yb + $h}]
    if {$c < $top - 1.95} { error "res: lane $hi under the upper head" }
    if {$c > $top - 0.2} { rect m1 [expr {$xc - 0.13}] [expr {$top - 0.5}] [expr {$xc + 0.13}] [expr {$c + 0.16}] }
    via1 $xc $c
    use G1 $hi $xc
    expr {$x + 0.35}
}

# a MIM cap (cap_mim_m3_1, w x l) whose cell has its lower left at x and its top at CAP_TOP. Its top plate
# (metal4) is drawn up to a via3 under the VSS rail at xs, where the net's strap starts; its bottom plate
# (metal3) goes up at xv to a via2 and a via1 on the VSS rail
proc mim {x w l xs xv} {
    global CAP_TOP
    set yb [expr {$CAP_TOP - $l - 0.4}]
    gendev sky130_fd_pr__cap_mim_m3_1 c $x $yb [list w $w l $l nx 1 ny 1 m 1]
    set yv [expr {$CAP_TOP + 1.7}]       ;# its metal3 1.34 from the cap (capm.11)
    rect m4 [expr {$xs - 0.25}] [expr {$CAP_TOP - 0.8}] [expr {$xs + 0.25}] $yv
    via3 $xs $yv
    rect m3 [expr {$xv - 0.3}] [expr {$CAP_TOP - 0.2}] [expr {$xv + 0.3}] 0.42
    via2 $xv 0.25
    rect m2 [expr {$xv - 0.2}] 0.1 [expr {$xv + 0.8}] 0.4
    via1 [expr {$xv + 0.6}] 0.25
    expr {$x + $w + 1.86}
}

# a net's metal3 strap at x: a via2 on each of its lanes, from the lowest to the highest (from y0 if
# given: a cap's via3)
proc strap {net x {y0 ""}} {
    global SPAN
    set ys {}
    if {$y0 ne ""} { lappend ys $y0 }
    foreach ch {N G1 G2 P} {
        if {[info exists SPAN($ch,$net)]} {
            via2 $x [lane_c $ch $net]
            use $ch $net $x
            lappend ys [lane_c $ch $net]
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# ---------------------------------------------------------------------------------------------------
# THE NMOS ROW

set x 1.0
# PD inverter (MNI), the start-up NOR (MK3, MK4) and kick (MK), the wake timer's sink (MT2, a fifth of
# M1) and inverter (MT4), the hold NAND (MH3 over MH4)
set x [nmos $x 0.5 0.15 VSS PDB PD];        set x [expr {$x + 0.4}]   ;# MNI
set x [nmos $x 1 0.15 K VSS VCMI];          set x [expr {$x + 0.4}]   ;# MK3
set x [nmos $x 1 0.15 VSS K PD];            set x [expr {$x + 0.4}]   ;# MK4
set x [nmos $x 1 0.5 pg VSS K];             set x [expr {$x + 0.4}]   ;# MK
set x [nmos $x 1 0.5 T VSS VBN];            set x [expr {$x + 0.4}]   ;# MT2
set x [nmos $x 0.5 0.15 VSS TB T];          set x [expr {$x + 0.4}]   ;# MT4
set x [nmos $x 1 0.15 HOLD h1 TB];          set x [expr {$x + 0.4}]   ;# MH3
set x [nmos $x 1 0.15 h1 VSS PDB];          set x [expr {$x + 0.8}]   ;# MH4
# MCN, the VBN clamp (two fingers of 2 um, drains inward), beside the VBN mirror
set x [nmos $x 2 0.15 VSS VBN PD];          set x [expr {$x + 0.35}]
set x [nmos $x 2 0.15 VBN VSS PD];          set x [expr {$x + 0.8}]
# THE VBN MIRROR: the IREF diode M1 in the middle of the two stacks, upper halves (M2A, M2C) outside,
# lower halves (M2B, M2D) beside M1, mirrored about M1's centre; a dummy at each end
set x [ndummy $x 5 0.5 VSS];                set x [expr {$x + 0.35}]
set x [nmos $x 5 0.5 pg net1 VBN];          set x [expr {$x + 0.35}]  ;# M2A
set x [nmos $x 5 0.5 net1 VSS VBN];         set x [expr {$x + 0.35}]  ;# M2B
set x [nmos $x 5 0.5 VSS IREF IREF];        set x [expr {$x + 0.35}]  ;# M1
set x [nmos $x 5 0.5 VSS net2 VBN];         set x [expr {$x + 0.35}]  ;# M2D
set x [nmos $x 5 0.5 net2 pg VBN];          set x [expr {$x + 0.35}]  ;# M2C
set x [ndummy $x 5 0.5 VSS];                set x [expr {$x + 0.8}]
# MCK beside the clock replica M6 (one 2 um finger as div45's clock devices, a dummy each side)
set x [nmos $x 1 0.15 VBCK VSS PD];         set x [expr {$x + 0.8}]
set x [ndummy $x 2 0.15 VSS];               set x [expr {$x + 0.3}]
set x [nmos $x 2 0.15 VBCK VSS VBCK];       set x [expr {$x + 0.3}]   ;# M6
set x [ndummy $x 2 0.15 VSS];               set x [expr {$x + 0.8}]
# MCC beside the input-pair replica M7 (one 2.8 um finger, a dummy each side), its source to R2
set x [nmos $x 1 0.15 VCMI VSS PD];         set x [expr {$x + 0.8}]
set x [ndummy $x 2.8 0.15 VSS];             set x [expr {$x + 0.3}]
set x [nmos $x 2.8 0.15 VCMI net3 VCMI];    set x [expr {$x + 0.3}]   ;# M7
set x [ndummy $x 2.8 0.15 VSS];             set x [expr {$x + 1.5}]
# R1 (VBN filter, IREF to VBN), RS (M3's drain to the gate line), R2 (M7's source to VSS)
set x [res $x [expr {[lane_c N IREF] - 1.0}] 2 IREF VBN];   set x [expr {$x + 1.6}]
set x [res $x [expr {[lane_c N pg] - 1.0}] 10 pg net4];     set x [expr {$x + 1.6}]
set x [res $x 1.0 6 VSS net3]
set XN_END $x

# ---------------------------------------------------------------------------------------------------
# THE PMOS ROW

set x 1.0
set x [pmos $x 1 0.15 {VDD PDB} PD];        set x [expr {$x + 0.4}]   ;# MPI
set x [pmos $x 0.42 1 {VDD k1} VCMI];       set x [expr {$x + 0.4}]   ;# MK1
set x [pmos $x 0.42 1 {k1 K} PD];           set x [expr {$x + 0.4}]   ;# MK2
set x [pmos $x 1 0.15 {VDD T} PDB];         set x [expr {$x + 0.4}]   ;# MT1
set x [pmos $x 1 0.15 {VDD TB} T];          set x [expr {$x + 0.4}]   ;# MT3
set x [pmos $x 1 0.15 {VDD HOLD} TB];       set x [expr {$x + 0.4}]   ;# MH1
set x [pmos $x 1 0.15 {HOLD VDD} PDB];      set x [expr {$x + 0.8}]   ;# MH2
# MCP, the gate line's pull-up, beside the mirror
set x [pmos $x 1 0.15 {VDD pg} PDB];        set x [expr {$x + 0.8}]

# THE PMOS MIRROR, L = 1 in 8 um fingers: units of two fingers about one drain (A: M3 to net4, B: M4 to
# VBCK, C: M5 to VCMI), the odd fingers single (b: M4, c: M5). Mirrored about the single c:
#   dummy A B C A B C b c b C B A C B A dummy
# so that each device's centroid is the row's centre; M3 8 fingers, M4 8 + 2, M5 8 + 1. All gates are
# the line pg, joined under the row by one metal1 bar
set x [pdummy $x 8 1];                      set x [expr {$x + 0.35}]
set XBAR0 [expr {$x + 0.29}]
array set UNIT {A net4 B VBCK C VCMI}
foreach u {A B C A B C b c b C B A C B A} side {l l l l l l l c r r r r r r r} {
    switch -- $u {
        b { set sds [expr {$side eq "l" ? {VDD VBCK} : {VBCK VDD}}] }
        c { set sds {VDD VCMI} }
        default { set sds [list VDD $UNIT($u) VDD] }
    }
    set xu $x
    set x [pmos $x 8 1 $sds ""]
    set XBAR1 [expr {$x - 0.29}]
    # the gate bar's stub to G2 at the unit's first gate
    gate_down [expr {$xu + 0.79}] [expr {$YP - 0.435}] pg
    set x [expr {$x + 0.35}]
}
rect m1 $XBAR0 [expr {$YP - 0.435}] $XBAR1 [expr {$YP - 0.205}]
set x [pdummy $x 8 1]
set XP_END $x

# ---------------------------------------------------------------------------------------------------
# THE MIM ROW: C1 (VBN) and C2 (VBCK), 20 x 20 um, and CT (T), 15 x 15 um

set xc 0
set xc [mim $xc 20 20 9.6 15.0];            set xc [expr {$xc + 1.6}]
set xb2 $xc
set xc [mim $xc 20 20 [expr {$xb2 + 7.0}] [expr {$xb2 + 15.0}]];   set xc [expr {$xc + 1.6}]
set xbt $xc
set xc [mim $xc 15 15 [expr {$xbt + 4.0}] [expr {$xbt + 11.0}]]

set WIDTH [expr {max($XN_END, $XP_END, $xc) + 1.0}]

# ---------------------------------------------------------------------------------------------------
# PORTS' lanes reach the left edge (before the straps, so that a port's lane is always strapped)
foreach {ch net} {N IREF G1 PD N VBN N VBCK N VCMI N HOLD} { use $ch $net 0.2 }

# STRAPS (metal3), one a net, left of the mirrors; the caps' nets over their caps

set CAPY [expr {$CAP_TOP + 1.7}]
set sx 1.4
foreach net {PD PDB K HOLD TB VCMI net3 IREF pg net4} {
    strap $net $sx
    set sx [expr {$sx + 0.8}]
}
strap VBN 9.6 $CAPY
strap VBCK [expr {$xb2 + 7.0}] $CAPY
strap T [expr {$xbt + 4.0}] $CAPY

lanes

# ---------------------------------------------------------------------------------------------------
# RAILS AND WELL: substrate ties along the bottom (the VSS rail), one N-well over the PMOS row and its
# channel with N-well ties along the top (the VDD rail)

tie 0 0 $WIDTH $VSS_HI
rect nwell 0 [expr {$YP - 0.5}] $WIDTH [expr {$VDD_HI + 0.3}]
ntie 0.3 $VDD_LO [expr {$WIDTH - 0.3}] $VDD_HI
rect m1 0 $VDD_LO $WIDTH $VDD_HI

# PORTS, in the schematic's order
proc lanepin {name ch n} { pin $name m2 0 [lane_lo $ch $name] 0.3 [lane_hi $ch $name] $n }
pin VDD m1 0 $VDD_LO 1.0 $VDD_HI 1
pin VSS m1 0 0 1.0 $VSS_HI 2
lanepin IREF N 3
lanepin PD G1 4
lanepin VBN N 5
lanepin VBCK N 6
lanepin VCMI N 7
lanepin HOLD N 8

# inner nets labelled by the schematic's names, for probes
foreach {ch net} {N pg N net1 N net2 N net3 P net4 N PDB N K N T N TB N h1 P k1} {
    global SPAN
    set xs [lsort -real $SPAN($ch,$net)]
    set x [lindex $xs 0]
    box [expr {$x - 0.1}]um [lane_lo $ch $net]um [expr {$x + 0.1}]um [lane_hi $ch $net]um
    label $net c m2
}

select top cell
gds write bias.gds
puts "bias: $ndev devices, [format %.1f $WIDTH] x [format %.1f [expr {$VDD_HI + 0.3 - $CAP_TOP + 20.4}]] um, written to [pwd]/bias.gds"
quit -noprompt
