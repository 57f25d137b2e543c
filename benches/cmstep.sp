* cmstep: ota_core in unity-gain capacitive feedback, 0.1 V common-mode step at the source
* Shows the CM loop's stability in the time domain. In this feedback the loop has an inner
* positive path (output CM -> feedback caps -> gates -> the plain tail's output conductance ->
* first-stage CM current of the wrong sign; see doc/design-notes.md), so its return ratio at
* cms-cmi has a right-half-plane pole, and the small-signal margin alone is not the whole story.
* Source: both sides 0.6 V -> 0.7 V at 100 ns (1 ns edges) through 1 kOhm, back at 600 ns.
* Same feedback, loads, neighbours and reset phase as benches/step.sp: 1 pF input caps, 1 pF
* feedback caps (outn -> inp, outp -> inn), 1 pF per output; bench switches short outn to inp
* and outp to inn until 40 ns (unity gain, feedback caps empty), then the inputs float on their
* caps alone.
* Writes cmstep.dat: time, vin = v(sp) + v(sn), vout = v(outp) + v(outn)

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

* device under test (cms joined to cmi)
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p

* common-mode step source through 1 kOhm per side, 1 pF input caps
Vsp sp 0 pwl(0 0.6 100n 0.6 101n 0.7 600n 0.7 601n 0.6)
Vsn sn 0 pwl(0 0.6 100n 0.6 101n 0.7 600n 0.7 601n 0.6)
Rsp sp sp1 1k
Rsn sn sn1 1k
Cip sp1 inp 1p
Cin sn1 inn 1p
* feedback
Cfp outp inn 1p
Cfn outn inp 1p
* reset phase: bench switches, closed until 40 ns
Vrst rstc 0 pwl(0 1 40n 1 41n 0)
.model rsw sw vt=0.5 vh=0.1 ron=10 roff=1e13
Srp outn inp rstc 0 rsw
Srn outp inn rstc 0 rsw

.control
save sp sn outp outn
tran 0.1n 1100n 0 0.2n
let vin = v(sp) + v(sn)
let vout = v(outp) + v(outn)
set wr_singlescale
set wr_vecnames
wrdata cmstep.dat vin vout
.endc
.end
