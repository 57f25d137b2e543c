* sa_latch: StrongARM comparator with an SR latch, reads the sign of PeggedOffsetOTA's output.
*
* Ports: vdd vss inp inn clk q
*   clk low: reset (an, ap, x1, x2 precharged to vdd, tail off).
*   clk rising: decide; q = 1 when inp > inn, held by the NOR pair until the next rising edge
*   (while clk is low both an and ap sit high, so both set inputs are low: "hold").
*   Inputs are the OTA outputs: 0.6 V common mode, after 500 ns of integration anywhere from
*   rail to rail. An input near 0 V simply leaves its side off, which decides the same way.
*
* Sizing basis: input-referred offset sigma <= 2 mV. The pair's Vth mismatch is
* 3.9 mV/sqrt(WL) per device: 40u/0.5u (20 um^2) gives 1.23 mV for the pair. Wide and short so
* that it runs in weak inversion on the small tail current (tail 2u/0.5u), where its gm/ID is
* highest against the latch devices behind it. Offset sensitivities (5 mV gate steps, 24u pair):
* the cross-coupled NMOS refer to the input x0.22 at 4u/1u (x0.16 at 2u/2u), the PMOS x0.10
* (x0.52 when the NMOS were 2u/2u: weak NMOS let the PMOS decide), the reset and output
* devices under x0.06. Sum: about 1.4 mV; 1.65 mV measured over 10 seeds at tt.
* Input capacitance: 48 fF while reset (what the OTA sees during integration), 0.23 pF with
* clk high after a decision. It is mostly the pair's gate-to-bulk and overlap capacitance,
* about 2.5 fF per um^2 of pair, so sigma^2 x C is fixed near 79 mV^2 fF by the kit: a 20 fF
* input would leave the pair alone at 2 mV. The offset limit was kept.
* Speed: L = 0.5 um keeps the pair's Vth low (0.35 V at ss_cold, 0.51 V at minimum L), so a
* 0.6 V common mode decides 1 mV in about 2 ns even at 1.08 V, -40 C; common modes 0.3-0.9 V and rail-to-rail inputs
* decide correctly at ss_cold and ff_hot.

.subckt sa_latch vdd vss inp inn clk q
* ---- input pair and tail switch
XM1 x1 inp tl vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8p ad=8p ps=22u pd=22u
XM2 x2 inn tl vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8p ad=8p ps=22u pd=22u
XM7 tl clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- cross-coupled inverters (an falls when inp > inn)
XM3 an ap x1 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 ap an x2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 an ap vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 ap an vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- reset: all four internal nodes to vdd while clk is low
XMr1 an clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 ap clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- an/ap each drive one minimum inverter: both inverters sit in the same state at every
* decision, so an and ap see equal loads (driving the latch's gates directly made the load
* depend on the held q, a 2 fF imbalance that decided every 1 mV input the held way)
XMia_p sset an vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMia_n sset an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib_p sres ap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib_n sres ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- SR latch, NOR pair: sset high (an low: inp > inn) sets q, sres high resets it,
* both low (reset phase) holds. q = NOR(sres, qb), qb = NOR(sset, q)
XMa1 qa sres vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2 q qb qa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa3 q sres vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1 qc sset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2 qb q qc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb3 qb sset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sa_latch
