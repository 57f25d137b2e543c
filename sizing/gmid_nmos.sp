* gm/ID sweep of sg13_lv_nmos at the L and Vds of each ota_core stage, tt, 27 C and 125 C
* W = 10 um, source and bulk at 0.
* Writes n_<case>_t<T>.dat in the working folder: vgs (V), idw (A/um), gmid (1/V), gmgds, vdsat (V)
.lib cornerMOSlv.lib mos_tt
.param lch=1u vds=0.25
XM1 d g 0 0 sg13_lv_nmos w=10u l={lch} ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vd d 0 {vds}
Vg g 0 0
.control
* reset rebuilds the circuit and drops the save list and the temperature, so both follow every reset
set wr_singlescale
set wr_vecnames
foreach t 27 125
* input pair: L 1 um at Vds 0.25 V (0.6 V input CM, first-stage node near 0.55 V)
  alterparam lch=1u
  alterparam vds=0.25
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss]
  dc Vg 0.05 0.9 5m
  let vgs = v(g)
  let idw = abs(@n.xm1.nsg13_lv_nmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_nmos[gm]/abs(@n.xm1.nsg13_lv_nmos[ids])
  let gmgds = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_nmos[vdss])
  wrdata n_pair_l1_t{$t}.dat vgs idw gmid gmgds vdsat
* tail and CM-amplifier tail: L 1.5 um at Vds 0.3 V
  alterparam lch=1.5u
  alterparam vds=0.3
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss]
  dc Vg 0.05 0.9 5m
  let vgs = v(g)
  let idw = abs(@n.xm1.nsg13_lv_nmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_nmos[gm]/abs(@n.xm1.nsg13_lv_nmos[ids])
  let gmgds = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_nmos[vdss])
  wrdata n_tail_l15_t{$t}.dat vgs idw gmid gmgds vdsat
* second-stage sink: L 1 um at Vds 0.6 V (output CM)
  alterparam lch=1u
  alterparam vds=0.6
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss]
  dc Vg 0.05 0.9 5m
  let vgs = v(g)
  let idw = abs(@n.xm1.nsg13_lv_nmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_nmos[gm]/abs(@n.xm1.nsg13_lv_nmos[ids])
  let gmgds = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_nmos[vdss])
  wrdata n_sink_l1_t{$t}.dat vgs idw gmid gmgds vdsat
* second-stage sink: L 2 um at Vds 0.6 V (output CM)
  alterparam lch=2u
  alterparam vds=0.6
  reset
  option temp=$t
  save g @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss]
  dc Vg 0.05 0.9 5m
  let vgs = v(g)
  let idw = abs(@n.xm1.nsg13_lv_nmos[ids])/10
  let gmid = @n.xm1.nsg13_lv_nmos[gm]/abs(@n.xm1.nsg13_lv_nmos[ids])
  let gmgds = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[gds]
  let vdsat = abs(@n.xm1.nsg13_lv_nmos[vdss])
  wrdata n_sink_l2_t{$t}.dat vgs idw gmid gmgds vdsat
end
.endc
.end
