* cal_switch: input, first-stage and output switches of PeggedOffsetOTA's calibration.
*
* Ports: vdd vss inp inn d1p d1n outp outn cal eq gp gn vcm
*   inp/inn: the IP's input pins (the source stays live during calibration);
*   gp/gn:   the core's gate nodes.
*   cal low:  series gates inp-gp and inn-gn on (R_on <= 490 Ohm, 0.4-0.8 V, every corner).
*   cal high: series gates off; gp and gn each tied to vcm (so the gates are shorted together
*             through vcm while the source keeps driving the open pins).
*   eq high:  d1p-d1n and outp-outn shorted (R_on(outp-outn) <= 0.6 kOhm at 0.45-0.6 V, every corner).
*   cal and eq come from kit buffers; their complements are made here.
*
* Sizing basis (a sweep of a transmission gate at fixed total width, 1 uA through it, nodes
* 0.4-0.8 V): at ss_cold (1.08 V, -40 C) both devices sit near threshold at mid-rail. Minimum-L
* gates there read 10x their typical resistance (thresholds 0.57 V n with body effect, 0.59 V p);
* L = 0.25 um lowers both thresholds (this kit's halo devices) and gives the least R x gate
* area. With both gates overdriven by only ~0.1 V, the NMOS (gate at 1.08 V, Vs <= 0.6 V) is
* worth as much as the PMOS there: at 30 um in all, equal widths read 1405 Ohm worst over
* 0.4-0.8 V at ss_cold (L = 0.25 um); weighting to the PMOS only lost (L = 0.3 um: p = 2n, 3n,
* 4n read 1.4x, 2.1x, 3.2x the equal-width figure), so the shunt gates are balanced; the series
* gates are weighted to the PMOS since the pins' leakage was found (review Y1, below), at a cost in
* R_on, not for R_on.
* The equalisers see one node level each (d1 at vdd - Vsg6, the outputs at vcm) and are weighted
* to the device that conducts there at ss_cold (below).
* Measured (1 uA through each gate; worst over the range; ss_cold / tt / ff_hot):
*   series 0.4-0.8 V: 490 / 137 / 91 Ohm (NMOS 19u, PMOS 76u; 288 / 100 / 44 with 76u + 76u);
*   outp-outn 0.45-0.6 V: 584 / 127 / 81 Ohm;
*   d1p-d1n at the d1 level of each corner (0.525 / 0.71 / 0.93 V): 0.57k / 0.55k / 0.59k Ohm
*   (worst over 0.45-0.8 V: 4.2k Ohm at ss_cold, 0.65 V); shunt to vcm: 3.9k / 0.63k / 0.39k Ohm.
* Cost: the series gates put 0.41-0.54 pF (both sides of the switch together) on each input
* with 76u + 76u; with the NMOS at 19u the `ac` bench's input pole (1 kOhm source, R_on, the
* switch and the gates) rose from 155-175 MHz to 191-215 MHz over the five corners. The open
* equaliser 43 fF on each output, and 14 fF on each of d1p/d1n (d1 switch, eq low).
* Multi-finger devices: junction areas as W x 0.2 um (shared strips), perimeters W/2 + 2 um.

