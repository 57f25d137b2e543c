* noise: input-referred noise of the amplifier, open loop, as the `ac` bench loads it
* An ESTIMATE from .noise (small-signal noise at the operating point): ngspice has no periodic
* noise analysis and its devices are silent in transient, so the clocked circuit's noise while
* it calibrates is not simulated here (sweeps/amp_noise.sp estimates that, outside CI).
* Circuit and loads as benches/ac.sp: ota_core (extracted), bias_mirror, trim_ref, trim_dac at
* code 0 (cal low), cal_switch with cal and eq low (the series gates' noise counts), the latch
* with its clock low, 1 pF per output; DC held by the same 1 GH / 1 F servo (open above 1 Hz).
* The 1 kOhm source resistors are noiseless (noisy=0): the figure is the amplifier's own, referred
* to the source pins; the source's 2 kOhm adds 4kT x 2 kOhm (5.8 nV/rtHz at 27 C) in quadrature.
* ac: the differential gain from the source, hmag = |v(outp)-v(outn)| per volt differential;
* noise: v(outp,outn), same frequencies. No `save` line (it voids the noise plot).
* Writes noise_ac.dat (frequency, hmag) and noise_out.dat (frequency, onoise, V/rtHz at the
* outputs); benches/measure.py noise refers the noise to the input, reads the densities at
* 1 kHz and 1 MHz and integrates from 1 Hz to the unity-gain frequency.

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

* differential source, +0.5 / -0.5 per side, through 1 kOhm (noiseless: the source's own)
Vsp sp 0 dc 0.6 ac 0.5
Vsn sn 0 dc 0.6 ac 0.5 180
Rsp sp sp1 1k noisy=0
Rsn sn sn1 1k noisy=0
Cbp sp1 inp 1
Cbn sn1 inn 1
* DC servo (bench): outp -> inn, outn -> inp
Lfp outp inn 1G
Lfn outn inp 1G

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1G
let hmag = abs(v(outp) - v(outn))
wrdata noise_ac.dat hmag
noise v(outp,outn) Vsp dec 20 1 1G
setplot noise1
let onoise = onoise_spectrum
wrdata noise_out.dat onoise
.endc
.end
