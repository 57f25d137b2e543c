# sa_latch: the drawn StrongARM latch with its SR latch (IHP SG13G2, sg13_lv), from
# spice/sa_latch.sp. Magic in batch (make build/layout/sa_latch.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sa_latch.tcl
# Writes build/layout/sa_latch.gds and its LEF abstract. Every device is one of the kit's
# generators; every wire is a box computed here from the devices' positions: M1 taps and source
# drops, M2 stripes and gate jogs, M3 tracks along the rows, M4 straps between the rows.
#
# Floorplan, bottom to top, mirror-symmetric about x = 0 (inp side left, inn side right):
#   row A  tail switch XM7, on the axis                                   (NMOS)
#   row B  input pair  D A B B A B A A B D                                (NMOS)
#   row C  XM3 | XM4, cross-coupled NMOS                                  (NMOS)
#   row D  XMr3 XMr1 XM5 | XM6 XMr2 XMr4, cross-coupled PMOS and resets   (PMOS, n-well)
#   row E  XMia_p XMb1 XMb2 | XMa2 XMa1 XMib_p, inverters and NOR pair    (PMOS, same n-well)
#   row F  XMia_n XMb3 XMb4 | XMa4 XMa3 XMib_n                            (NMOS)
# A = XM1 (inp, drain x1), B = XM2 (inn, drain x2), 2-finger units with the drain on the middle
# stripe; D = dummies (gate, source and drain on vss). Row B's order is its own mirror image
# with A and B exchanged and puts both centroids on the axis, so that the x1 and x2 tracks (and
# the inp and inn tracks) are mirror images of equal length. Every device of the left half has
# its mirror image in the right half (flipped), and each pair of nets (x1/x2, an/ap, sset/sres,
# qb/q) is drawn as mirror images: M4 straps at -x and +x, tracks of mirrored extent; only the
# cross-couplings (an to the right gates, ap to the left ones, likewise q/qb) need two track
# heights. The inverters and the NOR pair sit two rows beyond the cross-coupled pair.

# ---------------- device sizes: keep equal to spice/sa_latch.sp ----------------
# MOS: {w of one finger (um), l (um), fingers}; the schematic's w is fingers x finger w.
set XM1  {5   0.5  8}    ;# input pair, inp side 40u/0.5u ng=8: four 2-finger units
set XM2  {5   0.5  8}    ;# input pair, inn side 40u/0.5u ng=8
set XM7  {2   0.5  1}    ;# tail switch 2u/0.5u
set XM3  {4   1    1}    ;# cross-coupled NMOS 4u/1u (XM3, XM4)
set XM5  {2   0.5  1}    ;# cross-coupled PMOS 2u/0.5u (XM5, XM6)
set XMR  {1   0.13 1}    ;# reset PMOS 1u/0.13u (XMr1..XMr4)
set XINP {0.5 0.13 1}    ;# an/ap inverters, PMOS 0.5u/0.13u
set XINN {0.5 0.13 1}    ;# an/ap inverters, NMOS 0.5u/0.13u
set XNP  {2   0.13 1}    ;# NOR pair PMOS 2u/0.13u (series pairs XMa1/XMa2, XMb1/XMb2)
set XNN  {0.5 0.13 1}    ;# NOR pair NMOS 0.5u/0.13u
if {[lindex $XM1 2] != 8 || [lindex $XM2 2] != 8} { error "sa_latch.tcl: row B draws 8 fingers a side" }

set OUT [expr {[info exists ::env(SAL_GDS)] ? $::env(SAL_GDS) : "build/layout/sa_latch.gds"}]

source [file join [file dirname [info script]] prims.tcl]

load sa_latch -quiet
set GAP 0.6
set GAPP 0.5
set TK 0.8           ;# track pitch over an active area
set TG 0.6           ;# gate track pitch

