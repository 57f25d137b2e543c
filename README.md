# PeggedOffsetOTA

A self-calibrating, fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv devices,
1.2 V, 1.08–1.32 V, −40 to 125 C). It gives 60 dB and 35 MHz into 1 pF per side and trims its
own input offset below 0.6 mV at every power-good: the amplifier serves as its own comparator
preamplifier, each of six successive-approximation decisions is an integrating comparison
(equalise, release, let the Miller integrator ramp for 500 ns, read the sign with a StrongARM
latch), and a six-bit sign-magnitude current DAC injects the trim into the first stage. The
DAC's reference is a replica of the input pair driven by a fixed ratio of vcm, so the trim's
LSB follows the pair's transconductance and a calibration holds as the die heats. With
`bgen` high the trim also runs in the background: in each of the converter's reset windows
(`bgwin`) it takes one more integrating decision on the edge of the code's band and moves the
code by one LSB after four agreeing decisions, so the offset between windows stays within half
an LSB and the decision's error as the die heats. It is the integrator amplifier of the
switched-capacitor converter that reads thermal diodes and supply droop in an accelerator's
power-management unit, and it is tested there: a bench runs the whole IP, logic co-simulated,
as the integrator of a first-order switched-capacitor modulator with floating summing nodes.

The whole circuit is on transistors, with the calibration logic co-simulated in Icarus
through ngspice's d_cosim, calibrating at every corner. **Four blocks are drawn** in Magic from
the kit's device generators, one short script a block: the OTA core (`layout/ota_core.tcl`:
common-centroid input pair, interdigitated loads, second stages and Miller networks
mirror-symmetric; 90.9 × 100.2 um), the trim DAC (`layout/trim_dac.tcl`: one array of unit
cells, the diode at its centre, each weight common-centroid about it, a dummy ring), its
reference (`layout/trim_ref.tcl`: the replica common-centroid, the divider's like units
interleaved) and the latch (`layout/sa_latch.tcl`: mirror-symmetric, the pair common-centroid).
Each is clean in KLayout DRC and netgen LVS, has a LEF abstract and a row of its own on its
extraction alone, and every bench of the whole circuit simulates their extracted netlists. The
bias mirror and the input switches stay schematics with junction areas, and the wires between
blocks keep estimated loads (nothing draws the top yet). The amplifier has a **real-number SystemVerilog model** with its
trim input (`model/pegged_ota_model.sv`), whose parameters come from block runs at each corner
and whose settling is held to the extracted core's; the calibration logic has a self-checking
bench around the model, a reset test and a pass through the kit's **stock OpenROAD flow**. The
datasheet is `doc/datasheet.md` (its section "Background trim" has the interface: pins, window
timing, mode changes). What is still open is listed in `signoff/pending`: the chopper
stabilisation (stage 6A) and the latch's input capacitance against the plan's 20 fF.

## Block diagram

```
 ibias (10 uA into the pin) -> bias_mirror --icore (sourced)--> ota_core <-- vcm (0.6 V)
                                   `--iref (sourced)--> trim_ref (drawn) <-- vcm
                                      (replica of the pair, V_R = 2 vcm / 19)
                                                          `--idac = gm_rep V_R--> trim_dac (drawn) --sinks--> d1p | d1n
                                                                   ^ trim[5:0]; half-unit cell while cal
 inp --1k (source)--+  cal_switch: series gates to the core's gates gp/gn,
 inn --1k (source)--+  open while cal (gp, gn tied to vcm); eq shorts d1p-d1n, outp-outn
                         |
                         v  gp/gn   +-----------------------------------------------+
                                    | ota_core (drawn): NMOS pair (self-cascoded), |--> outp --+-> 1 pF
                                    | PMOS loads, Cc + Rz, PMOS CS second stages,  |--> outn --+-> 1 pF
                                    | rhigh/cmim CM sense -> cms; cmi -> CM amp    |           |
                                    +------------ cms and cmi joined outside -------+           |
 sa_latch (drawn; StrongARM + SR latch) <-- outp/outn ------------------------------------------+
      `-- q --> trim_sar (SystemVerilog, co-simulated) <-- clk (2 MHz), pg, bgen, bgwin
                      `--> trim[5:0], done, cal, eq, lclk, bgbusy  (each through a kit buffer cell)
```

