* swing: differential output swing and slew rate of the amplifier on transistors, open loop
* Circuit and loads as benches/ac.sp: ota_core (extracted), bias_mirror, trim_ref, trim_dac at
* code 0 (cal low), cal_switch with cal and eq low, the latch with its clock low, 1 pF per output.
* No servo: the source drives the pins through 1 kOhm per side, DC-coupled.
* 1. dc: the differential source vid swept over +-1.6 mV around 0.6 V common mode (2 uV steps;
*    the gain has fallen 6 dB within 0.4 mV of balance at tt and ss_cold, 0.51 mV at ss_hot).
*    The swing is read where the incremental gain d vod / d vid has fallen 6 dB from its value
*    at balance (vod = 0), on each side (benches/measure.py swing).
* 2. tran: the source steps -0.2 -> +0.2 V at 0.3 us, back at 1.6 us, again at 2.9 us (1 ns
*    edges): +-0.2 V steers the pair fully and the outputs slew from limit to limit; the slew
*    rate is the mean slope over 20-80% of each swing, the slower of rise and fall (the pattern
*    of model/slew.sp, whose bench loop the operating point does not need here: it starts at
*    the -0.2 V limit). 2 ns largest step: 38.535 V/us at tt against 38.530 at 1 ns, in 60% of
*    the time.
* Writes swing.dat (vid, vod) and slew.dat (time, vin = v(sp) - v(sn), vout = v(outp) - v(outn)).

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vvcm vcm 0 0.6
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
* the core's neighbours as they load it after calibration (as benches/ac.sp)
Xdac vdd 0 idac d1p d1n 0 0 0 0 0 0 0 trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn 0 0 gp gn vcm cal_switch
Xlat vdd 0 outp outn 0 q sa_latch
Cq q 0 10f

* device under test (cms joined to cmi)
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p

* differential source around 0.6 V: half of vid on each side (the n side mirrors the p side's
* half about the common mode); the dc sweep overrides the dc value, which the transient's
* operating point takes (-0.2 V differential, the pwl's start)
Vsc sc 0 0.6
Vhp sp sc dc -0.1 pwl(0 -0.1 0.3u -0.1 0.301u 0.1 1.6u 0.1 1.601u -0.1 2.9u -0.1 2.901u 0.1)
Ehn sn sc sc sp 1
Rsp sp inp 1k
Rsn sn inn 1k

.control
set wr_singlescale
set wr_vecnames
save sp sn outp outn
dc Vhp -0.8m 0.8m 1u
let vid = v(sp) - v(sn)
let vod = v(outp) - v(outn)
wrdata swing.dat vid vod
tran 1n 4.2u 0 2n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata slew.dat vin vout
.endc
.end
