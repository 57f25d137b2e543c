* power: the analog blocks held as after calibration (cal, eq and lclk low; the code at +31,
* every DAC unit on), idle, inputs at 0.6 V through 1 kOhm, 1 pF on each output. The supply
* current, with the 10 uA bias pushed from the same supply, is averaged over 1-2 us of a
* transient (an operating point can silently fall back to a transient one).
* Figure (benches/measure.py power): power_mw = mean of vdd x idd.


Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6
Vin src 0 dc 0.6
Rsp src inp 1k
Rsn src inn 1k

Xbias vdd 0 ibias icore idac bias_mirror
Xcore vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Xdac vdd 0 idac d1p d1n calb t5b t4b t3b t2b t1b t0b trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn calb eqb gp gn vcm cal_switch
Xlat vdd 0 outp outn lclkb q sa_latch
Cq q 0 10f
CLp outp 0 1p
CLn outn 0 1p

* the controls, as the controller leaves them after done, through the same kit buffers
Vhi hi 0 {vdd}
Xb_t5 t5b hi vdd 0 sg13g2_buf_1
Xb_t4 t4b hi vdd 0 sg13g2_buf_1
Xb_t3 t3b hi vdd 0 sg13g2_buf_1
Xb_t2 t2b hi vdd 0 sg13g2_buf_1
Xb_t1 t1b hi vdd 0 sg13g2_buf_1
Xb_t0 t0b hi vdd 0 sg13g2_buf_1
Xb_cal calb 0 vdd 0 sg13g2_buf_4
Xb_eq eqb 0 vdd 0 sg13g2_buf_4
Xb_lclk lclkb 0 vdd 0 sg13g2_buf_2

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) i(vdd)
tran 1n 2u 1u
let idd = -i(vdd)
wrdata power.dat vdd idd
.endc
.end
