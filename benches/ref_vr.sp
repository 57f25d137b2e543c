* ref_vr: trim_ref alone at DC, at each corner's supply and temperature. vcm an ideal 0.6 V,
* 2 uA ideal into iref (bias_mirror's copy), idac sourced into a 0.35 V source standing for the
* trim DAC's diode (its operating point at tt with trim_ref driving it; 0.27-0.42 V over the five
* corners, against P6's output resistance). Three operating points, written to ref_vr.dat (one row):
*   1. as built: vb, da, db, idac (V_R = vcm - vb, the replica's drains, the output)
*   2, 3. the replica near balance: vb forced to vcm - 1 mV, then vcm - 2 mV, and da held at its
*      own value from point 1, each through 1 mOhm from a top-level source (they override the
*      divider's tap and the P5 diode). With da held, P5 and P6 keep their currents and the
*      holding source takes I_P2 + I_P5 - I_A, so its change between the two points is the
*      replica's gm (through P1/P2's copy of I_B) with its drains where they work:
*      vb1, ihold1, vb2, ihold2. Without the hold, idac's own slope near balance read 10-40% low
*      (da swings 4-9 mV per mV of drive there, through the replica's and P2's gds).
* benches/ref_vr.py prints the figures. Probes only nets labelled in the layout (vb, da, db).

Vvdd vdd 0 {vdd}
Vvcm vcm 0 0.6
Iiref vdd iref 2u
Vdio idac 0 0.35
Xdut vdd 0 vcm iref idac trim_ref

* the forces on vb and da: open (1 TOhm) in the first operating point, 1 mOhm in the other two
Vf vf 0 0.599
Rf xdut.vb vf 1e12
Vh vh 0 0.7
Rh xdut.da vh 1e12

.control
op
let vb0 = v(xdut.vb)
let da0 = v(xdut.da)
let db0 = v(xdut.db)
let idac0 = i(vdio)
let vcm0 = v(vcm)
alter rf = 1e-3
alter rh = 1e-3
alter vh dc = $&da0
op
let vb1v = v(xdut.vb)
let ih1v = i(vh)
alter vf dc = 0.598
op
let vb2v = v(xdut.vb)
let ih2v = i(vh)
setplot new
let vcm = op1.vcm0
setscale vcm
let vb = op1.vb0
let da = op1.da0
let db = op1.db0
let idac = op1.idac0
let vb1 = op2.vb1v
let ihold1 = op2.ih1v
let vb2 = op3.vb2v
let ihold2 = op3.ih2v
set wr_singlescale
set wr_vecnames
wrdata ref_vr.dat vb da db idac vb1 ihold1 vb2 ihold2
.endc
.end