# The 0.5u devices at l = 0.13 um: the generator's via1 on the gate contact comes 0.1 um from the
# stripes' own M2 (M2.b), so these are placed with viagate 0 (a generator key that `mos` passes
# on) and their gate jog starts with M1 up to a via1 clear of the stripes; a source drop stops
# 0.25 um into the active area (the gate contact's M1 is close above it) and a dropped
# stripe gets an M2 tail below the active area (its own M2 is under M2.d's area).
proc g2tn {u y} {
    global G YG NF
    set xs {}
    for {set k 0} {$k < $NF($u)} {incr k} {
        set yv [expr {$YG($u) + 0.4}]
        vw metal1 $G($u,$k) [expr {$YG($u) - 0.08}] $yv 0.38
        via 1 $G($u,$k) $yv
        vw metal2 $G($u,$k) $yv [expr {$y + 0.15}]
        via 2 $G($u,$k) $y
        lappend xs $G($u,$k)
    }
    hw metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
proc droptap {u idx ytap} {
    global S YA
    foreach i $idx {
        vw metal1 $S($u,$i) [expr {$ytap + 0.1}] [expr {$YA($u) + 0.25}]
        vw metal2 $S($u,$i) [expr {$YA($u) - 0.4}] [expr {$YA($u) + 0.3}] 0.2
    }
}

# a cross-coupled pair's gates: un's gate track at yn strapped to an (x = -xa), up's at yp to ap
proc crossgates {un yn up yp} {
    global G xa
    g2t $un $yn; g2t $up $yp
    hw metal3 $yn [expr {-$xa}] $G($un,0)
    hw metal3 $yp $G($up,0) $xa
    via 3 [expr {-$xa}] $yn
    via 3 $xa $yp
}

# a device of the left half at x (box's left edge) and its mirror image on the right
proc mirror {type nl nr x y dev args} {
    set w [mos $nl $type $x $y $dev 0 {*}$args]
    mos $nr $type [expr {-$x - $w}] $y $dev 1 {*}$args
    return $w
}

# ---------------- row A: tail switch on the axis ----------------
set yA 0.0
set wM7 [mos_width n $XM7]
mos M7 n [expr {-$wM7 / 2.0}] $yA $XM7
set yaA $YA(M7)
set tA [expr {$yaA + 0.5}]                              ;# tl (drain)
set gA [expr {$yaA + [lindex $XM7 0] + 0.9}]            ;# clk

# ---------------- row B: input pair D A B B A B A A B D ----------------
set yB [expr {$gA + 1.4}]
set uP [list [lindex $XM1 0] [lindex $XM1 1] 2]
set uN [list [lindex $XM2 0] [lindex $XM2 1] 2]
set dP [list [lindex $XM1 0] [lindex $XM1 1] 1]
set pair [list [list DB1 $dP 0] [list M1a $uP] [list M2a $uN] [list M2b $uN] [list M1b $uP] \
    [list M2c $uN] [list M1c $uP] [list M1d $uP] [list M2d $uN] [list DB2 $dP 1]]
set wB [span n $pair]
lay n [expr {-$wB / 2.0}] $yB $pair
set yaB $YA(M1a)
# x1 and x2 between two tl tracks, which shield them from the clk track below and the gate
# tracks above: each sees one tl track and the other drain track
set tB0 [expr {$yaB + 0.7}]          ;# tl
set tB1 [expr {$tB0 + $TK}]          ;# x1
set tB2 [expr {$tB1 + $TK}]          ;# x2
set tB3 [expr {$tB2 + $TK}]          ;# tl
set gB  [expr {$yaB + [lindex $XM1 0] + 0.9}]           ;# inp
set gB1 [expr {$gB + $TG}]                              ;# inn
set A {M1a M1b M1c M1d}; set B {M2a M2b M2c M2d}
# the x1 / x2 straps stand on the drains of the outermost A and B units (mirror images)
set xs [expr {-$S(M1a,1)}]
if {abs($S(M2d,1) - $xs) > 0.003} { error "sa_latch.tcl: row B is not mirror-symmetric" }
set xa [expr {$xs - ([lindex $XM3 1] + 0.38)}]          ;# an / ap straps: XM3 / XM4 drains
set xclk [expr {$xs + 1.0}]                             ;# clk straps, outside x1 / x2

# ---------------- row C: XM3 | XM4 ----------------
set yC [expr {$gB1 + 1.4}]
# XM3's source stripe (x1) right under the x1 strap, its drain (an) under the an strap
mirror n M3 M4 [expr {-$xs - 0.15}] $yC $XM3
set yaC $YA(M3)
set tC0 [expr {$yaC + 0.7}]
set gC0 [expr {$yaC + [lindex $XM3 0] + 0.9}]           ;# an to XM4's gate
set gC1 [expr {$gC0 + $TG}]                             ;# ap to XM3's gate

# ---------------- row D: XMr3 XMr1 XM5 | XM6 XMr2 XMr4 ----------------
set yD [expr {$gC1 + 2.2}]
set pw [expr {[lindex $XMR 1] + 0.38}]
# XMr3's drain (stripe 1) under the x1 strap, XMr1's drain (stripe 0) under the an strap
mirror p Mr3 Mr4 [expr {-$xs - 0.46 - $pw}] $yD $XMR
mirror p Mr1 Mr2 [expr {-$xa - 0.46}] $yD $XMR
mirror p M5 M6 [expr {[lindex $XR(Mr1) 1] + $GAPP}] $yD $XM5
set yaD $YA(M5)
set tD0 [expr {$yaD + 0.3}]
# the clk track between the an and ap crossings, each 0.6 um from it
set gD0 [expr {$yaD + [maxw $XM5 $XMR] + 0.9}]          ;# an to XM6's gate
set gD1 [expr {$gD0 + $TG}]                             ;# clk
set gD2 [expr {$gD1 + $TG}]                             ;# ap to XM5's gate

# ---------------- row E: XMia_p XMb1 XMb2 | XMa2 XMa1 XMib_p ----------------
set yE [expr {$gD2 + 1.4}]
set xE0 [expr {-$xa + 0.9}]
set wIP [mirror p Mia_p Mib_p $xE0 $yE $XINP viagate 0]
set xE1 [expr {$xE0 + $wIP + $GAPP}]
set wNP [mirror p Mb1 Ma1 $xE1 $yE $XNP]
set xE2 [expr {$xE1 + $wNP + $GAPP}]
mirror p Mb2 Ma2 $xE2 $yE $XNP
set yaE $YA(Mb1)
set tE0 [expr {$yaE + 0.1}]          ;# sset (on the 0.5u inverter: the pad below its gate)
set tE1 [expr {$yaE + 0.95}]         ;# qc between XMb1 and XMb2
set tE2 [expr {$yaE + 1.6}]          ;# qb
set gE0 [expr {$yaE + [maxw $XINP $XNP] + 0.9}]         ;# an
set gE1 [expr {$gE0 + $TG}]          ;# sset
set gE2 [expr {$gE1 + $TG}]          ;# q to XMb2's gate
set gE3 [expr {$gE2 + $TG}]          ;# qb to XMa2's gate
set xsset [expr {-$S(Mia_p,1)}]          ;# sset / sres straps at -/+ xsset (inverter drains)
set xqb   [expr {-$S(Mb2,1)}]            ;# qb / q straps at -/+ xqb (XMb2 / XMa2 drains)

# ---------------- row F: XMia_n XMb3 XMb4 | XMa4 XMa3 XMib_n ----------------
# each NMOS under the PMOS of its gate, stripes aligned (NMOS stripes sit 0.31 um nearer the box edge)
set yF [expr {$gE3 + 1.4}]
mirror n Mia_n Mib_n [expr {$xE0 + 0.31}] $yF $XINN viagate 0
mirror n Mb3 Ma3 [expr {$xE1 + 0.31}] $yF $XNN viagate 0
# XMb4 flipped, so that its drain (stripe 0) is under XMb2's drain
set wb4 [mos_width n $XNN]
mos Mb4 n [expr {$xE2 + 0.31}] $yF $XNN 1 viagate 0
mos Ma4 n [expr {-($xE2 + 0.31) - $wb4}] $yF $XNN 0 viagate 0
set yaF $YA(Mb3)
set tF0 [expr {$yaF + 0.1}]          ;# sset | qb
set gF0 [expr {$yaF + [lindex $XNN 0] + 0.9}]           ;# an
set gF1 [expr {$gF0 + $TG}]          ;# sset
set gF2 [expr {$gF1 + $TG}]          ;# q to XMb4's gate
set gF3 [expr {$gF2 + $TG}]          ;# qb to XMa4's gate
foreach {a b} [list $S(Mia_n,1) [expr {-$xsset}] $S(Mb4,0) [expr {-$xqb}] $S(Ma4,0) $xqb] {
    if {abs($a - $b) > 0.003} { error "sa_latch.tcl: rows E and F stripes not aligned ($a, $b)" }
}

# x extent of the rows
set xmax [expr {$wB / 2.0 + 0.8}]

# ---------------- taps and wells ----------------
foreach y0 [list $yA $yB $yC $yF] { tap p [expr {-$xmax}] $xmax [expr {$y0 - 0.8}] }
set ytA [expr {$yA - 0.8}]; set ytB [expr {$yB - 0.8}]; set ytC [expr {$yC - 0.8}]; set ytF [expr {$yF - 0.8}]
set ytD [expr {$yD - 0.8}]; set ytE [expr {$yE - 0.8}]
tap n [expr {-$xmax}] $xmax $ytD
tap n [expr {-$xmax}] $xmax $ytE
set yNW1 [expr {$gE0 - 0.3}]
pb nwell [expr {-$xmax - 0.3}] [expr {$ytD - 0.4}] [expr {$xmax + 0.3}] $yNW1
foreach sx [list -1 1] {
    set x [expr {$sx * ($xmax - 0.2)}]
    # vss: M1 at both ends over rows A-C, M2 over the n-well up to row F's strip
    vw metal1 $x [expr {$ytA + 0.05}] [expr {$ytC + 0.31}]
    vw metal2 $x [expr {$ytC + 0.18}] [expr {$ytF + 0.18}]
    via 1 $x [expr {$ytC + 0.18}]
    via 1 $x [expr {$ytF + 0.18}]
    # vdd: M1 joining the two n-well strips
    vw metal1 $x [expr {$ytD + 0.05}] [expr {$ytE + 0.31}]
}

# ---------------- row A wiring ----------------
s2t M7 {1} $tA                       ;# tl
s2tap M7 {0} $ytA                    ;# vss
g2t M7 $gA
hw metal3 $gA [expr {-$xclk}] $xclk  ;# clk across to both straps
hw metal3 $tA 0 $S(M7,1) 0.38       ;# as tall as the pads: no notch between them
vw metal4 0 $tA $tB0                 ;# tl up to row B
via 3 0 $tA

# ---------------- row B wiring ----------------
foreach u [concat $A $B] { s2t $u {0 2} $tB0; s2t $u {0 2} $tB3 }  ;# sources: tl
foreach u $A { s2t $u {1} $tB1; g2t $u $gB }                     ;# drains: x1, gates: inp
foreach u $B { s2t $u {1} $tB2; g2t $u $gB1 }                    ;# drains: x2, gates: inn
hw metal3 $tB0 $S(M1a,0) $S(M2d,2) 0.38   ;# the tl strap's pad sits between two source pads
hw metal3 $tB3 $S(M1a,0) $S(M2d,2) 0.38
hw metal3 $tB1 $S(M1a,1) $S(M1d,1)
hw metal3 $tB2 $S(M2a,1) $S(M2d,1)
hw metal3 $gB  $G(M1a,0) $G(M2d,1)   ;# inp and inn tracks of equal, mirrored extent
hw metal3 $gB1 $G(M1a,0) $G(M2d,1)
via 3 0 $tB0
foreach u {DB1 DB2} { dummy $u $ytB }

# ---------------- straps between the rows ----------------
# x1 / x2: row B drain tracks, XM3 / XM4 sources, XMr3 / XMr4 drains; both straps start at
# the x1 track, so that they run equally far beside the clk straps
foreach sx {-1 1} t [list $tB1 $tB2] {
    set x [expr {$sx * $xs}]
    vw metal4 $x $tB1 $tD0
    via 3 $x $t
    stack 2 4 $x $tC0
    stack 2 4 $x $tD0
}
# clk: row A's gate track to row D's
foreach sx {-1 1} {
    set x [expr {$sx * $xclk}]
    vw metal4 $x $gA $gD1
    via 3 $x $gA
    via 3 $x $gD1
}

# ---------------- row C wiring ----------------
foreach sx {-1 1} u {M3 M4} { stack 2 4 [expr {$sx * $xa}] $tC0 }   ;# an / ap: drains
crossgates M4 $gC0 M3 $gC1                   ;# an to XM4's gate, ap to XM3's

# ---------------- row D wiring ----------------
foreach sx {-1 1} {
    stack 2 4 [expr {$sx * $xa}] $tD0        ;# XMr1 / XMr2 drains
}
s2t M5 {0} $tD0; hw metal3 $tD0 [expr {-$xa}] $S(M5,0)     ;# XM5's drain to an
s2t M6 {0} $tD0; hw metal3 $tD0 $xa $S(M6,0)               ;# XM6's drain to ap
foreach u {Mr3 Mr4} { s2tap $u {0} $ytD }
foreach u {Mr1 Mr2 M5 M6} { s2tap $u {1} $ytD }
foreach u {Mr3 Mr1 Mr2 Mr4} { g2t $u $gD1 }
hw metal3 $gD1 [expr {-$xclk}] $G(Mr1,0)
hw metal3 $gD1 $xclk $G(Mr2,0)
crossgates M6 $gD0 M5 $gD2                   ;# an to XM6's gate, ap to XM5's

# ---------------- rows E and F wiring ----------------
# an / ap straps up to the inverters' gates
foreach sx {-1 1} {
    set x [expr {$sx * $xa}]
    vw metal4 $x $tC0 $gF0
}
foreach sx {-1 1} ui {Mia_p Mib_p} un {Mia_n Mib_n} {
    set x [expr {$sx * $xa}]
    g2tn $ui $gE0; g2tn $un $gF0
    hw metal3 $gE0 $x $G($ui,0); via 3 $x $gE0
    hw metal3 $gF0 $x $G($un,0); via 3 $x $gF0
}
# sset / sres: inverter drains (rows E, F) to the NOR inputs' gates
foreach sx {-1 1} ui {Mia_p Mib_p} un {Mia_n Mib_n} u1 {Mb1 Ma1} u3 {Mb3 Ma3} {
    set x [expr {$sx * $xsset}]
    vw metal4 $x $tE0 $gF1
    stack 2 4 $x $tE0
    stack 2 4 $x $tF0
    g2t $u1 $gE1; g2tn $u3 $gF1
    hw metal3 $gE1 $x $G($u1,0); via 3 $x $gE1
    hw metal3 $gF1 $x $G($u3,0); via 3 $x $gF1
    droptap $ui {0} $ytE
    droptap $un {0} $ytF
}
# the NOR pair: qc / qa series nodes, qb / q outputs
foreach sx {-1 1} u1 {Mb1 Ma1} u2 {Mb2 Ma2} u3 {Mb3 Ma3} u4 {Mb4 Ma4} {
    set x [expr {$sx * $xqb}]
    s2t $u1 {1} $tE1; s2t $u2 {0} $tE1; hw metal3 $tE1 $S($u1,1) $S($u2,0)
    s2tap $u1 {0} $ytE
    vw metal4 $x $tE2 [expr {$sx < 0 ? $gF3 : $gF2}]
    stack 2 4 $x $tE2
    s2t $u3 {1} $tF0; hw metal3 $tF0 $S($u3,1) $x
    stack 2 4 $x $tF0
    droptap $u3 {0} $ytF
    droptap $u4 {1} $ytF
}
# cross-coupling: q (right strap) to XMb2 / XMb4 gates, qb (left strap) to XMa2 / XMa4 gates
g2t Mb2 $gE2; g2tn Mb4 $gF2; g2t Ma2 $gE3; g2tn Ma4 $gF3
hw metal3 $gE2 $G(Mb2,0) $xqb; via 3 $xqb $gE2
hw metal3 $gF2 $G(Mb4,0) $xqb; via 3 $xqb $gF2
hw metal3 $gE3 [expr {-$xqb}] $G(Ma2,0); via 3 [expr {-$xqb}] $gE3
hw metal3 $gF3 [expr {-$xqb}] $G(Ma4,0); via 3 [expr {-$xqb}] $gF3

# ---------------- labels (ports, then probed inner nets) ----------------
set lw 0.1
lab vdd  metal1 -1 [expr {$ytD + 0.1}] 1 [expr {$ytD + 0.26}]
lab vss  metal1 -1 [expr {$ytA + 0.1}] 1 [expr {$ytA + 0.26}]
lab inp  metal3 [expr {$G(M1a,0) - $lw}] [expr {$gB - $lw}] [expr {$G(M1a,0) + $lw}] [expr {$gB + $lw}]
lab inn  metal3 [expr {$G(M2d,1) - $lw}] [expr {$gB1 - $lw}] [expr {$G(M2d,1) + $lw}] [expr {$gB1 + $lw}]
lab clk  metal3 [expr {-$xclk - $lw}] [expr {$gA - $lw}] [expr {-$xclk + $lw}] [expr {$gA + $lw}]
lab q    metal4 [expr {$xqb - $lw}] [expr {$gE3 + 0.2}] [expr {$xqb + $lw}] [expr {$gE3 + 0.4}]
lab tl   metal4 [expr {-$lw}] [expr {$gA + 0.5}] $lw [expr {$gA + 0.7}] 0
lab x1   metal4 [expr {-$xs - $lw}] [expr {$tC0 + 1}] [expr {-$xs + $lw}] [expr {$tC0 + 1.2}] 0
lab x2   metal4 [expr {$xs - $lw}] [expr {$tC0 + 1}] [expr {$xs + $lw}] [expr {$tC0 + 1.2}] 0
lab an   metal4 [expr {-$xa - $lw}] [expr {$tC0 + 1}] [expr {-$xa + $lw}] [expr {$tC0 + 1.2}] 0
lab ap   metal4 [expr {$xa - $lw}] [expr {$tC0 + 1}] [expr {$xa + $lw}] [expr {$tC0 + 1.2}] 0
lab sset metal4 [expr {-$xsset - $lw}] [expr {$gE1 + 0.2}] [expr {-$xsset + $lw}] [expr {$gE1 + 0.4}] 0
lab sres metal4 [expr {$xsset - $lw}] [expr {$gE1 + 0.2}] [expr {$xsset + $lw}] [expr {$gE1 + 0.4}] 0
lab qb   metal4 [expr {-$xqb - $lw}] [expr {$gE3 + 0.2}] [expr {-$xqb + $lw}] [expr {$gE3 + 0.4}] 0

# ---------------- write ----------------
write_block sa_latch $OUT
