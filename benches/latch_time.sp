* latch_time: sa_latch alone deciding +1 mV and -1 mV at 0.6 V common mode, and its input capacitance in reset
* The latch clock is the logic's lclk (rtl/trim_sar.sv): high from a falling edge of the 2 MHz clk
* (F1) to the next rising edge (R2), where the logic samples q: 250 ns high in every 1 us decision.
* Here an ideal 0/vdd pulse of that timing (0.2 ns edges, as the logic's bridge gives) through a
* kit sg13g2_buf_2, the buffer that drives the latch's clk in spice/pegged_ota.sp.
* Inputs: ideal sources at 0.6 V common mode, each through 450 Ohm with 1 pF to ground, the OTA
* output as the latch sees it: 1/gm6 (gm6 about 2.2 mS) above the OTA's dominant pole, where Cc
* closes the second stage on itself, and the specification's 1 pF load that takes the kickback.
* Differential input, changed 100 ns after each decision ends (clk low, reset):
*   decision 0 at 0.75 us: -1 mV (sets q low; not measured)
*   decision 1 at 1.75 us: +1 mV (q must rise)
*   decision 2 at 2.75 us: -1 mV (q must fall)
* q loads one kit logic input (sg13g2_buf_1's A, 2 fF after it).
* Vmp (0 V) sits between the 1 pF node and inp: the latch's own input current. AC at 1 MHz on the
* operating point (clk low: reset, an/ap/x1/x2 at vdd) gives its input capacitance at inp.
* Writes latch_time.dat (time, vdd, clk, q, vsrc = the sources' differential, vin = v(inp)-v(inn)) and
* latch_cin.dat (cin_f: Im(I/V)/(2 pi f) at inp, F); benches/latch_time.py prints the figures.

Vvdd vdd 0 {vdd}

* latch clock: the logic's lclk through the kit buffer
Vlc lcs 0 pulse(0 {vdd} 0.75u 0.2n 0.2n 250n 1u)
Xbclk clk lcs vdd 0 sg13g2_buf_2

* differential source: -1 mV, +1 mV, -1 mV about 0.6 V
Vsp sp 0 pwl(0 0.5995 1.1u 0.5995 1.11u 0.6005 2.1u 0.6005 2.11u 0.5995) ac 1
Vsn sn 0 pwl(0 0.6005 1.1u 0.6005 1.11u 0.5995 2.1u 0.5995 2.11u 0.6005)
Rsp sp inpc 450
Rsn sn innc 450
Cp inpc 0 1p
Cn innc 0 1p
Vmp inpc inp 0
Vmn innc inn 0

Xdut vdd 0 inp inn clk q sa_latch

* q into one logic input
Xbq qo q vdd 0 sg13g2_buf_1
Cqo qo 0 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 1meg 1meg
let cin_f = imag(i(vmp) / v(inp)) / (2 * pi * 1e6)
wrdata latch_cin.dat cin_f
save vdd clk q sp sn inp inn
tran 0.05n 3.05u 0 0.05n
let vsrc = v(sp) - v(sn)
let vin = v(inp) - v(inn)
wrdata latch_time.dat vdd clk q vsrc vin
.endc
.end
