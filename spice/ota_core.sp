* ota_core: fully differential two-stage Miller OTA of PeggedOffsetOTA (IHP SG13G2, sg13_lv)
* Ports: vdd vss inp inn outp outn d1p d1n vcm ibn cms cmi
*   inp drives d1p, d1p drives outp's stage (outp in phase with inp).
*   ibn: 10 uA sourced in by bias_mirror; sets every NMOS current source.
*   cms: midpoint of the output CM sense; cmi: sensing gate of the CM error amplifier.
*   cms and cmi are joined outside (top netlist, benches); the CM loop probe breaks them.
* Sizing basis: sizing/gmid_*.sp sweeps and doc/design-notes.md "ota_core and bias_mirror".
* NMOS output conductance in this kit is high (gm/gds 23 at L = 1 um, 0.25 V; 43 at L = 2 um,
* 0.6 V; 42 at L = 4 um, 0.4 V), so the input pair and the second-stage sinks are self-cascoded
* composites: a bottom device and a wider top device on one gate. The top holds the bottom's Vds
* near 60-90 mV: 4-8x lower gds than one device, the same gm in weak inversion, no bias line.
* Figures in the comments are tt, 27 C, from the benches' operating point.
* Drawn: layout/ota_core.tcl draws this netlist (device sizes kept equal there; LVS checks it),
* and every bench simulates the extracted layout, so this file carries no estimated wire loads.
* Sizes of the second stage, Cc, Rz and the pair's top devices: doc/design-notes.md, "Stage 2,
* V1" (the non-dominant pole at 3x the UGB).
.subckt ota_core vdd vss inp inn outp outn d1p d1n vcm ibn cms cmi

* ---- NMOS reference: composite diode taking ibn (10 uA) ----
* bottom 4u/1u + top 8u/1u: the unit cell of the composite sinks (17 fingers each);
* 2.5 uA/um keeps the overdrive low, so the plain tails on this gate keep their vdsat low
XMRB xr ibn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRT ibn ibn xr vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- input pair: composite devices, L = 1 um, weak inversion (gm/ID about 20 at 20 uA) ----
* bottom 28u/1u sets gm (weak inversion, composite gm1 about 0.35 mS at 20 uA); top 112u/0.7u (4x W)
* holds the bottom's Vds near 60 mV and cuts the composite's gds 8x; L 0.7 um (not 1 um) halves
* the top's gate and drain charge on x1/d1, which lifts the non-dominant pole 10% at ff_cold for
* 0.8 dB of gain (doc/design-notes.md, V1)
XM1B x1 inp tl vss sg13_lv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XM1T d1p inp x1 vss sg13_lv_nmos w=112u l=0.7u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
XM2B x2 inn tl vss sg13_lv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XM2T d1n inn x2 vss sg13_lv_nmos w=112u l=0.7u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u

* ---- tail: plain NMOS, 40 uA from the composite diode's gate ----
* 12.5u/1.5u: about 4x the composite diode (its equivalent L is 1.5 um): 40 uA; vdsat 0.15 V at
* ss_cold against 0.23 V of Vds (plain, not composite, for that headroom)
XM5 tl ibn vss vss sg13_lv_nmos w=12.5u l=1.5u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u

