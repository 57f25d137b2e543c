* converter: the whole IP, trim_sar co-simulated (d_cosim, as benches/cal.sp), as the integrator
* of a first-order fully differential switched-capacitor delta-sigma modulator on the same 2 MHz
* clk, with the background trim (bgen, bgwin) running in the converter's reset windows.
*
* The modulator (zero differential input: both input sources at 0.6 V):
*   summing nodes = the IP's pins inp/inn, floating (no resistor to any source);
*   Ci = 1 pF (two 0.5 pF cap_cmim units in parallel, so Cs/Ci is 1/2 by construction)
*     outn -> inp and outp -> inn (the negative-feedback sense of benches/cal.sp's loop);
*   Cs = 0.5 pF (one unit) per side, bottom-plate sampling:
*     phase 1: top plate -> vcm through S1e, which opens first (phase 1e), bottom plate -> the
*       input (0.6 V);
*     phase 2: bottom plate -> the reference, top plate -> the summing node;
*   reference: vrp = 0.75 V, vrn = 0.45 V, Vref = vrp - vrn = 0.3 V differential. With the held
*     bit b = 1 (outp > outn at the last decision) the p side's bottom plate goes to vrn and the
*     n side's to vrp (-Vref at the input), with b = 0 the other way (+Vref), so a positive
*     V(outp)-V(outn) is pushed down (negative feedback). One period moves V(outp)-V(outn) by
*     (Cs/Ci) Vref = 0.15 V: the idle pattern stays within about +-0.15 V differential.
*   comparator: a second sa_latch on outp/outn, clocked through a kit buffer 5 ns after phase 2
*     opens, only in conversions (in reset its kick would land in the IP's own decision); its q
*     is held by a d_dff for the next phase 2's reference polarity.
*   reset: a T switch across each Ci (two series transmission gates, their midpoint tied to vcm
*     while open, so that the open gate on the summing node's side holds V(inp) - vcm, the pins'
*     common-mode drift of 2-13 mV in runs at tt and ff_hot, instead of the integrator's output
*     swing of up to 75 mV a side, and leaks less into the floating node). Closed before each
*     background window's W0 until 150 ns after its W2 (bgbusy fell 2.9 ns after W2 in a tt run):
*     the window and about 147 ns after. In reset phase 1 and 1e stay closed (Cs's plates at vcm
*     and the 0.6 V input), phase 2 and the comparator stay off.
*
* Sequence (clk rises R_m = 0.1 + 0.5 m us):
*   pg rises at 50 ns; the IP calibrates (done at R_17 = 8.6 us); the converter idles in reset.
*   step: at 8.70 us, right after done, +0.69 mV (1.5 LSB at about 0.46 mV a LSB) in series with
*     the core's gp, between cal_switch's gp and the core's gate (Vstep in the copy of the top
*     netlist below): both the converter (pins connected) and the background decisions (cal
*     high: pins open, cal_switch's gp at vcm) see it; it is temperature-flat (a source). The
*     pins' offset V(inp)-V(inn) falls by 0.69 mV, so the code must rise (a code one higher moves
*     it up by one LSB: review R1), by 1 or 2 LSB as the calibration's residual lies.
*   bgen rises at 8.75 us (after done).
*   tracking: 9 windows back to back, W0 = R_18 + 3 j cycles (9.1 .. 21.1 us; bgwin W0-150 ns ..
*     W0+1.1 us), the converter in reset throughout; the 9th is the conversion's reset window.
*     After done the first window tests the up edge, the one this step needs, and every vote is
*     followed by a test of its edge (rtl/trim_sar.sv), so 1 LSB takes 4 windows and 2 LSB 8: the
*     9 windows cover the worst case of a 1.5 LSB step and leave at least one window at the new
*     code (a correct code must not move).
*   conversion: reset released 150 ns after the 9th window's W2 = R_44 (22.25 us), 4 integrating
*     periods (phase 2 at R_45 .. R_48), read until 24.55 us; the run ends at 24.6 us.
*   The plan's converter bench runs a few conversions between calibration and the step; this
*     one goes from calibration to the step at once, and its tracking windows are the
*     converter's reset between conversions, so that 20 runs (five corners by four seeds) fit CI:
*     this form takes about 190 s a run at tt (two runs at once), an earlier one with a conversion
*     before the step and 14 windows 255-285 s.

* Readings (benches/measure.py converter): after each phase 2 (at R+450 ns), V(outp)-V(outn) and
* the pins' V(inp)-V(inn) (the IP's pins: the summing nodes' side of the step); during it, the
* held bit and vref; the trim pins after each window; bgbusy; the step's own voltage
* V(gpc)-V(gp). Only these nodes are saved; tran's largest step is 5 ns.

.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"]
.param tstep=8.70u vstep=0.69m

* ---- a copy of the top netlist's subckt (spice/pegged_ota.sp) with the step: every line equal
* to the original but the name and the lines after a "* STEP:" comment (tests/test_converter.py)
.subckt pegged_ota_step vdd vss ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2
+ trim1 trim0 bgen bgwin bgbusy

* ---- analog blocks
Xbias vdd vss ibias icore iref bias_mirror
* the DAC's reference: a replica of the pair makes idac = gm_rep x V_R (V_R = a ratio of vcm)
Xref vdd vss vcm iref idac trim_ref
* core gates gp/gn are reached through cal_switch's series gates (open while cal)
* STEP: the core's gp is gpc, one step source away from cal_switch's gp
Xcore vdd vss gpc gn outp outn d1p d1n vcm icore cms cms ota_core
* STEP: the bench's offset step, temperature-flat, at tstep
Vstep gpc gp pwl(0 0 {tstep} 0 {tstep+2n} {vstep})
Xdac vdd vss idac d1p d1n calb t5b t4b t3b t2b t1b t0b trim_dac
Xsw vdd vss inp inn d1p d1n outp outn calb eqb gp gn vcm cal_switch
Xlat vdd vss outp outn lclkb q sa_latch

* ---- estimated wire loads on the long nets (cparasitic, from a floorplan of the blocks)
* outputs run to the latch and the equaliser, d1p/d1n to the DAC, about 60-80 um each
Xw_outp outp vss cparasitic c=8f
Xw_outn outn vss cparasitic c=8f
Xw_d1p d1p vss cparasitic c=6f
Xw_d1n d1n vss cparasitic c=6f
Xw_gp gp vss cparasitic c=4f
Xw_gn gn vss cparasitic c=4f
Xw_q q vss cparasitic c=3f

* ---- the controller, co-simulated: inputs {clk, pg, cmp, bgen, bgwin}, outputs {trim[5:0],
* done, cal, eq, lclk, bgbusy}; in a d_cosim instance the first node of a list is the vector's
* top bit.
* The input bridges switch at mid-supply (one threshold, so no clock edge reads as unknown).
* An unknown logic output (the trim code before the first power-good: the code has no reset,
* it holds from done to the next pg rise) reaches the buffers as 0, so the circuit starts at
* code zero in simulation; in silicon the code is random until the first calibration, and
* nothing reads it before done.
.model pg_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pg_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n
Ain [clk pg q bgen bgwin] [dclk dpg dq dbgen dbgwin] pg_in
Alogic [dclk dpg dq dbgen dbgwin] [dt5 dt4 dt3 dt2 dt1 dt0 ddone dcal deq dlclk dbgbusy]
+ trim_sar_logic
Aout [dt5 dt4 dt3 dt2 dt1 dt0 ddone dcal deq dlclk dbgbusy]
+ [lt5 lt4 lt3 lt2 lt1 lt0 ldone lcal leq llclk lbgbusy] pg_out

* ---- kit buffers between the logic and every analog gate it drives
* buf_1 where the load is a few small gates (DAC routing, the latch's clock input);
* buf_4 for eq and cal, which each drive the long-L transmission gates of cal_switch
Xb_t5 t5b lt5 vdd vss sg13g2_buf_1
Xb_t4 t4b lt4 vdd vss sg13g2_buf_1
Xb_t3 t3b lt3 vdd vss sg13g2_buf_1
Xb_t2 t2b lt2 vdd vss sg13g2_buf_1
Xb_t1 t1b lt1 vdd vss sg13g2_buf_1
Xb_t0 t0b lt0 vdd vss sg13g2_buf_1
Xb_cal calb lcal vdd vss sg13g2_buf_4
Xb_eq eqb leq vdd vss sg13g2_buf_4
Xb_lclk lclkb llclk vdd vss sg13g2_buf_2
* output pins, on buffers of their own so that a pin's load never slows the analog gates
Xo_done done ldone vdd vss sg13g2_buf_2
Xo_bgbusy bgbusy lbgbusy vdd vss sg13g2_buf_2
Xo_t5 trim5 lt5 vdd vss sg13g2_buf_2
Xo_t4 trim4 lt4 vdd vss sg13g2_buf_2
Xo_t3 trim3 lt3 vdd vss sg13g2_buf_2
Xo_t2 trim2 lt2 vdd vss sg13g2_buf_2
Xo_t1 trim1 lt1 vdd vss sg13g2_buf_2
Xo_t0 trim0 lt0 vdd vss sg13g2_buf_2
.ends pegged_ota_step

* ---- supplies, clock, pg (as benches/cal.sp)
Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 dc 0.6
Vclk clks 0 pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
Rclk clks clk 50
Vpg pgs 0 pwl(0 0 50n 0 52n {vdd})
Rpg pgs pg 1k

* ---- the IP with the step in series with its core's gp
Xdut vdd 0 ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2 trim1 trim0
+ bgen bgwin bgbusy pegged_ota_step
Cdone done 0 5f
Cbgbusy bgbusy 0 5f
Ct5 trim5 0 5f
Ct4 trim4 0 5f
Ct3 trim3 0 5f
Ct2 trim2 0 5f
Ct1 trim1 0 5f
Ct0 trim0 0 5f

* ---- background trim: bgen after done; bgwin one pulse a window (W0 - 150 ns .. W0 + 1.1 us):
* 9 windows W0 = 9.1 us + 1.5 us j (j = 0 .. 8), the last the conversion's reset window
Vbgen bgen 0 pwl(0 0 8750n 0 8752n {vdd})
Vbgwin bgwin 0 pwl(0 0
+ 8950n 0 8952n {vdd} 10200n {vdd} 10202n 0
+ 10450n 0 10452n {vdd} 11700n {vdd} 11702n 0
+ 11950n 0 11952n {vdd} 13200n {vdd} 13202n 0
+ 13450n 0 13452n {vdd} 14700n {vdd} 14702n 0
+ 14950n 0 14952n {vdd} 16200n {vdd} 16202n 0
+ 16450n 0 16452n {vdd} 17700n {vdd} 17702n 0
+ 17950n 0 17952n {vdd} 19200n {vdd} 19202n 0
+ 19450n 0 19452n {vdd} 20700n {vdd} 20702n 0
+ 20950n 0 20952n {vdd} 22200n {vdd} 22202n 0)

* ---- the modulator's timing: ideal sources timed to clk (rise R = 100 ns + k 500 ns), each
* conversion's own pulses (NP = 4 periods), idle elsewhere so that the reset intervals cost the
* simulation nothing. Period k: phase 1 in the clk-low half before R_k, phase 2 after R_k:
*   phase 1e low R-25 .. R+255 ns, phase 1 low R-18 .. R+255 ns (high elsewhere: in reset and
*   between conversions Cs's plates sit at vcm and the input); phase 2 high R+5 .. R+233 ns;
*   comparator clock R+238 .. R+338 ns; the bit register's clock rises at R+400 ns.
* The integrator is read at R+450 ns, in phase 1 after phase 2 has opened and the comparator has
* kicked and settled (reading before phase 2 opens would leave out that opening's charge).
* the conversion: phase 2 at R_45 .. R_48 (22.6 .. 24.1 us).
* reset: closed from t = 0 through calibration and the 9 windows; released 150 ns after the
* last window's W2 (R_44 = 22.1 us).
Vrst rsts 0 pwl(0 {vdd} 22250n {vdd} 22251n 0)
Vp1e p1es 0 pulse({vdd} 0 22575n 0.2n 0.2n 280n 500n 4)
Vp1 p1s 0 pulse({vdd} 0 22582n 0.2n 0.2n 273n 500n 4)
Vp2 p2s 0 pulse(0 {vdd} 22605n 0.2n 0.2n 228n 500n 4)
Vcck ccks 0 pulse(0 {vdd} 22838n 0.2n 0.2n 100n 500n 4)
Vbck bcks 0 pulse(0 {vdd} 23000n 0.2n 0.2n 50n 500n 4)

* ---- glue logic (XSPICE): gates 0.1 ns, bridges 1 ns edges, small against the 5-23 ns gaps
.model cv_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model cv_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model cv_and d_and rise_delay=0.1n fall_delay=0.1n
.model cv_inv d_inverter rise_delay=0.1n fall_delay=0.1n
.model cv_dff d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n
+ fall_delay=0.1n
Acv_in [rsts p1es p1s p2s ccks bcks q2] [drst dph1e dph1 dph2 dcckg dbck dq2] cv_in
Acv_nrst drst drstb cv_inv
* the held bit: q2 taken at R+400 ns (162 ns after the comparator fired), used in the next phase 2
Acv_bit dq2 dbck NULL NULL dbit dbitb cv_dff
Acv_sa [dph2 dbit] dsa cv_and
Acv_sb [dph2 dbitb] dsb cv_and
Acv_i1 dph1e dph1eb cv_inv
Acv_i2 dph1 dph1b cv_inv
Acv_i3 dph2 dph2b cv_inv
Acv_i4 dsa dsab cv_inv
Acv_i5 dsb dsbb cv_inv
Acv_out [drst drstb dph1e dph1eb dph1 dph1b dph2 dph2b dsa dsab dsb dsbb dcckg dbit]
+ [rst rstb ph1e ph1eb ph1 ph1b ph2 ph2b sa sab sb sbb cckl bit] cv_out

* ---- references and input (ideal)
Vrp vrp 0 dc 0.75
Vrn vrn 0 dc 0.45
Vinp vinp 0 dc 0.6
Vinn vinn 0 dc 0.6

* ---- capacitors: one cap_cmim unit 18.2u x 18.2u = 0.4998 pF (1.5 fF/um^2 and 40 aF/um of
* edge); Cs is one unit, Ci two in parallel. The top plate (PLUS) faces the summing node.
XCsp tp bp cap_cmim w=18.2u l=18.2u
XCsn tn bn cap_cmim w=18.2u l=18.2u
XCip1 inp outn cap_cmim w=18.2u l=18.2u
XCip2 inp outn cap_cmim w=18.2u l=18.2u
XCin1 inn outp cap_cmim w=18.2u l=18.2u
XCin2 inn outp cap_cmim w=18.2u l=18.2u

* ---- switches: transmission gates, L = 0.25 um (this kit's halo devices: lower thresholds at
* ss_cold than minimum L, spice/cal_switch.sp). Sampling and charge-transfer gates 2u + 2u:
* about 10 kOhm at ss_cold (0.4-0.8 V, scaled from cal_switch's 1405 Ohm at 30 um in all), so
* Cs settles in 5 ns, 45 time constants a phase; small so that each opening puts little charge
* on Cs (the top-plate gates S1e and S2 switch at vcm, a fixed level: what stays is common
* mode, and only the devices' mismatch reaches the differential charge).
* single finger: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um)
* S1e: top plate to vcm (phase 1e)
XM1ep_n tp ph1e vcm 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1ep_p tp ph1eb vcm vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1en_n tn ph1e vcm 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1en_p tn ph1eb vcm vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S1: bottom plate to the input (phase 1)
XM1p_n bp ph1 vinp 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1p_p bp ph1b vinp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1n_n bn ph1 vinn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1n_p bn ph1b vinn vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S2: top plate to the summing node (phase 2)
XM2p_n tp ph2 inp 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2p_p tp ph2b inp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2n_n tn ph2 inn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2n_p tn ph2b inn vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* SA (phase 2, b = 1): p bottom plate to vrn, n bottom plate to vrp
XMap_n bp sa vrn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMap_p bp sab vrn vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan_n bn sa vrp 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan_p bn sab vrp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* SB (phase 2, b = 0): p bottom plate to vrp, n bottom plate to vrn
XMbp_n bp sb vrp 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp_p bp sbb vrp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn_n bn sb vrn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn_p bn sbb vrn vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset T switch across each Ci: output -> RA -> mid -> RB -> summing node, mid -> RC -> vcm
* while open. RA and RB 24u + 24u each (4 fingers; about 0.9 kOhm each at ss_cold, scaled as
* above, so that the reset loop's extra pole, 1.8 kOhm against the pin's 0.4-0.54 pF, sits near
* 170 MHz, several times the specified 35 MHz bandwidth); RC 2u + 2u (it only holds mid while
* RA and RB are open). A run of this bench at tt (nominal devices): V(outp)-V(outn) within
* 3 uV of its final value 40 ns after W2.
* four fingers: as = ad = W x 0.2 um, ps = pd = W/2 + 2 um (spice/cal_switch.sp's rule)
XMrap_n outn rst mp 0 sg13_lv_nmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrap_p outn rstb mp vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrbp_n mp rst inp 0 sg13_lv_nmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrbp_p mp rstb inp vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrcp_n mp rstb vcm 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrcp_p mp rst vcm vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMran_n outp rst mn 0 sg13_lv_nmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMran_p outp rstb mn vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrbn_n mn rst inn 0 sg13_lv_nmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrbn_p mn rstb inn vdd sg13_lv_pmos w=24u l=0.25u ng=4 as=4.8p ad=4.8p ps=14u pd=14u
XMrcn_n mn rstb vcm 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrcn_p mn rst vcm vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- the comparator: a second sa_latch on the outputs, its clock through a kit buffer
Xbc cclk cckl vdd 0 sg13g2_buf_2
Xcmp vdd 0 outp outn cclk q2 sa_latch
Cq2 q2 0 5f

* 1 TOhm from every node to ground (ngspice's rshunt): without it the operating point failed at
* ff_cold on two of four seeds (gmin and source stepping and the transient op all failed, every
* node NaN; clean-clone CI run of 6d24319); it draws 0.6 pA at 0.6 V, a fortieth of the least
* pin current (`pinbias`: 0.026 nA at ss_cold) and nothing between the two pins
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vcm) v(done) v(bgbusy) v(rst) v(ph2) v(bit) v(outp) v(outn) v(inp) v(inn)
+ v(xdut.gpc) v(xdut.gp) v(vrp) v(vrn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 24.6u 0 5n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vsc = (v(inp) + v(inn)) / 2
let vstep = v(xdut.gpc) - v(xdut.gp)
let vref = v(vrp) - v(vrn)
let t5 = v(trim5)
let t4 = v(trim4)
let t3 = v(trim3)
let t2 = v(trim2)
let t1 = v(trim1)
let t0 = v(trim0)
wrdata converter.dat vdd vcm done bgbusy rst ph2 bit vod vid vsc vstep vref t5 t4 t3 t2 t1 t0
.endc
.end
