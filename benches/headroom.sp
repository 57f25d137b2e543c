* headroom: ota_core operating point at 0.6 V input common mode (inputs tied to vcm through 1 kOhm,
* outputs at vcm by the CM loop). Writes headroom.dat, one row:
*   vds_m1 vdsat_m1 vds_m2 vdsat_m2 vds_tail vdsat_tail
* The input devices are self-cascoded composites (bottom XM1B / XM2B, top XM1T / XM2T on one
* gate): vds_m1 = v(d1p) - v(tl), the composite's whole drain-source voltage, and
* vdsat_m1 = v(x1) - v(tl) + vdss(top): the composite saturates when its top device does,
* so vds_m1 - vdsat_m1 is the top device's own margin. vdss is PSP's saturation voltage.
* The bench probes nets only (tl, x1, x2 are labelled in the core's layout; d1p, d1n, gp, gn and
* icore are the core's pins): a drawn core's extracted netlist renumbers its devices, so each
* vdss is read from a replica device here in the bench, of the same kind and size as the core's,
* whose gate, source, bulk and drain are held by VCVS at the core device's own node voltages.
* The replicas load nothing in the core. Their sizes copy spice/ota_core.sp (XM1T, XM2T, XM5)
* and must follow it (tests/test_measure.py compares them).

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

* device under test (cms joined to cmi), inputs at 0.6 V through 1 kOhm, 1 pF per output
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p
Rsp vcm inp 1k
Rsn vcm inn 1k

* replicas (bulk at vss as in the core): top devices of the pair (gate gp / gn, source x1 / x2,
* drain d1p / d1n) and the tail (gate icore, the core's ibn; source vss; drain tl)
E1g r1g 0 gp 0 1
E1s r1s 0 xdut.x1 0 1
E1d r1d 0 d1p 0 1
XR1T r1d r1g r1s 0 sg13_lv_nmos w=112u l=0.7u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
E2g r2g 0 gn 0 1
E2s r2s 0 xdut.x2 0 1
E2d r2d 0 d1n 0 1
XR2T r2d r2g r2s 0 sg13_lv_nmos w=112u l=0.7u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
E5g r5g 0 icore 0 1
E5d r5d 0 xdut.tl 0 1
XR5 r5d r5g 0 0 sg13_lv_nmos w=12.5u l=1.5u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u

.control
save vcm d1p d1n xdut.tl xdut.x1 xdut.x2 @n.xr1t.nsg13_lv_nmos[vdss] @n.xr2t.nsg13_lv_nmos[vdss] @n.xr5.nsg13_lv_nmos[vdss]
op
* new plot whose scale is the input common mode, then one row of named figures
let d1p = v(d1p)
let d1n = v(d1n)
let tl = v(xdut.tl)
let x1 = v(xdut.x1)
let x2 = v(xdut.x2)
let s1 = @n.xr1t.nsg13_lv_nmos[vdss]
let s2 = @n.xr2t.nsg13_lv_nmos[vdss]
let st = @n.xr5.nsg13_lv_nmos[vdss]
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
