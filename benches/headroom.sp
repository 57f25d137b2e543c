* headroom: ota_core operating point at 0.6 V input common mode (inputs tied to vcm through 1 kOhm,
* outputs at vcm by the CM loop). Writes headroom.dat, one row:
*   vds_m1 vdsat_m1 vds_m2 vdsat_m2 vds_tail vdsat_tail
* The input devices are self-cascoded composites (bottom XM1B / XM2B, top XM1T / XM2T on one
* gate): vds_m1 = v(d1p) - v(tail), the composite's whole drain-source voltage, and
* vdsat_m1 = v(x1) - v(tail) + vdss(XM1T): the composite saturates when its top device does,
* so vds_m1 - vdsat_m1 is the top device's own margin. vdss is PSP's saturation voltage.
* Device names are the schematic's (extracted netlists renumber devices).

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

* device under test (cms joined to cmi), inputs at 0.6 V through 1 kOhm, 1 pF per output
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p
Rsp vcm inp 1k
Rsn vcm inn 1k

.control
save vcm d1p d1n xdut.tl xdut.x1 xdut.x2 @n.xdut.xm1t.nsg13_lv_nmos[vdss] @n.xdut.xm2t.nsg13_lv_nmos[vdss] @n.xdut.xm5.nsg13_lv_nmos[vdss]
op
* new plot whose scale is the input common mode, then one row of named figures
let d1p = v(d1p)
let d1n = v(d1n)
let tl = v(xdut.tl)
let x1 = v(xdut.x1)
let x2 = v(xdut.x2)
let s1 = @n.xdut.xm1t.nsg13_lv_nmos[vdss]
let s2 = @n.xdut.xm2t.nsg13_lv_nmos[vdss]
let st = @n.xdut.xm5.nsg13_lv_nmos[vdss]
let vin = v(vcm)
setplot new
let vcm_in = op1.vin
setscale vcm_in
let vds_m1 = op1.d1p - op1.tl
let vdsat_m1 = op1.x1 - op1.tl + op1.s1
let vds_m2 = op1.d1n - op1.tl
let vdsat_m2 = op1.x2 - op1.tl + op1.s2
let vds_tail = op1.tl
let vdsat_tail = op1.st
set wr_singlescale
set wr_vecnames
wrdata headroom.dat vds_m1 vdsat_m1 vds_m2 vdsat_m2 vds_tail vdsat_tail
.endc
.end