Blocks, one file each: `spice/ota_core.sp`, `spice/bias_mirror.sp`, `spice/trim_ref.sp`, `spice/trim_dac.sp`,
`spice/cal_switch.sp`, `spice/sa_latch.sp`; the top netlist `spice/pegged_ota.sp`; the
controller `rtl/trim_sar.sv` and its co-simulation wrapper `rtl/trim_sar_cosim.sv`; the drawn
blocks' layout scripts `layout/ota_core.tcl`, `layout/trim_dac.tcl`, `layout/trim_ref.tcl` and
`layout/sa_latch.tcl` (sharing `layout/prims.tcl`), each with its configuration
`signoff/CELL.toml`; the model `model/pegged_ota_model.sv` (and the latch's
behaviour for logic benches, `model/sa_latch_model.sv`); the logic's benches `tb/`; its flow
script `flow/run.sh`.

## Results

Every row of the specification and the project's own, worst over the five locked corners —
tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, −40 C),
ff_hot (1.32 V, 125 C) — and the mismatch draws the row names, from CI's `signoff run` (as
`make test` runs it). Source: **extracted** means the extracted layouts (capacitance only) of
the core, the DAC, its reference and the latch, with the bias mirror and the switches as
schematics and the top's estimated wire loads (signoff's own table calls such rows "met on the
schematic", since not every block is drawn); a row marked with its block's configuration
(`CELL.toml`) is that block's extraction alone; **model** the real-number model; **RTL** and
**flow** the controller in Icarus and after the stock flow. The table is generated by
`doc/datasheet.py` (`make datasheet`) from the CI run's folders; `doc/datasheet.md` has the
same table, the figures per corner, the model's parameters, the 500-draw calibration yield
(`make yield`) and the plots.

