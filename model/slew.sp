* slew: the `ac` bench's circuit and loads (benches/ac.sp) overdriven open loop, for the model's
* slew rate and output swing (model/model_bench.py runs it with the corner's header and netlist;
* it is not a bench of its own).
* As in the cal bench, a bench loop (outn -> 1 kOhm -> inp, outp -> 1 kOhm -> inn) holds the
* operating point until 0.2 us; then the loop opens and the differential source drives the
* inputs through its 1 kOhm per side: +-0.2 V steers the pair fully, and the outputs slew from
* limit to limit. Source edges: -0.2 -> +0.2 V at 0.3 us, back at 1.6 us, again at 2.9 us.
* (The ac bench's 1 GH / 1 F servo stops ngspice's transient at its first point.)
* Writes slew.dat: time, vin = v(sp) - v(sn), vout = v(outp) - v(outn)

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vvcm vcm 0 0.6
Xbias vdd 0 ibias icore iref bias_mirror
Xref vdd 0 vcm iref idac trim_ref
* the core's neighbours as in benches/ac.sp
Xdac vdd 0 idac d1p d1n 0 0 0 0 0 0 0 trim_dac
Xsw vdd 0 inp inn d1p d1n outp outn 0 0 gp gn vcm cal_switch
Xlat vdd 0 outp outn 0 q sa_latch
Cq q 0 10f

* device under test (cms joined to cmi)
Xdut vdd 0 gp gn outp outn d1p d1n vcm icore cms cms ota_core
Cl_p outp 0 1p
Cl_n outn 0 1p

* bench loop control: high = loop closed (source off) until 0.2 us
Vloop loopc 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Vnloop nloopc 0 pwl(0 0 0.2u 0 0.202u {vdd})
.model bsw sw vt={vdd/2} vh=0.05 ron=0.1 roff=1e12
* differential source around 0.6 V
Vsp sp 0 pwl(0 0.5 0.3u 0.5 0.301u 0.7 1.6u 0.7 1.601u 0.5 2.9u 0.5 2.901u 0.7)
Vsn sn 0 pwl(0 0.7 0.3u 0.7 0.301u 0.5 1.6u 0.5 1.601u 0.7 2.9u 0.7 2.901u 0.5)
Ssp sp fp nloopc 0 bsw
Ssn sn fn nloopc 0 bsw
Slp outn fp loopc 0 bsw
Sln outp fn loopc 0 bsw
Rsp fp inp 1k
Rsn fn inn 1k

.control
save sp sn outp outn
tran 0.5n 4.2u 0 1n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata slew.dat vin vout
.endc
.end
