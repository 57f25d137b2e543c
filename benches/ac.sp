* ac: ota_core open loop, 1 pF per output, DC held by a bench L-C servo
* Writes ac.dat: frequency, hmag = |v(outp)-v(outn)| for 1 V differential input, hph = phase (deg,
* continuous); cmag, cph: the core's own transfer (v(outp)-v(outn))/(v(gp)-v(gn)); imag, iph: the
* input network's transfer (v(gp)-v(gn)) per volt of source (1 kOhm against the switch and gates)
* Servo: 1 GH from each output to the opposite input closes a DC unity-gain loop (input CM = output
* CM = vcm); 1 F couples the 1 kOhm-fed source. Both act below 1 Hz only.

* supplies and bias
Vvdd vdd 0 {vdd}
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

* device under test (cms joined to cmi)
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p

* differential source, +0.5 / -0.5 per side, through 1 kOhm
Vsp sp 0 dc 0.6 ac 0.5
Vsn sn 0 dc 0.6 ac 0.5 180
Rsp sp sp1 1k
Rsn sn sn1 1k
Cbp sp1 inp 1
Cbn sn1 inn 1
* DC servo (bench): outp -> inn, outn -> inp
Lfp outp inn 1G
Lfn outn inp 1G

.control
save outp outn gp gn
ac dec 40 1 2G
* hv: outputs over the source (the ugbw and gain rows); cv: the core's own transfer, outputs
* over its gates gp-gn (the non-dominant pole, free of the input pole); iv: gates over source
let hv = v(outp) - v(outn)
let cv = hv / (v(gp) - v(gn))
let iv = v(gp) - v(gn)
let hmag = abs(hv)
let hph = 180/pi*cph(hv)
let cmag = abs(cv)
let cph = 180/pi*cph(cv)
let imag = abs(iv)
let iph = 180/pi*cph(iv)
set wr_singlescale
set wr_vecnames
wrdata ac.dat hmag hph cmag cph imag iph
.endc
.end
