* PeggedOffsetOTA: top netlist. The six analog blocks, cms joined to cmi, and the calibration
* controller trim_sar, which runs in Icarus through ngspice's d_cosim. The deck that includes
* this file defines the model `trim_sar_logic` (d_cosim, simulation="ivlng", the image built
* by `make rtl`), because only the deck knows the project's path.
*
* Ports: vdd vss ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2 trim1 trim0
*        bgen bgwin bgbusy
*   ibias: 10 uA pushed into the pin; vcm: 0.6 V reference; clk: 2 MHz; pg: power-good;
*   inp/inn: the differential input (1 kOhm per side at the source); outp/outn: outputs;
*   done, trim5..trim0: the calibration flag and the sign-magnitude code (trim5 = sign);
*   bgen, bgwin: background trim enable and the converter's reset window (tie both low for the
*   foreground trim alone); bgbusy: a background decision runs (rtl/trim_sar.sv).
*
* The logic's inputs and outputs cross into it through XSPICE bridges at the controller's
* own boundary; every logic output then reaches its analog gate through a kit standard cell
* (transistor netlist from the kit), never through an ideal source.
.subckt pegged_ota vdd vss ibias vcm clk pg inp inn outp outn done trim5 trim4 trim3 trim2
+ trim1 trim0 bgen bgwin bgbusy

* ---- analog blocks
Xbias vdd vss ibias icore iref bias_mirror
* the DAC's reference: a replica of the pair makes idac = gm_rep x V_R (V_R = a ratio of vcm)
Xref vdd vss vcm iref idac trim_ref
* core gates gp/gn are reached through cal_switch's series gates (open while cal)
Xcore vdd vss gp gn outp outn d1p d1n vcm icore cms cms ota_core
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
.ends pegged_ota
