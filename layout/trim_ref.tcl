# trim_ref: the drawn reference of the trim DAC (IHP SG13G2, sg13_lv), from spice/trim_ref.sp.
# Magic in batch (make build/layout/trim_ref.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_ref.tcl
# Writes build/layout/trim_ref.gds and its LEF; layout/fix_gds.py then adds EXTBlock and nSD to
# the rhigh bar. Every device is one of the kit's generators; every wire is a box computed here
# from the devices' positions: M1 taps and resistor hops, M2 stubs and gate jogs, M3 tracks
# along the rows, M4 straps across them.
#
# Floorplan, bottom to top (x = 0 the centre line):
#   row RB  replica bottoms  D A B B A D   (A = XMAB, B = XMBB, 2-finger units; D dummies)
#   row RT  replica tops     D A B B A D   (A = XMAT, B = XMBT)
#   above   tail XNDB XNDT XNT (left; side by side, one orientation)
#           | PMOS: row PT  P1T P2T | P5T P6T, row PB above it  P1B P2B | P5B P6B (centre;
#             one n-well, each bottom over its own top)
#           | divider bar (right)
# Replica: each 4-finger device as two 2-finger units, A B B A in both rows (common centroid
# along the row, tops over bottoms), a dummy finger at each end. Divider: the 19 rhigh units
# and two dummy units in one bar of 21 like pieces, the two top units (XRD0, XRD1) at pieces 9
# and 11 about the bar's centre (their centroid is the bar's), the other 17 snaking outwards.

# ---------------- device sizes: keep equal to spice/trim_ref.sp ----------------
# MOS: {w of one finger (um), l (um), fingers}; the schematic's w is fingers x finger w.
set XMAB {5.85 16 4}   ;# replica bottom, vcm side 23.4u/16u ng=4: two 2-finger units
set XMBB {5.85 16 4}   ;# replica bottom, vb side 23.4u/16u ng=4
set XMAT {5.85 16 4}   ;# replica top, vcm side 23.4u/16u ng=4
set XMBT {5.85 16 4}   ;# replica top, vb side 23.4u/16u ng=4
set XNDB {6.4 4 1}     ;# tail diode bottom 6.4u/4u
set XNDT {12.8 4 1}    ;# tail diode top 12.8u/4u
set XNT  {11.6 6 1}    ;# replica tail 11.6u/6u
set XP1B {10 10 2}     ;# P1 bottom 20u/10u ng=2
set XP2B {10 10 2}     ;# P2 bottom 20u/10u ng=2
set XP5B {8.5 6 2}     ;# P5 bottom 17u/6u ng=2
set XP6B {8.5 6 2}     ;# P6 bottom 17u/6u ng=2
set XP1T {10 5 4}      ;# P1 top 40u/5u ng=4
set XP2T {10 5 4}      ;# P2 top 40u/5u ng=4
set XP5T {8.5 3 4}     ;# P5 top 34u/3u ng=4
set XP6T {8.5 3 4}     ;# P6 top 34u/3u ng=4
set RD   {1 39 19}     ;# divider: rhigh w, l (um) of one unit, units

# the floorplan's fixed counts: change the rows below before these
foreach {dev nf} [list XMAB 4 XMBB 4 XMAT 4 XMBT 4 XNDB 1 XNDT 1 XNT 1 XP1B 2 XP2B 2 XP5B 2 XP6B 2 \
        XP1T 4 XP2T 4 XP5T 4 XP6T 4] {
    if {[lindex [set $dev] 2] != $nf} { error "trim_ref.tcl: $dev is drawn with $nf fingers" }
}
if {[lindex $RD 2] != 19} { error "trim_ref.tcl: the divider bar is drawn for 19 units" }

# Which divider tap drives the replica's low-side gates (MB): vb, two units below vcm
# (V_R = 2 vcm / 19). Both taps reach the strap's column; only this one gets the via.
set VBSRC vb

set OUT [expr {[info exists ::env(REF_GDS)] ? $::env(REF_GDS) : "build/layout/trim_ref.gds"}]

# drawing primitives and MOS placement shared by the block scripts
source [file join [file dirname [info script]] prims.tcl]

load trim_ref -quiet
set GAP 0.6
set GAPP 0.5
set TK 0.8

