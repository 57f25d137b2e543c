* core_ac: ota_core alone, open loop, 1 pF per output, DC held by a bench L-C servo
* Writes core_ac.dat: frequency, hmag = |v(outp)-v(outn)| for 1 V differential input,
* hph = phase (deg, continuous). The same servo and source as benches/ac.sp, without the
* core's neighbours: 10 uA from a bench source into the core's NMOS diode (ibn), vcm 0.6 V.
* Servo: 1 GH from each output to the opposite input closes a DC unity-gain loop (input CM =
* output CM = vcm); 1 F couples the 1 kOhm-fed source. Both act below 1 Hz only.

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibn 10u
Vvcm vcm 0 0.6

* device under test (cms joined to cmi)
Xdut vdd 0 inp inn outp outn d1p d1n vcm ibn cms cms ota_core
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
save outp outn
ac dec 40 1 2G
let hv = v(outp) - v(outn)
let hmag = abs(hv)
let hph = 180/pi*cph(hv)
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat hmag hph
.endc
.end
