* startup: supply ramp 0 -> vdd in 1 us from t = 0, with the 10 uA bias, vcm and a 2 MHz clock present;
* ota_core in unity-gain capacitive feedback (1 pF caps), 1 pF per output.
* The DC path across each feedback cap is 50 kOhm here, not the 1 GOhm of loop and step: with 1 GOhm
* the inputs keep the charge shared at power-up (input CM near 0.3 V, where the pair's tail is starved)
* for about 2 ms, which the converter's reset switches remove in use; 50 kOhm x 2 pF = 0.1 us.
* Writes startup.dat: time, vdd, outp, outn, vcm

* ramped supply, bias from it, vcm present throughout
Vvdd vdd 0 pwl(0 0 1u {vdd})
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

* 2 MHz calibration clock, 50% duty, 1 ns edges, through 1 kOhm into 20 fF (a logic input)
Vclk clk 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
Rclk clk clkin 1k
Cclk clkin 0 20f

* device under test (cms joined to cmi)
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p

* source at 0.6 V through 1 kOhm, 1 pF input caps, 1 pF feedback caps
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp sp1 1k
Rsn sn sn1 1k
Cip sp1 inp 1p
Cin sn1 inn 1p
Cfp outp inn 1p
Rfp outp inn 50k
Cfn outn inp 1p
Rfn outn inp 50k

.control
save vdd outp outn vcm
tran 1n 4u 0 2n
let vdd = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd outp outn vcm
.endc
.end