# ---------------- row RB: replica bottoms ----------------
set yRB 0.0
set uA [list [lindex $XMAB 0] [lindex $XMAB 1] 2]
set uB [list [lindex $XMBB 0] [lindex $XMBB 1] 2]
set uD [list [lindex $XMAB 0] [lindex $XMAB 1] 1]
set rowRB [list [list DB1 $uD 0] [list ABa $uA] [list BBa $uB] [list BBb $uB] [list ABb $uA] [list DB2 $uD 1]]
set wR [span n $rowRB]
set xR0 [expr {-$wR / 2.0}]
lay n $xR0 $yRB $rowRB
set yaRB $YA(ABa)
set gRB [expr {$yaRB + [lindex $XMAB 0] + 0.9}]
set tRB0 [expr {$yaRB + 0.7}]             ;# tr (stripes 0, 2 of every unit)
set tRB1 [expr {$tRB0 + $TK}]             ;# xa (A units' middle stripes)
set tRB2 [expr {$tRB1 + $TK}]             ;# xb (B units' middle stripes)
foreach u {ABa BBa BBb ABb} { s2t $u {0 2} $tRB0 }
hw metal3 $tRB0 $S(ABa,0) $S(ABb,2)
s2t ABa {1} $tRB1; s2t ABb {1} $tRB1; hw metal3 $tRB1 $S(ABa,1) $S(ABb,1)
s2t BBa {1} $tRB2; s2t BBb {1} $tRB2; hw metal3 $tRB2 $S(BBa,1) $S(BBb,1)
foreach u {ABa ABb} { g2t $u $gRB }
foreach u {BBa BBb} { g2t $u [expr {$gRB + 0.6}] }
hw metal3 $gRB $G(ABa,0) $G(ABb,1)                       ;# vcm

# ---------------- row RT: replica tops ----------------
set yRT [expr {$gRB + 0.6 + 1.4}]
set rowRT [list [list DT1 $uD 0] [list ATa $uA] [list BTa $uB] [list BTb $uB] [list ATb $uA] [list DT2 $uD 1]]
lay n $xR0 $yRT $rowRT
set yaRT $YA(ATa)
set gRT [expr {$yaRT + [lindex $XMAT 0] + 0.9}]
set tRT0 [expr {$yaRT + 0.7}]             ;# xa (A units' outer stripes)
set tRT1 [expr {$tRT0 + $TK}]             ;# xb (B units' outer stripes)
set tRT2 [expr {$tRT1 + $TK}]             ;# da (A units' middle stripes)
set tRT3 [expr {$tRT2 + $TK}]             ;# db (B units' middle stripes)
s2t ATa {0 2} $tRT0; s2t ATb {0 2} $tRT0; hw metal3 $tRT0 $S(ATa,0) $S(ATb,2)
s2t BTa {0 2} $tRT1; s2t BTb {0 2} $tRT1; hw metal3 $tRT1 $S(BTa,0) $S(BTb,2)
s2t ATa {1} $tRT2; s2t ATb {1} $tRT2; hw metal3 $tRT2 $S(ATa,1) $S(ATb,1)
s2t BTa {1} $tRT3; s2t BTb {1} $tRT3
foreach u {ATa ATb} { g2t $u $gRT }
foreach u {BTa BTb} { g2t $u [expr {$gRT + 0.6}] }
hw metal3 $gRT $G(ATa,0) $G(ATb,1)                       ;# vcm
# xa, xb: straps from row RB to row RT
set xxa [expr {$S(ABa,1) + 2.0}]
set xxb [expr {$S(BBb,0) + 9.0}]
via 3 $xxa $tRB1; via 3 $xxa $tRT0; vw metal4 $xxa $tRB1 $tRT0
via 3 $xxb $tRB2; via 3 $xxb $tRT1; vw metal4 $xxb $tRB2 $tRT1
set xmax [expr {$wR / 2.0 + 0.8}]

