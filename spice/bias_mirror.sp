* bias_mirror: turns the bench's 10 uA (sunk into ibias) round into sourced currents
* Ports: vdd vss ibias icore iref
*   ibias: 10 uA flows in (bench current from vdd)
*   icore: 10 uA sourced into ota_core's NMOS diode (ibn)
*   iref:   2 uA sourced into trim_ref's NMOS diode (the replica's tail is three copies of it)
* Self-cascoded (Sooch) mirrors: each diode and copy is a bottom device and a wider top device
* on one gate; the bottoms see equal Vds, so copies are exact, with no cascode bias branch.
* No loop inside, so no start-up circuit: the bench current alone sets every branch.
* Current: 10 (ibias) + 10 (PMOS diode) + 10 + 2 = 32 uA; icore 9.96-10.55 uA and iref
* 1.99-2.11 uA over the five corners (measured into the earlier DAC diode).
.subckt bias_mirror vdd vss ibias icore iref

* ---- NMOS composite diode taking ibias ----
* bottom 4u/2u, top 8u/1u (2x W at half L): the bottom sits below 0.1 V Vds, the top saturates
XMN1B xn1 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1T ibias ibias xn1 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* copy, 10 uA into the PMOS diode
XMN2B xn2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2T pg ibias xn2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- PMOS composite diode (10 uA) and its copies, unit cell 2 uA a finger ----
* bottom 10u/2u (5 fingers of 2u), top 20u/1u (5 fingers of 4u); copies are whole fingers
XMP1B xp1 pg vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMP1T pg pg xp1 vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* icore: 10 uA, the same five fingers; needs about 0.3 V from vdd
XMP2B xp2 pg vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMP2T icore pg xp2 vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* iref: 2 uA, one finger
XMP3B xp3 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3T iref pg xp3 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_mirror
