* gm/ID sweep of sg13_lv_pmos at the L and Vds of each ota_core stage, tt, 27 C and 125 C
* W = 10 um, source and bulk at 0 (PMOS: gate and drain negative).
* Writes p_<case>_t<T>.dat in the working folder: vgs (V), idw (A/um), gmid (1/V), gmgds, vdsat (V)
.lib cornerMOSlv.lib mos_tt
.param lch=1u vds=-0.55
XM1 d g 0 0 sg13_lv_pmos w=10u l={lch} ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vd d 0 {vds}
Vg g 0 0
.control
* reset rebuilds the circuit and drops the save list and the temperature, so both follow every reset
set wr_singlescale
set wr_vecnames
foreach t 27 125
* first-stage load and CM-amplifier diode: L 1 um at |Vds| 0.55 V
  alterparam lch=1u
  alterparam vds=-0.55
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[vdss]
  dc Vg -0.05 -0.9 -5m
  let vgs = -1*v(g)
  let idw = abs(@n.xm1.nsg13_lv_pmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_pmos[gm]/abs(@n.xm1.nsg13_lv_pmos[ids])
  let gmgds = @n.xm1.nsg13_lv_pmos[gm]/@n.xm1.nsg13_lv_pmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_pmos[vdss])
  wrdata p_load_l1_t{$t}.dat vgs idw gmid gmgds vdsat
* first-stage load: L 2 um at |Vds| 0.55 V
  alterparam lch=2u
  alterparam vds=-0.55
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[vdss]
  dc Vg -0.05 -0.9 -5m
  let vgs = -1*v(g)
  let idw = abs(@n.xm1.nsg13_lv_pmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_pmos[gm]/abs(@n.xm1.nsg13_lv_pmos[ids])
  let gmgds = @n.xm1.nsg13_lv_pmos[gm]/@n.xm1.nsg13_lv_pmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_pmos[vdss])
  wrdata p_load_l2_t{$t}.dat vgs idw gmid gmgds vdsat
* second-stage PMOS: L 0.5 um at |Vds| 0.6 V (output CM)
  alterparam lch=0.5u
  alterparam vds=-0.6
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[vdss]
  dc Vg -0.05 -0.9 -5m
  let vgs = -1*v(g)
  let idw = abs(@n.xm1.nsg13_lv_pmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_pmos[gm]/abs(@n.xm1.nsg13_lv_pmos[ids])
  let gmgds = @n.xm1.nsg13_lv_pmos[gm]/@n.xm1.nsg13_lv_pmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_pmos[vdss])
  wrdata p_cs_l05_t{$t}.dat vgs idw gmid gmgds vdsat
* second-stage PMOS: L 0.6 um at |Vds| 0.6 V (output CM)
  alterparam lch=0.6u
  alterparam vds=-0.6
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[vdss]
  dc Vg -0.05 -0.9 -5m
  let vgs = -1*v(g)
  let idw = abs(@n.xm1.nsg13_lv_pmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_pmos[gm]/abs(@n.xm1.nsg13_lv_pmos[ids])
  let gmgds = @n.xm1.nsg13_lv_pmos[gm]/@n.xm1.nsg13_lv_pmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_pmos[vdss])
  wrdata p_cs_l06_t{$t}.dat vgs idw gmid gmgds vdsat
end
.endc
.end