* ---- first-stage loads: PMOS sources, gates from the CM error amplifier ----
* 15u/1u at 20 uA (gm/ID about 10, gds 1.8 uS): L 1 um keeps the CM mirror pole (XM11 on cmfb)
* near 60 MHz; vdsat 0.19 V against 0.5 V of Vsd; takes the DAC's 7 uA (3.5 uA a side)
XM3 d1p cmfb vdd vdd sg13_lv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM4 d1n cmfb vdd vdd sg13_lv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* ---- second stages: PMOS common source, 233 uA ----
* 130u/0.25u at 233 uA: gm6 about 3 mS against C1 near 0.35 pF; the non-dominant pole must sit at
* 3x the UGB at ff_cold, where the UGB is highest; L 0.25 um (not 0.6) cuts cgg 2.4x for 1.5 dB
* of A2 (62.6 dB left at ss_hot); W barely moves the pole at this L (100u and 160u: +-1%)
XM6P outp d1p vdd vdd sg13_lv_pmos w=130u l=0.25u ng=10 as=28.6p ad=24.7p ps=160.4u pd=133.8u
XM6N outn d1n vdd vdd sg13_lv_pmos w=130u l=0.25u ng=10 as=28.6p ad=24.7p ps=160.4u pd=133.8u
* composite sinks, 22 fingers of the reference cell (4u and 8u fingers): 233 uA; VA about 10 V
* against 4 V for one 2 um device; the composite needs about 0.3 V at the output; 22 not 17
* fingers for gm6 (the pole), 613 uA in all at tt (0.74 mW)
XM7PB x7p ibn vss vss sg13_lv_nmos w=88u l=1u ng=22 as=18.03p ad=16.53p ps=105.0u pd=96.27u
XM7PT outp ibn x7p vss sg13_lv_nmos w=176u l=1u ng=22 as=36.06p ad=33.05p ps=201.0u pd=184.3u
XM7NB x7n ibn vss vss sg13_lv_nmos w=88u l=1u ng=22 as=18.03p ad=16.53p ps=105.0u pd=96.27u
XM7NT outn ibn x7n vss sg13_lv_nmos w=176u l=1u ng=22 as=36.06p ad=33.05p ps=201.0u pd=184.3u

* ---- Miller compensation: Cc with nulling resistor Rz in series ----
* Cc 1.0 pF (26u x 26u, 1.5 fF/um2): GBW = gm1/(2 pi Cc), 37.6 MHz at ss_hot with Rz's zero;
* slew 40 uA / Cc = 40 V/us
* Rz rppd 1u x 5.4u: 1.5 kOhm (1.35 kOhm at bcs), about 4/gm6: the zero sits in the left
* half-plane near the second-stage pole and lends phase up to 3x the UGB; 1.0 kOhm left the
* non-dominant pole 15% lower, 2.0 kOhm brings Rz x C1 down onto it
XCCP outp zp cap_cmim w=26u l=26u
XRZP zp d1p vss rppd w=1u l=5.4u m=1 b=0
XCCN outn zn cap_cmim w=26u l=26u
XRZN zn d1n vss rppd w=1u l=5.4u m=1 b=0

* ---- output CM sense: rhigh to cms, bypassed by cap_cmim ----
* rhigh 0.5u x 580u: 1.7 MOhm nominal, 1.0 MOhm at bcs and 125 C (A2 loading under 3%)
* bypass 5u x 5u (38 fF): larger ones slow the CM start-up tail (R x Cb), smaller ones cost CM
* phase (the sense doublet against the rhigh's own 55 fF and XM8's gate)
XRSP outp cms vss rhigh w=0.5u l=580u m=1 b=0
XRSN outn cms vss rhigh w=0.5u l=580u m=1 b=0
XCSP outp cms cap_cmim w=5u l=5u
XCSN outn cms cap_cmim w=5u l=5u

* ---- CM error amplifier: NMOS pair cmi / vcm, 40 uA tail, PMOS diode loads ----
* sign: cmi high -> XM8 more current -> cmfb lower -> loads push d1p/d1n up -> XM6 less -> outputs down
XM8 cmfb cmi tc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM9 dcm vcm tc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 10u/1u pair at 20 uA a side (gm/ID about 11); CM loop crossing 5-10 MHz
* diode XM11 matches the loads XM3/XM4 (15u/1u, 1:1 at 20 uA); XM12 balances XM9's drain
XM11 cmfb cmfb vdd vdd sg13_lv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM12 dcm dcm vdd vdd sg13_lv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
* CM amplifier tail: the same 40 uA device as XM5
XM10 tc ibn vss vss sg13_lv_nmos w=12.5u l=1.5u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u

.ends ota_core
