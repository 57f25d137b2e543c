* pinbias: the input current of each pin (review Y1), the whole circuit in operation with the
* calibration switches closed (cal low): pg held low, so the logic holds cal, eq and lclk low,
* and bgen, bgwin low. Both pins held at 0.6 V (vcm) by ideal sources; the amplifier is open
* loop, so its outputs sit at a rail, which the pins do not see (they reach only cal_switch's
* series gates and, through them, the core's gates).
* In a switched-capacitor converter the pins are floating summing nodes: the common part of
* the two currents moves their common mode, and the difference integrates as an offset of
* I x T / Cs (T the clock period, Cs the sampling capacitor).
* Figures (benches/measure.py pinbias): the mean current out of each pin over the last 0.4 us
* (signed: positive = the pin sources current), their mean and difference, and the difference
* as a converter offset at T = 500 ns (2 MHz) and Cs = 0.5 pF (the converter bench's).

.include $ROOT/spice/pegged_ota.sp
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"]

Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6
Vclk clks 0 pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
Rclk clks clk 50
Vpg pg 0 dc 0
* the pins: ideal sources at 0.6 V; i(V) counts current into the source's + node, i.e. out of
* the pin
Vip inp 0 dc 0.6
Vin inn 0 dc 0.6

Xdut vdd 0 ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2 trim1 trim0
+ 0 0 bgbusy pegged_ota
CLp outp 0 1p
CLn outn 0 1p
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
save i(Vip) i(Vin)
tran 1n 1u 0 5n
let iinp = i(Vip)
let iinn = i(Vin)
wrdata pinbias.dat iinp iinn
.endc
.end
