* trim: amplifier and trim DAC in a DC unity-gain loop at codes 0, +31 and -31.
* bias_mirror + ota_core + trim_dac + cal_switch (cal = 0, eq = 0: series input gates on,
* equalisers off). The loop: outn -> 1 kOhm -> inp, outp -> 1 kOhm -> inn, so that
* V(inp) - V(inn) settles to the offset (the point where V(outp) = V(outn)). 1 pF per output,
* cms joined to cmi, 10 uA from vdd into ibias, vcm 0.6 V.
* Logic inputs come from bench sources through kit buffers (as in the top netlist); each source
* is 0 or 1 V, scaled to the supply by a bench VCVS so that alter can set it.
* Writes trim.dat (one row: vos0 vosp vosn, volts); benches/measure.py trim gives the figures.

.param vsup={vdd}
Vdd vdd 0 {vsup}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6

Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
Xcore vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Xdac vdd 0 idac d1p d1n calb t5b t4b t3b t2b t1b t0b trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn calb eqb gp gn vcm cal_switch

* unity-gain DC loop through the 1 kOhm source resistors
Rfp outn inp 1k
Rfn outp inn 1k
CLp outp 0 1p
CLn outn 0 1p

* wire loads as in the top netlist (cparasitic: estimated)
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_d1p d1p 0 6f
Cw_d1n d1n 0 6f
Cw_gp gp 0 4f
Cw_gn gn 0 4f

* logic: 0/1 V bench levels, scaled to vdd, through kit buffers
Vl5 l5 0 0
Vl4 l4 0 0
Vl3 l3 0 0
Vl2 l2 0 0
Vl1 l1 0 0
Vl0 l0 0 0
Vlc lc 0 0
Vle le 0 0
E5 a5 0 l5 0 {vsup}
E4 a4 0 l4 0 {vsup}
E3 a3 0 l3 0 {vsup}
E2 a2 0 l2 0 {vsup}
E1 a1 0 l1 0 {vsup}
E0 a0 0 l0 0 {vsup}
Ec ac 0 lc 0 {vsup}
Ee ae 0 le 0 {vsup}
Xb5 t5b a5 vdd 0 sg13g2_buf_1
Xb4 t4b a4 vdd 0 sg13g2_buf_1
Xb3 t3b a3 vdd 0 sg13g2_buf_1
Xb2 t2b a2 vdd 0 sg13g2_buf_1
Xb1 t1b a1 vdd 0 sg13g2_buf_1
Xb0 t0b a0 vdd 0 sg13g2_buf_1
Xbc calb ac vdd 0 sg13g2_buf_4
Xbe eqb ae vdd 0 sg13g2_buf_4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* code 0
op
let v0 = v(inp) - v(inn)
* code +31: sign high, all magnitude bits high
alter Vl5 dc = 1
alter Vl4 dc = 1
alter Vl3 dc = 1
alter Vl2 dc = 1
alter Vl1 dc = 1
alter Vl0 dc = 1
op
let vp = v(inp) - v(inn)
* code -31: sign low
alter Vl5 dc = 0
op
let vn = v(inp) - v(inn)
let vos0 = op1.v0
let vosp = op2.vp
let vosn = vn
wrdata trim.dat vos0 vosp vosn
.endc
.end
