* power: supply power of the analog blocks at the amplifier's linear operating point, as in use
* (the specified unity-gain capacitive feedback, as benches/step.sp), with the controls as the
* controller leaves them after done (cal, eq and lclk low) and the code at +31, -31 and 0.
* Three copies of the whole analog circuit, one for each code, each on its own supply:
*   inputs at 0.6 V through 1 kOhm and 1 pF input caps, 1 pF feedback caps (outn -> inp,
*   outp -> inn), 1 pF on each output; bench switches short outn to inp and outp to inn until
*   40 ns (unity gain, feedback caps empty), then the inputs float on their caps alone, so the
*   outputs sit at the CM loop's level with the code's offset between them (a few tens of mV),
*   never at a rail. With the code's offset held open loop, one second stage starves.
* Each supply current, with its copy's 10 uA bias pushed from the same supply, is averaged over
* 1-2 us of a transient (an operating point can silently fall back to a transient one).
* Writes power.dat: time, vdd, idd_pos (code +31), idd_neg (code -31), idd_zero (code 0).
* Figures (benches/measure.py power): power_mw, the largest of the three codes' mean vdd x idd;
* idd_pos_ua, idd_neg_ua, idd_zero_ua.

* one copy: bias, core, DAC, switches, latch, the kit buffers of the controls, and its bench
* feedback; c5..c0 are the code levels before the buffers
.subckt pwr_copy vdd vcm rstc c5 c4 c3 c2 c1 c0
Ib vdd ibias dc 10u
Vin src 0 dc 0.6
Rsp src sp1 1k
Rsn src sn1 1k
Cip sp1 inp 1p
Cin sn1 inn 1p
Cfp outp inn 1p
Cfn outn inp 1p
Srp outn inp rstc 0 rsw
Srn outp inn rstc 0 rsw
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
Xcore vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Xdac vdd 0 idac d1p d1n calb t5b t4b t3b t2b t1b t0b trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn calb eqb gp gn vcm cal_switch
Xlat vdd 0 outp outn lclkb q sa_latch
Cq q 0 10f
CLp outp 0 1p
CLn outn 0 1p
Xb_t5 t5b c5 vdd 0 sg13g2_buf_1
Xb_t4 t4b c4 vdd 0 sg13g2_buf_1
Xb_t3 t3b c3 vdd 0 sg13g2_buf_1
Xb_t2 t2b c2 vdd 0 sg13g2_buf_1
Xb_t1 t1b c1 vdd 0 sg13g2_buf_1
Xb_t0 t0b c0 vdd 0 sg13g2_buf_1
Xb_cal calb 0 vdd 0 sg13g2_buf_4
Xb_eq eqb 0 vdd 0 sg13g2_buf_4
Xb_lclk lclkb 0 vdd 0 sg13g2_buf_2
.ends pwr_copy

.model rsw sw vt=0.5 vh=0.1 ron=10 roff=1e13
Vrst rstc 0 pwl(0 1 40n 1 41n 0)
Vcm vcm 0 dc 0.6
Vhi hi 0 {vdd}

* code +31 (sign 1, every magnitude bit), -31 (sign 0, every magnitude bit), 0
Vddp vddp 0 {vdd}
Xpos vddp vcm rstc hi hi hi hi hi hi pwr_copy
Vddn vddn 0 {vdd}
Xneg vddn vcm rstc 0 hi hi hi hi hi pwr_copy
Vdd0 vdd0 0 {vdd}
Xzero vdd0 vcm rstc 0 0 0 0 0 0 pwr_copy

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vddp) i(vddp) i(vddn) i(vdd0)
tran 1n 2u 1u
let vdd = v(vddp)
let idd_pos = -i(vddp)
let idd_neg = -i(vddn)
let idd_zero = -i(vdd0)
wrdata power.dat vdd idd_pos idd_neg idd_zero
.endc
.end
