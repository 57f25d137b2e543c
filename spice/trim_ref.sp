* trim_ref: the trim DAC's reference of PeggedOffsetOTA: a transconductance that tracks the
* input pair's, so that the trim LSB holds over temperature, process and supply.
*
* Ports: vdd vss vcm iref idac
*   vcm:  the bench's 0.6 V common-mode reference (the divider draws 0.6 uA from it).
*   iref: 2 uA sourced in by bias_mirror (a copy of the bench current, as the core's tail is).
*   idac: the output, sourced into the DAC's diode (10.5 unit cells): the replica's output
*         difference I_A - I_B = I_T tanh(V_R / 2nU_T), about gm_rep x V_R.
*
* Why: the DAC's unit is idac / 10.5 and the shift of a code is code x I_unit / gm1. With the
* pair near weak inversion gm1 goes as 1/T on a flat current, so a flat idac gave an LSB that
* grew as T (0.40 mV at -40 C, 0.69 mV at 125 C). Here idac comes from a replica of the pair at
* the pair's current per square (the same gm/ID at every corner), driven by a fixed V_R, so
* LSB = (I_T / I_tail) x (replica's compressed gm / pair's gm) x V_R x 20 uA / (10.5 x I_side),
* flat to within about +-1% over -40..125 C (design notes, "Stage 4: trim_ref").
*
* The four conditions of the plan (G1-G4):
* - V_R is a ratio of vcm by like unit resistors: 2 of 19 units (V_R = 2 vcm / 19 = 63.2 mV),
*   never a resistor times a current (that follows the sheet resistance's corners and its TC).
* - Both replica drains sit at equal voltages: the low-current side's drain (db) is a PMOS diode
*   P1 carrying I_B, the high-current side's (da) a PMOS diode P5 carrying I_A - I_B, both at
*   about the same current per square, so both sit at vdd - Vsg at any corner and supply
*   (within 60 mV, against the replica composites' gm/gds of several hundred). P2 copies I_B
*   onto the high side; P6 copies the difference into the DAC's diode.
* - The replica's own offset is a small part of V_R: bottoms 23.4u/16u (374 um2, sigma(dVth)
*   0.29 mV = 0.45% of V_R), tops the same; P1/P2 200 um2 bottoms, whose error enters as
*   eps x I_B / (I_A - I_B), about 0.6 eps; divider units rhigh 1u x 39u (0.8% each, the kit's
*   5 %um), 0.6% on V_R from the two top units.
* - V_R's compression (tanh) is counted, and used: at 63 mV the replica runs 7-8% under its
*   linear value at 27 C, and that term, (300/T)^2 in shape, is concave in T; it cancels most of
*   the convex bow that the rest of the chain leaves (LSB +0.85% at both ends with V_R at
*   31.6 mV, about +0.7/+0.2% here). The long replica L sets the linear part.
* Current: iref 2 uA (bias_mirror) + replica tail I_T 4.8 uA + idac 1.9 uA at tt.

.subckt trim_ref vdd vss vcm iref idac

* ---- divider of like units: vcm -> (2 units) -> vb -> (17 units) -> vss; rhigh 1u x 39u,
* 53 kOhm a unit, 1.0 MOhm in all (0.6 uA from vcm); V_R = V(vcm) - V(vb) = 2 vcm / 19
XRD0 vcm r0 vss rhigh w=1u l=39u m=1 b=0
XRD1 r0 vb vss rhigh w=1u l=39u m=1 b=0
XRD2 vb r2 vss rhigh w=1u l=39u m=1 b=0
XRD3 r2 r3 vss rhigh w=1u l=39u m=1 b=0
XRD4 r3 r4 vss rhigh w=1u l=39u m=1 b=0
XRD5 r4 r5 vss rhigh w=1u l=39u m=1 b=0
XRD6 r5 r6 vss rhigh w=1u l=39u m=1 b=0
XRD7 r6 r7 vss rhigh w=1u l=39u m=1 b=0
XRD8 r7 r8 vss rhigh w=1u l=39u m=1 b=0
XRD9 r8 r9 vss rhigh w=1u l=39u m=1 b=0
XRD10 r9 r10 vss rhigh w=1u l=39u m=1 b=0
XRD11 r10 r11 vss rhigh w=1u l=39u m=1 b=0
XRD12 r11 r12 vss rhigh w=1u l=39u m=1 b=0
XRD13 r12 r13 vss rhigh w=1u l=39u m=1 b=0
XRD14 r13 r14 vss rhigh w=1u l=39u m=1 b=0
XRD15 r14 r15 vss rhigh w=1u l=39u m=1 b=0
XRD16 r15 r16 vss rhigh w=1u l=39u m=1 b=0
XRD17 r16 r17 vss rhigh w=1u l=39u m=1 b=0
XRD18 r17 vss vss rhigh w=1u l=39u m=1 b=0

* ---- tail: built as the core's tail is, so that the replica's tail keeps its ratio to the
* pair's over temperature. The core takes 10 uA in a composite diode (4u/1u + 8u/1u) and copies
* it with a plain 12.5u/1.5u device (40 uA), whose ratio to the diode moves +4.7% / -3.9% at
* -40 / 125 C (a plain device at its own Vds against a composite). Here the same cells at the
* same current per square, every W and L x4 for matching: 2 uA in a composite 6.4u/4u +
* 12.8u/4u diode, a plain 11.6u/6u tail (4.75 uA at tt: attempt 3, kept, of trim_ref in
* doc/design-notes.md; the layout draws the same 11.6u/6u). A composite tail held its own current
* flat and left the LSB -4%/+6% at -40/125 C; the same cells at x1 size (sigma(dVth) 3 mV, a
* current error near 5% that scales with gm/ID over temperature) spread the LSB's temperature
* change over the seeds by about +-1%.
XNDB nd iref vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
XNDT iref iref nd vss sg13_lv_nmos w=12.8u l=4u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
XNT tr iref vss vss sg13_lv_nmos w=11.6u l=6u ng=1 as=3.944p ad=3.944p ps=23.88u pd=23.88u

* ---- replica of the input pair: composites as the pair is, near its current per square ----
* pair bottom 28u/1u at 20 uA (0.71 uA a square); replica about 2.4 uA a side in 23.4u/16u
* (1.6 uA a square, drawn long for matching); top 23.4u/16u on the same gate. The long L and
* the density set the linear part of the LSB's temperature change (top L 1.4 -> 16 um and
* bottom 8 -> 16 um took it from -2.6/+3.5% to -0.3/+1.1% at ff_cold, 63 mV; design notes)
* MA (gate vcm) carries I_A, MB (gate vb = vcm - V_R) carries I_B < I_A
XMAB xa vcm tr vss sg13_lv_nmos w=23.4u l=16u ng=4 as=6.201p ad=4.446p ps=37.22u pd=24.92u
XMAT da vcm xa vss sg13_lv_nmos w=23.4u l=16u ng=4 as=6.201p ad=4.446p ps=37.22u pd=24.92u
XMBB xb vb tr vss sg13_lv_nmos w=23.4u l=16u ng=4 as=6.201p ad=4.446p ps=37.22u pd=24.92u
XMBT db vb xb vss sg13_lv_nmos w=23.4u l=16u ng=4 as=6.201p ad=4.446p ps=37.22u pd=24.92u

* ---- PMOS loads, composite (Sooch): bottom on the supply, a 4x-W/L top on the same gate ----
* P1: diode on MB's drain (I_B, about 1.5 uA): bottom 20u/10u (W/L 2, moderate inversion, Vsg
* about Vth + 0.05 V so db keeps 0.48 V at ss_cold, -40 C), top 40u/5u; 200 um2 for matching
XP1B p1 db vdd vdd sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XP1T db db p1 vdd sg13_lv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* P2: copy of I_B onto MA's drain
XP2B p2 db vdd vdd sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XP2T da db p2 vdd sg13_lv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* P5: diode on MA's drain taking the difference I_A - I_B (1.9 uA at tt): W/L 2.8, about
* P1's current per square, so da sits near db at every corner and supply
XP5B p5 da vdd vdd sg13_lv_pmos w=17u l=6u ng=2 as=5.78p ad=3.23p ps=35.36u pd=17.76u
XP5T da da p5 vdd sg13_lv_pmos w=34u l=3u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
* P6: copy of the difference, sourced into the DAC's diode (idac)
XP6B p6 da vdd vdd sg13_lv_pmos w=17u l=6u ng=2 as=5.78p ad=3.23p ps=35.36u pd=17.76u
XP6T idac da p6 vdd sg13_lv_pmos w=34u l=3u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
.ends trim_ref