# ---------------- rows PT and PB: PMOS composites (centre, above the replica) ----------------
set yPT [expr {$gRT + 0.6 + 2.2}]
set wc1 [expr {max([mos_width p $XP1T], [mos_width p $XP1B])}]
set wc5 [expr {max([mos_width p $XP5T], [mos_width p $XP5B])}]
set wP [expr {2 * $wc1 + 2 * $wc5 + 2 * $GAPP + 1.5}]
set xpmax [expr {$wP / 2.0 + 0.8}]
set xc(1) [expr {-$wP / 2.0}]
set xc(2) [expr {$xc(1) + $wc1 + $GAPP}]
set xc(5) [expr {$xc(2) + $wc1 + 1.5}]
set xc(6) [expr {$xc(5) + $wc5 + $GAPP}]
foreach k {1 2 5 6} { mos P${k}T p $xc($k) $yPT [set XP${k}T] 0 }
set yaPT $YA(P1T)
set gPT [expr {$yaPT + [maxw $XP1T $XP5T] + 0.9}]
set yPB [expr {$gPT + 2.2}]
foreach k {1 2 5 6} { mos P${k}B p $xc($k) $yPB [set XP${k}B] 0 }
set yaPB $YA(P1B)
set gPB [expr {$yaPB + [maxw $XP1B $XP5B] + 0.9}]
# row PT: drains on the odd stripes, the composite's inner node on the even ones
set tPT0 [expr {$yaPT + 0.7}]             ;# db (P1T)
set tPT1 [expr {$tPT0 + $TK}]             ;# da (P2T, P5T)
set tPT2 [expr {$tPT1 + $TK}]             ;# idac (P6T)
set tPT3 [expr {$tPT2 + $TK}]             ;# p1 p2 p5 p6
s2t P1T {1 3} $tPT0
s2t P2T {1 3} $tPT1; s2t P5T {1 3} $tPT1; hw metal3 $tPT1 $S(P2T,1) $S(P5T,3)
s2t P6T {1 3} $tPT2
foreach k {1 2 5 6} { s2t P${k}T {0 2 4} $tPT3 }
foreach k {1 2 5 6} { g2t P${k}T $gPT }
hw metal3 $gPT $G(P1T,0) $G(P2T,3)        ;# db
hw metal3 $gPT $G(P5T,0) $G(P6T,3)        ;# da
# row PB: inner node on the middle stripe, vdd on the outer ones (down to the n-tap)
set tPB0 [expr {$yaPB + 0.7}]
foreach k {1 2 5 6} { s2t P${k}B {1} $tPB0 }
foreach k {1 2 5 6} { g2t P${k}B $gPB }
hw metal3 $gPB $G(P1B,0) $G(P2B,1)        ;# db
hw metal3 $gPB $G(P5B,0) $G(P6B,1)        ;# da
# inner nodes p1 p2 p5 p6: straps from row PB to row PT at each bottom's middle stripe
foreach k {1 2 5 6} {
    set x [expr {$S(P${k}B,1) - 0.6}]
    hw metal3 $tPB0 $x $S(P${k}B,1)
    via 3 $x $tPB0; via 3 $x $tPT3; vw metal4 $x $tPB0 $tPT3
}
# db: MBT's drains, P1T's drains, both rows' db gate tracks
set xdb [expr {$S(P1T,3) - 1.3}]
hw metal3 $tRT3 $xdb $S(BTb,1)
foreach y [list $tRT3 $tPT0 $gPT $gPB] { via 3 $xdb $y }
vw metal4 $xdb $tRT3 $gPB
# da: MAT's drains, P2T's and P5T's drains, both rows' da gate tracks
set xda [expr {$S(P5T,2) + 0.85}]
foreach y [list $tRT2 $tPT1 $gPT $gPB] { via 3 $xda $y }
vw metal4 $xda $tRT2 $gPB
# n-well taps under both PMOS rows, joined by M1 at both ends; one n-well over both rows
set ytPT [expr {$yPT - 0.8}]; set ytPB [expr {$yPB - 0.8}]
tap n [expr {-$xpmax}] $xpmax $ytPT
tap n [expr {-$xpmax}] $xpmax $ytPB
foreach sx {-1 1} { vw metal1 [expr {$sx * ($xpmax - 0.2)}] [expr {$ytPT + 0.05}] [expr {$ytPB + 0.31}] 0.3 }
set xnw [expr {$xpmax + 0.3}]
pb nwell [expr {-$xnw}] [expr {$ytPT - 0.4}] $xnw [expr {$gPB - 0.3}]
foreach k {1 2 5 6} { s2tap P${k}B {0 2} $ytPB }

