* latch_noise: sa_latch's input-referred noise per decision, estimated (outside CI: `make yield`)
* ngspice's devices are silent in transient, so the noise comes from .noise of the latch's input
* pair at the start of a decision, integrated over the pair's integration time (nominal devices).
* 1) tran: sa_latch deciding +1 mV at 0.6 V common mode, clocked at 2 MHz through the kit buffer
*    as in the top netlist. T_int: from clk's mid-rise until the mean of an and ap has fallen by
*    10% of vdd, where the cross-coupled NMOS conduct and the pair's integration phase ends
*    (its later share, under regeneration, is left out: the estimate errs high).
* 2) noise: a copy of the latch's input pair and tail switch (XM1, XM2, XM7 of spice/sa_latch.sp,
*    same sizes; sweeps/yield.py holds the copy to the cell) biased as a decision starts: gates
*    at 0.6 V, drains at vdd (precharged x1, x2), tail gate at vdd. Output: the differential
*    drain current through zero-volt sources into noiseless CCVSs; ac: the same output per
*    volt of differential input (a noiseless VCVS makes the other side).
* Writes lt_tran.dat (time, clk, an, ap), lt_ac.dat (frequency, gain), lt_noise.dat
* (frequency, output noise); sweeps/yield_post.py latch_noise integrates the input-referred
* density times sinc^2(pi f T_int) (an integrator over T_int) and prints the rms.

Vdd vdd 0 {vdd}

* ---- 1) the latch deciding
Vclks clks 0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
Xbclk clk clks vdd 0 sg13g2_buf_2
Vinp inp 0 0.6005
Vinn inn 0 0.5995
Xlat vdd 0 inp inn clk q sa_latch
Cq q 0 8f

* ---- 2) the input pair and tail switch, copied from spice/sa_latch.sp
Vcmc cmc 0 0.6
Vd gpc cmc dc 0 ac 1
Egn gnc cmc gpc cmc -1
Vs1 vdd x1c 0
Vs2 vdd x2c 0
XM1c x1c gpc tlc 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=8p ad=8p ps=22u pd=22u
XM2c x2c gnc tlc 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=8p ad=8p ps=22u pd=22u
XM7c tlc vdd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
H1 o1 0 Vs1 1k
H2 o2 0 Vs2 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.01n 2u 0 0.5n
let vclk = v(clk)
let van = v(xlat.an)
let vap = v(xlat.ap)
wrdata lt_tran.dat vclk van vap
ac dec 20 1k 100G
let gain = abs((v(o1) - v(o2)) / (v(gpc) - v(gnc)))
wrdata lt_ac.dat gain
noise v(o1,o2) Vd dec 20 1k 100G
setplot noise1
let onoise = onoise_spectrum
wrdata lt_noise.dat onoise
.endc
.end
