* trim_dac: signed six-bit current DAC of PeggedOffsetOTA, sinking from the first-stage nodes.
*
* Ports: vdd vss idac d1p d1n cal t5 t4 t3 t2 t1 t0
*   idac: 2 uA sourced into the diode by bias_mirror.
*   t5 = 1: the enabled units sink from d1n (positive code, raises Vos by code x LSB);
*   t5 = 0: they sink from d1p. t4..t0 enable 16/8/4/2/1 units.
*   cal = 1: the half-unit cell sinks from the side opposite the units (round to nearest).
*   Logic inputs swing 0..vdd from kit buffers; complements are made here.
*
* Basis: shift = I_code / gm1, gm1 the pair's transconductance per side (0.48 mS at the cold
* corners, 0.28 mS at 125 C with ota_core as it stands). The unit is idac / 10.5 = 0.19 uA (the
* diode is ten and a half cells), full scale 31 units = 5.9 uA: +/-12.5 mV at ss_cold and
* ff_cold (>= 12 mV), +/-21.5 mV at ss_hot, where the LSB is 0.69 mV (half LSB 0.35 mV). The
* range grows as T on a flat reference, so those two limits leave a window of only ~4% for the
* unit: retune the diode's cell count if gm1 of the core moves. Current drawn: 2 uA diode +
* 31.5 units (6.0 uA) = 8.1 uA, constant: a disabled unit is steered to vdd, so its cascode
* never collapses and the DAC's pull on d1p/d1n changes only by the steered current.
*
* Cell (self-cascode, Sooch style): the source device mu (1.6u/48u, long L, gm/ID about 10)
* and above it a cascode mc (4u/1u, 120x the W/L) on the same gate. The diode
* is made of the same cells, so every unit's mu sits at the diode's own Vds and copies its
* current at any corner, saturated or not (mu's Vds is 0.13-0.27 V over the corners).
* Matching: sigma(Vth) = 3.9 mV/sqrt(76.8) = 0.45 mV, dW 4 nm/1.6 um: sigma(I) about 0.6%, so
* the MSB step (31 units' errors) has sigma about 3.3% of an LSB (10 seeds at tt), 0.023 mV at
* ss_hot. Systematic MSB-step error < 0.016 LSB at every corner.
* Routing: x -> (en) -> y -> (s) -> d1n | (sb) -> d1p, and x -> (enb) -> vdd. NMOS switches at
* L = 0.5 um (lower Vth than minimum L in this kit, so x sits near 0.6 V at 1.08 V, -40 C, far
* above the ~0.25 V the cell needs), their widths in proportion to the weight so every weight's
* x sits at the same voltage (equal switches left the 16-unit x 0.1 V lower: -0.1 LSB at the
* MSB step through the cells' finite output resistance).

* ---- one unit current sink: mu (source) + mc (cascode), gates on vb, drain x
.subckt trim_dac_unit vb vss x
XMu nu vb vss vss sg13_lv_nmos w=1.6u l=48u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMc x vb nu vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends trim_dac_unit

* ---- half unit: the unit cell with each device doubled in length by a second copy of it in
* series (mu, mu, mc, mc on one gate, cascodes at the drain end as in the unit): only the unit's
* own W and L, so it tracks the unit, 0.492-0.499 of it over the corners. Half W read 0.449-0.514
* (narrow-width effect at 0.8 um); one 1.6u/96u source device 0.53-0.59 (this kit's Vth still
* falls about 10 mV per doubling of L at 24-96 um).
.subckt trim_dac_half vb vss x
XMu1 n1 vb vss vss sg13_lv_nmos w=1.6u l=48u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMu2 nu vb n1 vss sg13_lv_nmos w=1.6u l=48u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMc1 nc vb nu vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2 x vb nc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends trim_dac_half

* ---- routing of one weight: en routes x to y, s/sb pick the side, enb dumps x to vdd
* pos = node sunk when s = 1, neg = node sunk when s = 0
.subckt trim_dac_steer vdd vss x pos neg en enb s sb w=0.4u
XMen y en x vss sg13_lv_nmos w={w} l=0.5u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
XMsp pos s y vss sg13_lv_nmos w={w} l=0.5u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
XMsn neg sb y vss sg13_lv_nmos w={w} l=0.5u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
XMdmp vdd enb x vss sg13_lv_nmos w={w} l=0.5u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends trim_dac_steer

* ---- local inverter for the complements (minimum size; drives two switch gates)
.subckt trim_dac_inv vdd vss a y
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMn y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
.ends trim_dac_inv

.subckt trim_dac vdd vss idac d1p d1n cal t5 t4 t3 t2 t1 t0
* ---- diode: ten and a half unit cells with x tied to the gates (idac is vb): made of the very
* same cells, so that narrow-width effects cancel (one 9x-wide diode gave units 34% low)
XD0 idac vss idac trim_dac_unit
XD1 idac vss idac trim_dac_unit
XD2 idac vss idac trim_dac_unit
XD3 idac vss idac trim_dac_unit
XD4 idac vss idac trim_dac_unit
XD5 idac vss idac trim_dac_unit
XD6 idac vss idac trim_dac_unit
XD7 idac vss idac trim_dac_unit
XD8 idac vss idac trim_dac_unit
XD9 idac vss idac trim_dac_unit
XDh idac vss idac trim_dac_half
* the gate line (idac) is a quiet DC node: hold it against switching kicks through the cells'
* gate overlap
XMcvb vss idac vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- complements
Xi5 vdd vss t5 t5b trim_dac_inv
Xi4 vdd vss t4 t4b trim_dac_inv
Xi3 vdd vss t3 t3b trim_dac_inv
Xi2 vdd vss t2 t2b trim_dac_inv
Xi1 vdd vss t1 t1b trim_dac_inv
Xi0 vdd vss t0 t0b trim_dac_inv
Xic vdd vss cal calb trim_dac_inv

* ---- weight 16: sixteen separate units (each its own mismatch draw)
XU4_0 idac vss x4 trim_dac_unit
XU4_1 idac vss x4 trim_dac_unit
XU4_2 idac vss x4 trim_dac_unit
XU4_3 idac vss x4 trim_dac_unit
XU4_4 idac vss x4 trim_dac_unit
XU4_5 idac vss x4 trim_dac_unit
XU4_6 idac vss x4 trim_dac_unit
XU4_7 idac vss x4 trim_dac_unit
XU4_8 idac vss x4 trim_dac_unit
XU4_9 idac vss x4 trim_dac_unit
XU4_10 idac vss x4 trim_dac_unit
XU4_11 idac vss x4 trim_dac_unit
XU4_12 idac vss x4 trim_dac_unit
XU4_13 idac vss x4 trim_dac_unit
XU4_14 idac vss x4 trim_dac_unit
XU4_15 idac vss x4 trim_dac_unit
XS4 vdd vss x4 d1n d1p t4 t4b t5 t5b trim_dac_steer w=6.4u
* ---- weight 8
XU3_0 idac vss x3 trim_dac_unit
XU3_1 idac vss x3 trim_dac_unit
XU3_2 idac vss x3 trim_dac_unit
XU3_3 idac vss x3 trim_dac_unit
XU3_4 idac vss x3 trim_dac_unit
XU3_5 idac vss x3 trim_dac_unit
XU3_6 idac vss x3 trim_dac_unit
XU3_7 idac vss x3 trim_dac_unit
XS3 vdd vss x3 d1n d1p t3 t3b t5 t5b trim_dac_steer w=3.2u
* ---- weight 4
XU2_0 idac vss x2 trim_dac_unit
XU2_1 idac vss x2 trim_dac_unit
XU2_2 idac vss x2 trim_dac_unit
XU2_3 idac vss x2 trim_dac_unit
XS2 vdd vss x2 d1n d1p t2 t2b t5 t5b trim_dac_steer w=1.6u
* ---- weight 2
XU1_0 idac vss x1 trim_dac_unit
XU1_1 idac vss x1 trim_dac_unit
XS1 vdd vss x1 d1n d1p t1 t1b t5 t5b trim_dac_steer w=0.8u
* ---- weight 1
XU0_0 idac vss x0 trim_dac_unit
XS0 vdd vss x0 d1n d1p t0 t0b t5 t5b trim_dac_steer w=0.4u
* ---- half unit, on while cal, on the side opposite the units (d1p when t5 = 1)
XUh idac vss xh trim_dac_half
XSh vdd vss xh d1p d1n cal calb t5 t5b trim_dac_steer w=0.2u
.ends trim_dac
