* dac_step: trim_dac alone, its MSB transition (code 15 -> 16) against the mean unit, both signs.
* idac: an ideal 2 uA from vdd into idac, as bias_mirror sources it. d1p and d1n are held by
* voltage sources at the first stage's operating level: vdd - 0.47 V, the tt operating point
* (d1p = d1n = 0.73 V at 1.2 V in a tt run of the `headroom` bench of signoff/pegged_ota.toml,
* schematic blocks; that run gives 0.53 / 0.62 / 0.87 / 0.96 V at ss_cold / ss_hot / ff_cold /
* ff_hot, where this deck holds 0.61 / 0.61 / 0.85 / 0.85 V). cal = 0 (half cell steered to vdd).
* Codes from ideal 0 / vdd sources, the levels kit buffers give: each bench source is 0 or 1 V,
* scaled to the supply by a VCVS so that alter can set it.
* Six operating points: t5 = 1 at codes 15, 16, 31, then t5 = 0 at the same codes. Each records
* the current sunk from d1n and from d1p (positive into the DAC). Writes dac_step.dat, one row:
*   n15 n16 n31 p31o   (t5 = 1: d1n at 15, 16, 31; d1p at 31, the side it must not sink from)
*   p15 p16 p31 n31o   (t5 = 0: d1p at 15, 16, 31; d1n at 31)
* benches/dac_step.py gives the figures.

.param vsup={vdd}
.param vd1={vdd - 0.47}
Vdd vdd 0 {vsup}
Iidac vdd idac dc 2u
Vd1p d1p 0 {vd1}
Vd1n d1n 0 {vd1}

Xdut vdd 0 idac d1p d1n cal t5 t4 t3 t2 t1 t0 trim_dac

* logic: 0/1 V bench levels scaled to vdd
Vl5 l5 0 0
Vl4 l4 0 0
Vl3 l3 0 0
Vl2 l2 0 0
Vl1 l1 0 0
Vl0 l0 0 0
Vlc lc 0 0
E5 t5 0 l5 0 {vsup}
E4 t4 0 l4 0 {vsup}
E3 t3 0 l3 0 {vsup}
E2 t2 0 l2 0 {vsup}
E1 t1 0 l1 0 {vsup}
E0 t0 0 l0 0 {vsup}
Ec cal 0 lc 0 {vsup}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* ---- t5 = 1: the codes sink from d1n
alter Vl5 dc = 1
* code 15
alter Vl3 dc = 1
alter Vl2 dc = 1
alter Vl1 dc = 1
alter Vl0 dc = 1
op
let a = -i(Vd1n)
* code 16
alter Vl4 dc = 1
alter Vl3 dc = 0
alter Vl2 dc = 0
alter Vl1 dc = 0
alter Vl0 dc = 0
op
let a = -i(Vd1n)
* code 31
alter Vl3 dc = 1
alter Vl2 dc = 1
alter Vl1 dc = 1
alter Vl0 dc = 1
op
let a = -i(Vd1n)
let b = -i(Vd1p)
* ---- t5 = 0: the codes sink from d1p
alter Vl5 dc = 0
* code 31
op
let a = -i(Vd1p)
let b = -i(Vd1n)
* code 16
alter Vl3 dc = 0
alter Vl2 dc = 0
alter Vl1 dc = 0
alter Vl0 dc = 0
op
let a = -i(Vd1p)
* code 15
alter Vl4 dc = 0
alter Vl3 dc = 1
alter Vl2 dc = 1
alter Vl1 dc = 1
alter Vl0 dc = 1
op
let a = -i(Vd1p)
let n15 = op1.a
let n16 = op2.a
let n31 = op3.a
let p31o = op3.b
let p31 = op4.a
let n31o = op4.b
let p16 = op5.a
let p15 = op6.a
wrdata dac_step.dat n15 n16 n31 p31o p15 p16 p31 n31o
.endc
.end
