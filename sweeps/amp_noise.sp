* amp_noise: the amplifier's input-referred noise while it calibrates (outside CI: `make yield`)
* The circuit of the cal bench's decisions, open loop, nominal devices: ota_core (extracted),
* bias_mirror, cal_switch with cal high and eq low (the gates tied to vcm through the shunt
* switches, whose noise counts; the series gates off, the source's pins parked at 0.6 V through
* 1 kOhm), trim_dac at code 0 with its cal input low (the half-unit cell off, so the open-loop
* operating point sits at the nominal offset, tens of nV, near balance), the latch with its
* clock low, 1 pF and the wire loads on each output as in the cal bench.
* ac: the core's own transfer (v(outp)-v(outn))/(v(gp)-v(gn)), driven by a differential AC
* current into the gates (no DC, no noise). noise: v(outp,outn).
* Writes an_ac.dat (frequency, gain), an_noise.dat (frequency, output noise) and an_op.dat (the
* outputs' DC); sweeps/yield_post.py amp_noise refers the noise to the gates and integrates it
* times sinc^2(pi f T) over one clock period T (the open-loop integration before the latch fires).

Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vvcm vcm 0 0.6
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
Xdac vdd 0 idac d1p d1n 0 0 0 0 0 0 0 trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn vdd 0 gp gn vcm cal_switch
Xlat vdd 0 outp outn 0 q sa_latch
Cq q 0 8f
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_d1p d1p 0 6f
Cw_d1n d1n 0 6f
Cw_gp gp 0 4f
Cw_gn gn 0 4f

* the source's pins, parked (the series gates are off while cal is high)
Vsrc src 0 0.6
Rsp src inp 1k
Rsn src inn 1k

* differential AC current into the gates, for the core's transfer
Iap 0 gp dc 0 ac 1u
Ian 0 gn dc 0 ac 1u 180

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vodc = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
wrdata an_op.dat vodc vocm
ac dec 20 1k 1G
let gain = abs((v(outp) - v(outn)) / (v(gp) - v(gn)))
wrdata an_ac.dat gain
noise v(outp,outn) Iap dec 20 1k 1G
setplot noise1
let onoise = onoise_spectrum
wrdata an_noise.dat onoise
.endc
.end
