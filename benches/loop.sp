* loop: ota_core in unity-gain capacitive feedback, Tian's probes for the DM and CM loops
* 1 pF input caps from the 1 kOhm-fed source, 1 pF feedback caps (outn -> inp, outp -> inn), 1 pF
* per output. DC: a 1 GH inductor across each feedback cap (after the probe) closes a unity-gain DC
* loop, so the operating point holds against junction leakage into the high-impedance inputs (at
* 125 C a resistive 1 GOhm path let 0.4 nA lift the inputs to 1.0 V), and is open at every
* frequency that matters here.
* The CM return ratio at the cms-cmi probe is negative real in mid-band (about -54 at tt): the
* feedback caps carry the output common mode to the gates, and the tail's output conductance turns
* that into a first-stage CM current stronger than the CM amplifier's own path there. The loop is
* stable with one right-half-plane pole in T; the margin is read at the crossing (measure.py).
* Probe convention: driving node x, driven node y, Vi x y dc 0 ac {va}; Ii 0 x dc 0 ac {ia}.
*   DM: one probe in each feedback wire, x = outp (p side) / outn (n side), excited + / -.
*   CM: one probe between cms (x) and cmi (y); elsewhere cms and cmi are joined.
* Run 1: va = 1, ia = 0; run 2: va = 0, ia = 1. Writes loop_dm.dat and loop_cm.dat: frequency,
* vx1r vx1i ix1r ix1i vx2r vx2i ix2r ix2i (v(x) and i(Vi) of each run; DM: the p-side probe);
* loop_dm.dat adds hcr hci, the open-loop copy's transfer (v(outp2)-v(outn2))/(v(gp2)-v(gn2)).
.param vad=0 iad=0 vac=0 iac=0

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vvcm vcm 0 0.6
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
* the core's neighbours as they load it after calibration: the trim DAC at code 0 (cal low),
* the input series gates and equaliser of cal_switch (cal and eq low), the latch (clock low)
Xdac vdd 0 idac d1p d1n 0 0 0 0 0 0 0 trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn 0 0 gp gn vcm cal_switch
Xlat vdd 0 outp outn 0 q sa_latch
Cq q 0 10f

* device under test; CM probe between cms and cmi
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cmi ota_core
ViC cms cmi dc 0 ac {vac}
IiC 0 cms dc 0 ac {iac}
Cl_p outp 0 1p
Cl_n outn 0 1p

* source (held at 0.6 V, no signal) through 1 kOhm, 1 pF input caps
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp sp1 1k
Rsn sn sn1 1k
Cip sp1 inp 1p
Cin sn1 inn 1p
* feedback: outp -> probe -> fbp -> Cf -> inn ; outn -> probe -> fbn -> Cf -> inp
ViP outp fbp dc 0 ac {vad}
IiP 0 outp dc 0 ac {iad}
ViN outn fbn dc 0 ac {-vad}
IiN 0 outn dc 0 ac {-iad}
Cfp fbp inn 1p
Cfn fbn inp 1p
Lfp fbp inn 1G
Lfn fbn inp 1G

* The core's own transfer as this feedback loads it (for the non-dominant pole against the DM
* crossover): an open-loop copy on nets of its own, its outputs loaded as in the loop (1 pF, and
* the feedback cap into a node that holds the 1 pF input cap to the 1 kOhm source; only the
* gate and switch capacitance of the loop's input node is missing), driven at its pins through
* 1 kOhm, DC held by an L-C servo as in the `ac` bench. Its nets end in 2.
Xbias2 vdd 0 ibias2 icore2 iref2 bias_mirror
Xref2 vdd 0 vcm iref2 idac2 trim_ref
Ibias2 vdd ibias2 10u
Xdac2 vdd 0 idac2 d1p2 d1n2 0 0 0 0 0 0 0 trim_dac
Xsw2 vdd 0 inp2 inn2 d1p2 d1n2 outp2 outn2 0 0 gp2 gn2 vcm cal_switch
Xlat2 vdd 0 outp2 outn2 0 q2 sa_latch
Cq2 q2 0 10f
Xdut2 vdd 0 gp2 gn2 outp2 outn2 d1p2 d1n2 vcm icore2 cms2 cms2 ota_core
Cl_p2 outp2 0 1p
Cl_n2 outn2 0 1p
Cfp2 outp2 rn2 1p
Cfn2 outn2 rp2 1p
Cip2 rp2 srp2 1p
Cin2 rn2 srn2 1p
Rrp2 srp2 0 1k
Rrn2 srn2 0 1k
Rdp2 rp2 vcm 1G
Rdn2 rn2 vcm 1G
Vsp2 sp2 0 dc 0.6 ac 0.5
Vsn2 sn2 0 dc 0.6 ac 0.5 180
Rsp2 sp2 sp12 1k
Rsn2 sn2 sn12 1k
Cbp2 sp12 inp2 1
Cbn2 sn12 inn2 1
Lfp2 outp2 inn2 1G
Lfn2 outn2 inp2 1G

.control
set wr_singlescale
set wr_vecnames
save outp cms vip#branch vic#branch outp2 outn2 gp2 gn2
* DM, run 1 and run 2; run 1 also gives the open-loop copy's transfer, outputs over gates
alterparam vad=1
reset
ac dec 40 10 2G
let vx1r = real(v(outp))
let vx1i = imag(v(outp))
let ix1r = real(vip#branch)
let ix1i = imag(vip#branch)
let hc = (v(outp2) - v(outn2)) / (v(gp2) - v(gn2))
let hcr = real(hc)
let hci = imag(hc)
alterparam vad=0
alterparam iad=1
reset
ac dec 40 10 2G
let vx2r = real(v(outp))
let vx2i = imag(v(outp))
let ix2r = real(vip#branch)
let ix2i = imag(vip#branch)
let vx1r = ac1.vx1r
let vx1i = ac1.vx1i
let ix1r = ac1.ix1r
let ix1i = ac1.ix1i
let hcr = ac1.hcr
let hci = ac1.hci
wrdata loop_dm.dat vx1r vx1i ix1r ix1i vx2r vx2i ix2r ix2i hcr hci
* CM, run 1 and run 2
alterparam iad=0
alterparam vac=1
reset
ac dec 40 10 2G
let vx1r = real(v(cms))
let vx1i = imag(v(cms))
let ix1r = real(vic#branch)
let ix1i = imag(vic#branch)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 2G
let vx2r = real(v(cms))
let vx2i = imag(v(cms))
let ix2r = real(vic#branch)
let ix2i = imag(vic#branch)
let vx1r = ac3.vx1r
let vx1i = ac3.vx1i
let ix1r = ac3.ix1r
let ix1i = ac3.ix1i
wrdata loop_cm.dat vx1r vx1i ix1r ix1i vx2r vx2i ix2r ix2i
.endc
.end