<!-- generated: results -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| row | limit | worst figure | where | met | source | run |
|---|---|---|---|---|---|---|
| dc_gain | ≥ 60 dB | 62.61 dB | ss_hot | yes | extracted core, DAC, reference and latch; bias and switch schematic | `ac`, 5 runs |
| ugbw | ≥ 35 MHz | 37.61 MHz | ss_hot | yes | extracted core, DAC, reference and latch; bias and switch schematic | `ac`, 5 runs |
| pm_diff | ≥ 60 deg | 87.42 deg | ff_hot | yes | extracted core, DAC, reference and latch; bias and switch schematic | `loop`, 5 runs |
| pm_cm | ≥ 50 deg | 58.78 deg | ff_hot | yes | extracted core, DAC, reference and latch; bias and switch schematic | `loop`, 5 runs |
| offset_cal | ≤ 0.6 mV | 0.217 mV | ss_cold sample 2 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 30 runs |
| done_time | ≤ 12 us | 8.602 us | ss_cold sample 1 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 30 runs |
| settling | ≤ 120 ns | 84.69 ns | ss_hot | yes | extracted core, DAC, reference and latch; bias and switch schematic | `step`, 5 runs |
| power | ≤ 0.8 mW | 0.7451 mW | tt | yes | extracted core, DAC, reference and latch; bias and switch schematic | `power`, 1 run |
| trim_range | ≥ 12 mV | 14.07 mV | ff_cold | yes | extracted core, DAC, reference and latch; bias and switch schematic | `trim`, 5 runs |
| headroom | ≥ 0 mV | 73.41 mV | ss_cold | yes | extracted core, DAC, reference and latch; bias and switch schematic | `headroom`, 1 run |
| function_tt | ≤ 0.6 mV | 0.04243 mV | tt sample 3 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 3 runs |
| function | ≤ 0.6 mV | 0.217 mV | ss_cold sample 2 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 15 runs |
| startup | ≤ 2 us | 1.189 us | ss_cold | yes | extracted core, DAC, reference and latch; bias and switch schematic | `startup`, 5 runs |
| model_settling | ≤ 15 % | 12.28 % | ff_cold | yes | model against the extracted blocks (same corner) | `model`, 5 runs |
| sar_bench | ≤ 0  | 0  | RTL, no analog corner | yes | trim_sar RTL around the model, Icarus | `sar_tb`, 1 run |
| sar_reset | ≤ 0  | 0  | RTL, no analog corner | yes | trim_sar RTL, Icarus | `sar_reset`, 1 run |
| sar_setup_slack | ≥ 0 ns | 16.95 ns | slow and fast Liberty | yes | trim_sar after the stock flow, routed, extracted parasitics | `sar_flow`, 1 run |
| sar_hold_slack | ≥ 0 ns | 0.1003 ns | slow and fast Liberty | yes | trim_sar after the stock flow, routed, extracted parasitics | `sar_flow`, 1 run |
| sar_route | ≤ 0  | 0  | routed once | yes | trim_sar after the stock flow, routed | `sar_flow`, 1 run |
| offset_cal_stretch | ≤ 0.3 mV (stretch) | 0.217 mV | ss_cold sample 2 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 30 runs |
| offset_before | reported, never gates | 1.64 mV | ff_hot sample 2 | — | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated | `cal`, 30 runs |
| nondominant_pole | ≥ 3  | 3.063  | ff_cold | yes | extracted core, DAC, reference and latch; bias and switch schematic | `ac`, 5 runs |
| cm_settle | ≤ 3  | 3  | tt | yes | extracted core, DAC, reference and latch; bias and switch schematic | `cmstep`, 5 runs |
| trim_range_mismatch | ≥ 12 mV | 13.88 mV | ff_cold sample 6 | yes | extracted core, DAC, reference and latch; bias and switch schematic | `trim`, 30 runs |
| offset_drift | ≤ 0.6 mV | 0.4958 mV | tt sample 2 | yes | extracted core, DAC, reference and latch; bias and switch schematic | `drift`, 18 runs |
| lsb_tempco | ≤ 1.5 % | 0.8903 % | ff_cold sample 2 | yes | extracted core, DAC, reference and latch; bias and switch schematic | `drift`, 18 runs |
| offset_drift_10mv | reported, never gates | 0.4908 mV | tt sample 2 | — | extracted core, DAC, reference and latch; bias and switch schematic | `drift`, 18 runs |
| noise_1khz | reported, never gates | 237.5 nV/rtHz | ss_hot | — | extracted core, DAC, reference and latch; bias and switch schematic; estimate from .noise | `noise`, 5 runs |
| noise_1mhz | reported, never gates | 17.41 nV/rtHz | ss_hot | — | extracted core, DAC, reference and latch; bias and switch schematic; estimate from .noise | `noise`, 5 runs |
| noise_integrated | reported, never gates | 114.3 uV | ff_hot | — | extracted core, DAC, reference and latch; bias and switch schematic; estimate from .noise | `noise`, 5 runs |
| psrr_dc | reported, never gates | 63.48 dB | ss_cold sample 4 | — | extracted core, DAC, reference and latch; bias and switch schematic | `rejection`, 30 runs |
| psrr_1mhz | reported, never gates | 60.87 dB | ss_hot sample 5 | — | extracted core, DAC, reference and latch; bias and switch schematic | `rejection`, 30 runs |
| cmrr_dc | reported, never gates | 64.64 dB | ss_cold sample 4 | — | extracted core, DAC, reference and latch; bias and switch schematic | `rejection`, 30 runs |
| cmrr_1mhz | reported, never gates | 64.58 dB | ss_cold sample 4 | — | extracted core, DAC, reference and latch; bias and switch schematic | `rejection`, 30 runs |
| slew_rate | reported, never gates | 26.44 V/us | ss_hot | — | extracted core, DAC, reference and latch; bias and switch schematic | `swing`, 5 runs |
| output_swing | reported, never gates | 1.165 V | ss_hot | — | extracted core, DAC, reference and latch; bias and switch schematic | `swing`, 5 runs |
| input_bias | reported, never gates | 13.02 nA | ff_hot sample 1 | — | extracted core, DAC, reference and latch; bias and switch schematic | `pinbias`, 30 runs |
| input_bias_diff | reported, never gates | 0.04555 nA | ff_hot sample 2 | — | extracted core, DAC, reference and latch; bias and switch schematic | `pinbias`, 30 runs |
| input_bias_offset | reported, never gates | 45.55 uV | ff_hot sample 2 | — | extracted core, DAC, reference and latch; bias and switch schematic | `pinbias`, 30 runs |
| converter_offset | ≤ 0.3 mV | 0.261 mV | ss_hot sample 3 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated; in a switched-capacitor modulator (kit switches, cap_cmim) | `converter`, 20 runs |
| converter_wrong_steps | ≤ 0  | 0  | tt sample 1 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated; in a switched-capacitor modulator (kit switches, cap_cmim) | `converter`, 20 runs |
| converter_track | ≥ 1  | 1  | tt sample 1 | yes | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated; in a switched-capacitor modulator (kit switches, cap_cmim) | `converter`, 20 runs |
| converter_track_windows | reported, never gates | 8  | tt sample 3 | — | extracted core, DAC, reference and latch; bias and switch schematic; trim_sar RTL co-simulated; in a switched-capacitor modulator (kit switches, cap_cmim) | `converter`, 20 runs |
| bgtrack_offset | ≤ 0.3 mV | 0.2792 mV | tt sample 5 | yes | model with trim_sar RTL in bg mode; its offsets and LSBs from extracted core, DAC and reference at -40, 27, 125 C | `bgtrack`, 18 runs |
| bgtrack_hold | ≤ 0  | 0  | tt sample 1 | yes | model with trim_sar RTL in bg mode; its offsets and LSBs from extracted core, DAC and reference at -40, 27, 125 C | `bgtrack`, 18 runs |
| bgtrack_lag | reported, never gates | 221.0  | ff_cold sample 2 | — | model with trim_sar RTL in bg mode; its offsets and LSBs from extracted core, DAC and reference at -40, 27, 125 C | `bgtrack`, 18 runs |
| bgtrack_offset_off | reported, never gates | 0.2538 mV | ff_cold sample 2 | — | model with trim_sar RTL in bg mode; its offsets and LSBs from extracted core, DAC and reference at -40, 27, 125 C | `bgtrack`, 18 runs |
| core_ugbw (ota_core.toml) | ≥ 35 MHz | 38.27 MHz | ss_hot | yes | extracted core alone | `core_ac`, 5 runs |
| dac_step (trim_dac.toml) | ≤ 0.25 LSB | 0.06758 LSB | ss_cold sample 1 | yes | extracted trim_dac alone | `dac_step`, 30 runs |
| ref_vr_ratio (trim_ref.toml) | ≤ 1 % | 0.07862 % | ff_hot | yes | extracted trim_ref alone | `ref_vr`, 5 runs |
| ref_drains (trim_ref.toml) | ≤ 60 mV | 48.48 mV | ss_hot | yes | extracted trim_ref alone | `ref_vr`, 5 runs |
| ref_idac (trim_ref.toml) | reported, never gates | 1.344–2.318 uA | ss_hot to ff_cold | — | extracted trim_ref alone | `ref_vr`, 5 runs |
| ref_vr_eff (trim_ref.toml) | ≥ 57.4 mV and ≤ 67.4 mV | 60.56 mV | ff_cold | yes | extracted trim_ref alone | `ref_vr`, 5 runs |
| latch_decision (sa_latch.toml) | ≤ 20 ns | 3.322 ns | ss_hot | yes | extracted sa_latch alone | `latch_time`, 5 runs |
| latch_cin (sa_latch.toml) | ≤ 20 fF (stretch) | 62.54 fF | ff_cold | no (stretch) | extracted sa_latch alone | `latch_time`, 5 runs |