.subckt cal_switch vdd vss inp inn d1p d1n outp outn cal eq gp gn vcm
* ---- complements (calb drives the series NMOS and shunt PMOS, ~0.3 pF; eqb the eq PMOS,
* ~0.1 pF: edges of a few ns)
XMic_p calb cal vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=5u pd=5u
XMic_n calb cal vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMie_p eqb eq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMie_n eqb eq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- series gates, on while cal low. The pins' input current (review Y1) is theirs: at ff_hot
* each pin sourced 15.7 nA with 76u + 76u, 12.5 nA of it the PMOS's drain/source junctions to
* its n-well at vdd (no mismatch: common to both pins) and 3.6 nA the NMOS's gate current (gate
* at vdd, channel at 0.6 V; it follows the mismatch draw: the two pins differed by up to 0.13
* nA over six seeds, which a converter's floating summing nodes integrate as I T / Cs). So the
* NMOS is 19u (a quarter of the gate current and of its spread: <= 0.04 nA between the pins at
* ff_hot) and the PMOS stays 76u, which carries the worst point (0.65 V at ss_cold, where the
* NMOS is nearly off): 490 Ohm there (288 with 76u + 76u), the worst over 0.4-0.8 V and the five
* corners; with the 1 kOhm source the smaller gate capacitance keeps the input pole (ac bench).
XMsp_n gp calb inp vss sg13_lv_nmos w=19u l=0.25u ng=2 as=3.8p ad=3.8p ps=11.5u pd=11.5u
XMsp_p gp cal inp vdd sg13_lv_pmos w=76u l=0.25u ng=8 as=15.2p ad=15.2p ps=40u pd=40u
XMsn_n gn calb inn vss sg13_lv_nmos w=19u l=0.25u ng=2 as=3.8p ad=3.8p ps=11.5u pd=11.5u
XMsn_p gn cal inn vdd sg13_lv_pmos w=76u l=0.25u ng=8 as=15.2p ad=15.2p ps=40u pd=40u

* ---- shunt gates, on while cal high: gp and gn to vcm. Only leakage of the open series
* gates flows here (nA at ff_hot), so a few kOhm leaves uV between the gates; small, so
* that they load gp/gn little while off.
XMhp_n gp cal vcm vss sg13_lv_nmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMhp_p gp calb vcm vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMhn_n gn cal vcm vss sg13_lv_nmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMhn_p gn calb vcm vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* ---- output equaliser, on while eq: near the second stage's strength (1/gm6 ~ 0.35 kOhm), so
* that the step gm6 Vos2 R_on/2 left by the second stages' own mismatch stays about 1 mV (R6).
* The outputs sit at vcm (0.6 V) while eq is on, where at ss_cold the NMOS is nearly off
* (Vgs 0.48 V) and the PMOS carries it: PMOS 52u (584 Ohm at ss_cold, 0.6 V; 872 Ohm with
* 26u), NMOS 26u for the pull from a low rail. 43 fF on each output with eq off (30 fF with
* 26u + 26u): the output load is the non-dominant pole's, so the PMOS was not made wider
XMeo_n outp eq outn vss sg13_lv_nmos w=26u l=0.25u ng=4 as=5.2p ad=5.2p ps=15u pd=15u
XMeo_p outp eqb outn vdd sg13_lv_pmos w=52u l=0.25u ng=8 as=10.4p ad=10.4p ps=28u pd=28u

* ---- first-stage equaliser: d1p/d1n are high-impedance nodes (~0.1 MOhm) carrying Cc, and
* the second stages' gates. While eq is on, the first stage's offset current flows through this
* switch, and gm6 turns the voltage it leaves into the step left on the outputs as eq opens
* (R6: <= 3 mV). d1 sits at vdd - Vsg6: 0.525 V at ss_cold, where only the NMOS conducts
* (Vgs 0.55 V), 0.59-0.93 V at the other corners, where the PMOS takes over. So the NMOS is
* 16u (R_on 0.57k Ohm at ss_cold against 2.9k with 4u), the PMOS stays 4u. The 12 um added
* put 7 fF more on each of d1p/d1n, which lowers the non-dominant pole (13.7 fF on each with
* eq off, was 6.7 fF with 4u + 4u; d1n held). Both equalisers together: eq step at ss_cold
* 1.1-2.4 mV over 6 seeds (4.6-10.1 mV before; doc/design-notes.md)
XMed_n d1p eq d1n vss sg13_lv_nmos w=16u l=0.25u ng=2 as=3.2p ad=3.2p ps=10u pd=10u
XMed_p d1p eqb d1n vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cal_switch
