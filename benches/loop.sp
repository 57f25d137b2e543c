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
* vx1r vx1i ix1r ix1i vx2r vx2i ix2r ix2i (v(x) and i(Vi) of each run; DM: the p-side probe).
.param vad=0 iad=0 vac=0 iac=0

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vvcm vcm 0 0.6
Xbias vdd 0 ibias icore idac bias_mirror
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

.control
set wr_singlescale
set wr_vecnames
save outp cms vip#branch vic#branch
* DM, run 1 and run 2
alterparam vad=1
reset
ac dec 40 10 2G
let vx1r = real(v(outp))
let vx1i = imag(v(outp))
let ix1r = real(vip#branch)
let ix1i = imag(vip#branch)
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
wrdata loop_dm.dat vx1r vx1i ix1r ix1i vx2r vx2i ix2r ix2i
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