# ---------------- tail row (left of the PMOS, level with row PT) ----------------
set yT $yPT
set unitsT [list [list NDB $XNDB 0] [list NDT $XNDT 0] [list NT $XNT 0]]
set wT [span n $unitsT]
set xT1 [expr {-$xnw - 3.0}]               ;# right edge, 3 um from the n-well
set xT0 [expr {$xT1 - $wT}]
lay n $xT0 $yT $unitsT
set yaT $YA(NDB)
set gT [expr {$yaT + [maxw $XNDB $XNDT $XNT] + 0.9}]
# stripe 0 source, stripe 1 drain in all three (one orientation)
set tT0 [expr {$yaT + 0.7}]               ;# nd
set tT1 [expr {$tT0 + $TK}]               ;# tr
set tT2 [expr {$tT1 + $TK}]               ;# iref (XNDT's drain)
s2t NDB {1} $tT0; s2t NDT {0} $tT0; hw metal3 $tT0 $S(NDB,1) $S(NDT,0)
s2t NT {1} $tT1
s2t NDT {1} $tT2
foreach u {NDB NDT NT} { g2t $u $gT }
hw metal3 $gT $G(NDB,0) $G(NT,0)
# iref: XNDT's drain up to the gate track
set xiref [expr {$S(NDT,1) + 0.9}]
hw metal3 $tT2 $S(NDT,1) $xiref
via 3 $xiref $tT2; via 3 $xiref $gT; vw metal4 $xiref $tT2 $gT
# tr: from XNT's drain down to the replica bottoms' source track
set xtr [expr {$S(NT,1) + 1.0}]
hw metal3 $tT1 $S(NT,1) $xtr
via 3 $xtr $tT1; via 3 $xtr $tRB0; vw metal4 $xtr $tRB0 $tT1

# ---------------- divider bar (right of the PMOS) ----------------
lassign $RD rdw rdl rdn
set npc [expr {$rdn + 2}]                   ;# 19 units + a dummy at each end
set rdp [expr {$rdw + 0.48}]                ;# piece pitch as the generator draws it
bx 0 0 0 0
magic::gencell sg13g2::rhigh XRD w $rdw l $rdl m 1 nx $npc bar 0
select cell XRD; lassign [box values] r1 r2 r3 r4; select clear
# left edge 3 um from the n-well, bottom tracks (2.2 um under the box) level with row PT's tap
set dx [expr {$xnw + 3.0 - $r1}]; set dy [expr {$ytPT + 1.0 - $r2}]
select cell XRD; move [q $dx]um [q $dy]um; lassign [box values] r1 r2 r3 r4; select clear
set rcx [expr {($r1 + $r3) / 2.0}]; set rcy [expr {($r2 + $r4) / 2.0}]
for {set p 0} {$p < $npc} {incr p} { set RX($p) [expr {$rcx + ($p - 10) * $rdp}] }
set yRt [expr {$rcy + $rdl / 2.0 + 0.28}]   ;# end contacts, top and bottom
set yRb [expr {$rcy - $rdl / 2.0 - 0.28}]
set xring [expr {$r1 + 0.46}]               ;# guard ring's M1 (0.16 wide, 0.38 inside the box Magic reports): left side
set xringr [expr {$r3 - 0.46}]
set yringb [expr {$r2 + 0.46}]
# tracks outside the guard ring: M3, reached by M2 stubs from the end contacts
set B1 [expr {$r2 - 0.55}]; set B2 [expr {$B1 - $TK}]
set T1 [expr {$r4 + 0.55}]; set T2 [expr {$T1 + $TK}]; set T3 [expr {$T2 + $TK}]
proc rstub {p y} { global RX yRt yRb; set ye [expr {$y > $yRt ? $yRt : $yRb}]; vw metal2 $RX($p) $ye $y; via 2 $RX($p) $y }
proc rhop {a b y} { global RX; hw metal1 $y $RX($a) $RX($b) 0.29 }
# chain (piece: unit, top end / bottom end):
#   9: XRD0 vcm/r0   11: XRD1 vb/r0   12..19: XRD2..XRD9 (vb .. r9), snaking right
#   10: XRD10 r9/r10   8..1: XRD11..XRD18 (r10 .. vss), snaking left   0, 20: dummies
foreach {a b} {11 12 13 14 15 16 17 18 7 8 5 6 3 4 1 2} { rhop $a $b $yRt }
foreach {a b} {12 13 14 15 16 17 18 19 6 7 4 5 2 3 0 1} { rhop $a $b $yRb }
# r0 (pieces 9 and 11, bottom) and r10 (pieces 10 and 8, bottom), stacked under the bar
rstub 9 $B1; rstub 11 $B1; hw metal3 $B1 $RX(9) $RX(11)
rstub 10 $B2; rstub 8 $B2; hw metal3 $B2 $RX(8) $RX(10)
# r9 (pieces 19 and 10, top)
rstub 19 $T1; rstub 10 $T1; hw metal3 $T1 $RX(10) $RX(19)
# vcm: piece 9's top end, on M4
rstub 9 $T1; via 3 $RX(9) $T1
set xvcm $RX(9)
# vb: piece 11's top end to the gate strap's column on T2; r0 up from B1 to the same column on T3
set xvbs [expr {$RX(11) + $rdp / 2.0}]
rstub 11 $T2; hw metal3 $T2 $RX(11) $xvbs
set xr0 [expr {$RX(9) + $rdp / 2.0}]
via 3 $xr0 $B1; vw metal4 $xr0 $B1 $T3; via 3 $xr0 $T3; hw metal3 $T3 $xr0 $xvbs
set TAPY(vb) $T2; set TAPY(r0) $T3
# dummies and the vss end: M1 to the guard ring inside it
foreach y [list $yRt $yRb] {
    hw metal1 $y $xring $RX(0) 0.29
    hw metal1 $y $RX(20) $xringr 0.29
}