Run: `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands): `signoff run signoff/pegged_ota.toml` (build/signoff/pegged_ota/spec/values.csv) and `signoff run signoff/CELL.toml` for each drawn block (ota_core, trim_dac, trim_ref, sa_latch); all 37 source files that signoff lists as the runs' inputs equal this tree's (e8d5fb2); no file of the design, its benches, model, logic, layout script or configurations (spice, benches, model, rtl, tb, flow, layout, signoff, tests, Makefile) differs from e8d5fb2. Verdicts: pegged_ota SIGNOFF PASS, ota_core SIGNOFF PASS, trim_dac SIGNOFF PASS, trim_ref SIGNOFF PASS, sa_latch SIGNOFF PASS. Planted faults: bg_edges_swapped caught (by spec:sar_bench); sar_magnitude_wrong_compare caught (by spec:sar_bench); ref_divider_wrong_tap caught (by spec:trim_range); dac_sign_swapped caught (by spec:function_tt); pair_drain_wrong_side caught (by lvs:ota_core); dac_unit_wrong_weight caught (by lvs:trim_dac); dac_sign_swapped caught (by spec:dac_step); ref_divider_wrong_tap caught (by spec:ref_vr_ratio).
<!-- end: results -->

Outside CI (recorded with their commands and dates): `make yield` (the calibration yield on the
model, doc/yield.md and the datasheet), rerun on the stage-6B tree (5d7d025) with the clean-clone
CI run's folders; `make crossings` (each block's shortest bench at the ranges' crossings), last
run on the stage-5 tree and not rerun since the input switch's NMOS changed, in
`doc/design-notes.md`; `make cal-range` (test offsets of about ±10.6 mV at ss_cold and ±11.0 mV
at ss_hot, codes ±23 and ±24 with the stage-4 reference) was run on the schematic in stage 4 and
not rerun.

A calibration at tt, seed 1 (CI's `cal` run):
![calibration at tt](doc/cal_tt.png)
the 0.4 V step at tt, extracted core and model (CI's `step` and `model` runs):
![step at tt](doc/step_tt.png)
the background trim over a −40 → 125 → −40 C ramp, bg on and off (CI's `bgtrack` runs: the
model, each die's offsets and LSBs read on transistors at three temperatures):
![background trim over a temperature ramp](doc/bgtrack.png)
and the drawn blocks, the core, the DAC, its reference and the latch:
![layout of the OTA core](doc/layout_ota_core.png)
![layout of the trim DAC](doc/layout_trim_dac.png)
![layout of the DAC's reference](doc/layout_trim_ref.png)
![layout of the latch](doc/layout_sa_latch.png)

Design notes, with each failure met and its fix and what extraction moved: `doc/design-notes.md`.
Review findings and their tests: `doc/review.md` and `doc/design_review.rst`.

## Commands

    make          # build the logic for co-simulation and the drawn blocks, run the whole circuit
                  # calibrating at tt
    make test     # measurement tests, the layout from its script, `signoff run` on every
                  # configuration in signoff/, then signoff/pending

Also: `make layout` (the four drawn blocks and their LEF abstracts, into build/layout/; no GDS
is committed), `make sar` (the
logic's bench and reset test), `make flow` (the logic through the stock OpenROAD flow), `make
yield` (the 500-draw calibration yield on the model, outside CI), `make datasheet` (the
generated tables and the PNGs, from the run folders of `make test` and `make yield`), `make
crossings` and `make cal-range` (outside CI, tables into the design notes), `make sizing` (gm/ID
sweeps of sg13_lv behind the sizes). CI (`.ci/run`) installs what it uses and runs both commands on its fresh clone: `make`, then
`make test`.

## Tools the project needs

ngspice 45 with XSPICE and d_cosim (Icarus through `ivlng`), Icarus Verilog 13, Magic 8.3 with
the kit's device generators, Netgen and KLayout (with its Python module, for the GDS post-step
and the layout picture), Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (the
logic's flow), Python 3 with pytest (numpy for `make yield`, matplotlib for `make datasheet`),
the IHP SG13G2 kit under `PDK_ROOT`, and **`signoff`**, the project's sign-off. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.
