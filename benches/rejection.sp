* rejection: PSRR and CMRR of the amplifier, open loop, with the DC servo of benches/ac.sp
* A symmetric fully differential circuit shows no supply or common-mode path to its differential
* output; mismatch (and the extracted core's small asymmetries) make one, so the rows run over
* the fixed mismatch seeds.
* Circuit and loads as benches/ac.sp: ota_core (extracted), bias_mirror, trim_ref, trim_dac at
* code 0 (cal low), cal_switch with cal and eq low, the latch with its clock low, 1 pF per output;
* the 1 GH / 1 F servo holds the DC (input CM = output CM = vcm) and is open above 1 Hz.
* Three ac runs on the same operating point, one source live in each (alter of the AC magnitudes):
*   dm:  the source differential, +0.5 / -0.5 per side  -> adm = (v(outp)-v(outn)) per volt
*   sup: vdd, 1 V                                        -> asup = (v(outp)-v(outn)) per volt
*   cm:  the source common mode, +1 on both sides         -> acm = (v(outp)-v(outn)) per volt
* PSRR = |adm| / |asup|, CMRR = |adm| / |acm| (benches/measure.py rejection), at the lowest
* frequency (1 Hz, the DC figure) and at 1 MHz.
* Writes rejection.dat: frequency, adm, asup, acm (magnitudes).

* supplies and bias
Vvdd vdd 0 dc {vdd} ac 0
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

* source through 1 kOhm (differential in the first run)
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
set wr_singlescale
set wr_vecnames
save outp outn
* dm
ac dec 10 1 10Meg
let adm = abs(v(outp) - v(outn))
* sup
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 10 1 10Meg
let asup = abs(v(outp) - v(outn))
* cm
alter @vvdd[acmag] = 0
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
alter @vsn[acphase] = 0
ac dec 10 1 10Meg
let acm = abs(v(outp) - v(outn))
let adm = ac1.adm
let asup = ac2.asup
wrdata rejection.dat adm asup acm
.endc
.end