# ---------------- the replica's gates ----------------
# vcm: one strap from the divider's top end down through both rows' A gate tracks
vw metal4 $xvcm $gRB $T1; via 3 $xvcm $gRB; via 3 $xvcm $gRT
# vb: the replica's low-side gate connection, in one place: the strap from the divider tap
# named by VBSRC down through both rows' B gate tracks (each track run out to the strap)
hw metal3 [expr {$gRB + 0.6}] $G(BBa,0) $xvbs
hw metal3 [expr {$gRT + 0.6}] $G(BTa,0) $xvbs
vw metal4 $xvbs [expr {$gRB + 0.6}] $T3
via 3 $xvbs $TAPY($VBSRC)
via 3 $xvbs [expr {$gRB + 0.6}]; via 3 $xvbs [expr {$gRT + 0.6}]

# ---------------- substrate taps ----------------
# strips under rows RB, RT and the tail, joined by M1 at both ends; the right-hand join runs
# on up to the bar's guard ring
set ytT [expr {$yT - 0.8}]; set ytRB [expr {$yRB - 0.8}]; set ytRT [expr {$yRT - 0.8}]
foreach y0 [list $ytRB $ytRT] { tap p [expr {-$xmax}] $xmax $y0 }
tap p [expr {-$xmax}] [expr {$xT1 + 0.8}] $ytT
vw metal1 [expr {-($xmax - 0.2)}] [expr {$ytRB + 0.05}] [expr {$ytT + 0.31}] 0.3
vw metal1 [expr {$xmax - 0.2}] [expr {$ytRB + 0.05}] [expr {$yringb + 0.15}] 0.3
hw metal1 $yringb $xringr [expr {$xmax - 0.05}] 0.3
foreach u {NDB NT} { s2tap $u {0} $ytT }
foreach u {DB1 DB2} { dummy $u $ytRB }
foreach u {DT1 DT2} { dummy $u $ytRT }

# ---------------- labels (ports, then probed inner nets) ----------------
set lw 0.1
lab vdd   metal1 -1 [expr {$ytPB + 0.1}] 1 [expr {$ytPB + 0.26}]
lab vss   metal1 -1 [expr {$ytRB + 0.1}] 1 [expr {$ytRB + 0.26}]
lab vcm   metal4 [expr {$xvcm - $lw}] [expr {$gRT + 2}] [expr {$xvcm + $lw}] [expr {$gRT + 2.2}]
lab iref  metal4 [expr {$xiref - $lw}] [expr {$tT2 + 2}] [expr {$xiref + $lw}] [expr {$tT2 + 2.2}]
lab idac  metal3 [expr {$S(P6T,3) - $lw}] [expr {$tPT2 - $lw}] [expr {$S(P6T,3) + $lw}] [expr {$tPT2 + $lw}]
lab vb    metal4 [expr {$xvbs - $lw}] [expr {$gRB + 2}] [expr {$xvbs + $lw}] [expr {$gRB + 2.2}] 0
lab tr    metal4 [expr {$xtr - $lw}] [expr {$tT1 + 2}] [expr {$xtr + $lw}] [expr {$tT1 + 2.2}] 0
lab da    metal4 [expr {$xda - $lw}] [expr {$tRT2 + 2}] [expr {$xda + $lw}] [expr {$tRT2 + 2.2}] 0
lab db    metal4 [expr {$xdb - $lw}] [expr {$tRT3 + 2}] [expr {$xdb + $lw}] [expr {$tRT3 + 2.2}] 0

# ---------------- write ----------------
write_block trim_ref $OUT
