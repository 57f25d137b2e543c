* cal: the whole circuit calibrating once, trim_sar co-simulated in Icarus (d_cosim).
* One transient:
*   0 - 2.6 us     bench loop closed: outn -> 1k -> inp, outp -> 1k -> inn, a unity-gain DC
*                  loop, so V(inp)-V(inn) settles to the offset (offset before, code as at power-up)
*   2.6 us         loop opened; the source is connected through its 1 kOhm per side and stays
*                  live through calibration: 10 mV peak differential at 100 kHz, so that the
*                  decisions see both signs of a live input (the input-switch review case)
*   3.0 us         pg rises; calibration runs; done must rise within 12 us
*   15.2 - 16.4 us loop closed again: offset after (code held)
* Clock 2 MHz at 50% duty, 1 ns edges, through 50 Ohm; pg through 1 kOhm with a 2 ns edge.
* 1 pF on each output (the specification's load).
* Figures (benches/measure.py cal): offset_before_mv, offset_after_mv (magnitudes, signs
* apart), t_done_us, eq_residue_mv (V(outp)-V(outn) 20 ns after each eq release), the code.

.include $ROOT/spice/pegged_ota.sp
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"]

Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6
Vclk clks 0 pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
Rclk clks clk 50
Vpg pgs 0 pwl(0 0 3u 0 3.002u {vdd})
Rpg pgs pg 1k

* bench loop control: high = loop closed (source off), low = source on
Vloop loopc 0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0 15.2u 0 15.202u {vdd})
Vnloop nloopc 0 pwl(0 0 2.6u 0 2.602u {vdd} 15.2u {vdd} 15.202u 0)
.model bsw sw vt={vdd/2} vh=0.05 ron=0.1 roff=1e12

* the differential source, 0.6 V common mode, 10 mV peak differential at 100 kHz
Vsp sp 0 dc 0.6 sin(0.6 5m 100k)
Vsn sn 0 dc 0.6 sin(0.6 -5m 100k)
Ssp sp fp nloopc 0 bsw
Ssn sn fn nloopc 0 bsw
Slp outn fp loopc 0 bsw
Sln outp fn loopc 0 bsw
Rsp fp inp 1k
Rsn fn inn 1k

* background trim off (bgen and bgwin low): the foreground calibration alone
Xdut vdd 0 ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2 trim1 trim0
+ 0 0 bgbusy pegged_ota
CLp outp 0 1p
CLn outn 0 1p
* the pins' loads: a logic input each
Cdone done 0 5f
Cbgbusy bgbusy 0 5f
Ct5 trim5 0 5f
Ct4 trim4 0 5f
Ct3 trim3 0 5f
Ct2 trim2 0 5f
Ct1 trim1 0 5f
Ct0 trim0 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(pg) v(done) v(xdut.eqb) v(xdut.lclkb) v(loopc) v(inp) v(inn) v(outp) v(outn)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* largest step 5 ns (2 ns until stage 6B): a run at tt, nominal devices, read every figure the
* same to five digits in 63% of the time (48 s against 76 s), which CI's converter bench needs
tran 1n 16.4u 0 5n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let eqg = v(xdut.eqb)
let lclkg = v(xdut.lclkb)
let t5 = v(trim5)
let t4 = v(trim4)
let t3 = v(trim3)
let t2 = v(trim2)
let t1 = v(trim1)
let t0 = v(trim0)
wrdata cal.dat vdd pg done eqg lclkg loopc vid vod t5 t4 t3 t2 t1 t0
.endc
.end
