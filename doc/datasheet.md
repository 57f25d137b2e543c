# PeggedOffsetOTA — datasheet

A self-calibrating, fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv devices),
for the integrator of a switched-capacitor converter. It gives at least 60 dB and 35 MHz into
1 pF per side, and at every power-good it trims its own input offset below 0.6 mV in under
9 us: with its inputs disconnected and its gates tied to vcm, the amplifier integrates its own
offset for one clock period, a StrongARM latch reads the sign, and a successive-approximation
controller sets a six-bit sign-magnitude current DAC that injects the trim into the first stage.
The code then holds until the next power-good. The DAC's reference is a replica of the input
pair driven by a fixed ratio of vcm (`spice/trim_ref.sp`), so the trim's LSB follows the pair's
transconductance: the calibration made at power-up holds as the die heats.

Every figure below names its source — **extracted** (the extracted layouts of the OTA core,
the trim DAC, its reference and the latch, with the bias mirror and the input switch as
schematics), **model** (the real-number model,
`model/pegged_ota_model.sv`), **RTL** (the controller in Icarus) or **flow** (the controller
after the kit's stock OpenROAD flow) — and the run that made it. The tables between the
`generated` markers are written by `doc/datasheet.py` (`make datasheet`) from the run folders
that CI's `make test` and `make yield` leave in build/; the plots too. Edit the generator, not
the tables.

## Pins

| pin | direction | level |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08–1.32 V) |
| ibias | input | 10 uA pushed into the pin (from the bench's bias) |
| vcm | input | 0.6 V common-mode reference; the input and output common mode |
| clk | input | 2 MHz, 0/vdd, duty 40–60%; both edges used; needed while calibrating and, with bgen high, in the background windows |
| pg | input | power-good, active high, 0/vdd; low resets the controller (the code is kept), the rise starts a calibration |
| inp, inn | input | differential input through 1 kOhm per side, 0.6 V common mode; disconnected from the core's gates while calibrating |
| outp, outn | output | differential output, 0.6 V common mode, 1 pF per side; differential swing: `output_swing` and the views table below |
| done | output | high when the code is valid; low while pg is low and while calibrating |
| trim5 … trim0 | output | the code, sign-magnitude: trim5 the sign (1: positive code, raises the offset by code × LSB), trim4..0 the magnitude; inside a background window the trial code |
| bgen | input | background trim enable, 0/vdd; low (the default: tie it low) keeps the specification's behaviour, the code held from done to the next pg; change it only outside windows |
| bgwin | input | the converter's reset window, 0/vdd, synchronous to clk: a rise while clk is low requests one background decision (below) |
| bgbusy | output | high while a background decision runs (two clk cycles); the converter keeps its reset until 100 ns after it falls |

The logic outputs leave through kit buffer cells (sg13g2_buf_2); every logic signal reaches its
analog gate through a kit buffer.

## Operating conditions

Supply 1.08–1.32 V, junction −40 to 125 C. The five corners of every table: **tt** (1.2 V,
27 C), **ss_cold** (1.08 V, −40 C), **ss_hot** (1.08 V, 125 C), **ff_cold** (1.32 V, −40 C),
**ff_hot** (1.32 V, 125 C), with the kit's matching resistor, capacitor and HBT corners. Load:
1 pF per output; the specified feedback is unity-gain capacitive, 1 pF input and 1 pF feedback
capacitors, source 1 kOhm per side.

## Calibration timing

Counted in rising clk edges after pg's rise (rtl/trim_sar.sv):
- pg is synchronised by two flops; at the second clk rise after pg rises (E0) the code is
  cleared to 0;
- E4: cal high (gates tied to vcm, the DAC's half-unit cell on), first decision (the sign);
- each decision takes two cycles: eq high for the clock's high time, then one full cycle of
  open-loop integration, the latch fires on the falling edge (lclk) and q is taken at the next
  rising edge; six decisions: the sign, then t4..t0 MSB first;
- E16: cal low, done high. done follows pg by 17 cycles plus pg's phase to the next clk rise:
  at most 18 cycles, 9 us at 2 MHz (limit 12 us). Measured: see `done_time` below.
- pg low at any time resets the sequencer and cal, eq, lclk and done at once, and keeps the
  code; the next pg rise clears it and calibrates again (review case S2). Before the first
  power-good the code is undefined (it has no reset).

## Background trim (bgen, bgwin, bgbusy)

Off by default. With bgen high, after done, the trim follows the offset as the die heats, one
decision in each of the converter's reset windows (rtl/trim_sar.sv):
- **Request.** bgwin is sampled at every clk fall; a window starts at the first clk rise (W0)
  where bgwin is high and was low at the fall before, so bgwin must rise while clk is low. A
  bgwin held high gives one window; the next needs a fall and a rise (a fall sampled at a clk
  fall). bgwin high before done, or at done's rise, is ignored until it has fallen. Windows
  can follow each other every three clk cycles.
- **The window** (two clk cycles, W0 to W2): bgbusy and cal high (the pins open, the gates
  tied to vcm, the DAC's half-unit cell on), the trial code on trim5..0, eq for clk's high time,
  one clk period of integration, the latch fired at the clk fall after W1, q taken at W2; at W2
  bgbusy and cal fall and trim returns to the held code, moved by one LSB or not. The decision
  is a foreground decision: the converter's signal never reaches the gates.
- **The converter** keeps its integrating capacitors shorted (or open) and does not read its
  summing nodes from bgwin's rise until 100 ns after bgbusy falls, when the gates have
  reconnected to the pins and the outputs have settled in its reset feedback. bgwin may fall
  any time after bgbusy has fallen (before the clk fall that follows W2, for a window every
  three cycles); falling earlier cuts the window short.
- **The loop.** With the held code c, a window tests the up edge (effective code c + ½: trial
  c + 1 for c ≥ 0, c for c < 0, the half cell taking ½ LSB toward zero) or the down edge
  (c − ½): up first after each done, then the edge the last decision pointed to, so on the
  nearest code (every test saying stay) the edges alternate, and a vote to move is followed by
  a test of its own edge. c moves by one LSB only after K = 4 consecutive votes of one edge: a
  walk of n LSB takes 4n windows, 4n + 1 when the first window tests the other edge (within
  2K − 1 = 7 per LSB), saturating at ±31 (there the outward test is replaced by the inward
  one). The code rests on the nearest code with a one-LSB dead zone. K is set from the decision's noise and the latch's offset (rtl/trim_sar.sv, parameter
  BG_K): a code whose nearer edge is 0.2 LSB away does not move in 10^4 windows (`bgtrack`).
- **Mode changes.** pg low ends a window at once (the foreground reset; the code is kept until
  the next pg rise clears it and calibrates); bgen or bgwin falling before bgbusy ends the
  window at once with the held code restored on trim and nothing moved; bgen low holds the code
  and clears the loop's counts.

**In a converter.** The IP as the integrator of a first-order switched-capacitor modulator,
on transistors with the logic co-simulated: the trim tracks a 1.5 LSB offset step in the
converter's reset windows, and the offset the converter integrates after it:

<!-- generated: converter -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | runs | offset after tracking, worst mV (residue) | the same less the finite gain's share, mV | the IP's own at zero output, mV | summing nodes' mean, mV | gain in use, least dB | windows to the new code, most | wrong steps | summing nodes' common-mode drift, most mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.224 | 0.254 | 0.235 | 0.204 | 67.8 | 8 | 0 | 5.6 |
| ss_cold | 4 | 0.238 | 0.234 | 0.237 | 0.228 | 66.4 | 8 | 0 | 7.0 |
| ss_hot | 4 | 0.261 | 0.246 | 0.234 | 0.261 | 62.5 | 8 | 0 | 13.1 |
| ff_cold | 4 | 0.248 | 0.267 | 0.213 | 0.193 | 71.6 | 8 | 0 | 4.0 |
| ff_hot | 4 | 0.236 | 0.271 | 0.194 | 0.158 | 66.7 | 8 | 0 | 14.5 |

CI's `converter` runs (benches/converter.sp; build/signoff/pegged_ota/spec/converter/CORNER*/post.log), four fixed-seed mismatch samples a corner (seeds 1-4): the whole IP (extracted core, DAC, reference and latch; bias and switch schematic; trim_sar co-simulated) as the integrator of a first-order fully differential switched-capacitor modulator on the same 2 MHz clk: floating summing nodes at the pins, Ci 1 pF, Cs 0.5 pF (cap_cmim), bottom-plate sampling through kit switches, Vref 0.3 V differential, a second sa_latch as the comparator. Right after the calibration a temperature-flat +0.69 mV step (1.5 LSB) in series with the core's gate, then 9 background windows back to back (the converter in reset) and a 4-period conversion. The offset is the input the modulator balanced per period, from the residue (the integrator's readings and the bits between): it carries the pins' current and the IP's finite gain at the modulator's swing (shown apart), not only the trim's residual, which the 1.5 LSB step leaves near half an LSB on a die calibrated near zero.
<!-- end: converter -->

**Over a temperature ramp** (the model):

<!-- generated: bgtrack -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| process, supply | runs | worst offset between windows, bg on, mV | bg off, mV | code's longest lag behind the nearest code, windows | steps away from it | moves of a held code in 10^4 windows, edge 0.2 LSB / 0.1 LSB away |
|---|---|---|---|---|---|---|
| tt | 6 | 0.279 | 0.209 | 14 | 1 | 0 / 10 |
| ss_cold | 6 | 0.264 | 0.219 | 5 | 1 | 0 / 4 |
| ff_cold | 6 | 0.259 | 0.254 | 221 | 1 | 0 / 0 |

CI's `bgtrack` runs (benches/bgtrack.py; build/signoff/pegged_ota/spec/bgtrack/CORNER*/command.log), six fixed-seed mismatch samples at each process and supply. Each run reads its die's offset and LSBs at codes 0 and ±31 at −40, 27 and 125 C on transistors (extracted core, DAC and reference; bias and switch schematic), then runs the model with trim_sar in bg mode (model/bgtrack_tb.sv): a calibration at −40 C, then a −40 → 125 → −40 C ramp at 50 K/s with one window per conversion at 1000 conversions/s (6600 windows), the offset read after every window and just before the next; the same ramp with bgen low (the code of the −40 C calibration held). The decision's error is the latch's offset at 3 sigma and its noise, referred to the input with the `make yield` figures (doc/yield.md). The hold test: 10000 windows at 27 C with the code's nearer edge 0.2 LSB away (0.1 LSB, reported) and the latch's offset pushing toward it. A lag or step away counts windows where rounding at the present temperature names another code: near a rounding edge both codes lie within half an LSB and the decision's error.
<!-- end: bgtrack -->

The offset between windows over the ramp, bg on and off (CI's `bgtrack` runs; the model with
each die's offsets and LSBs read on transistors):

![background trim over a temperature ramp](bgtrack.png)

## Input current of the pins

In a switched-capacitor converter the pins are floating summing nodes, so their input current
matters: the common part moves the summing nodes' common mode, the difference between the pins
integrates as an offset of I × T / Cs that calibration cannot see (the pins are open while cal
is high). The current is the input switch's (spice/cal_switch.sp): the series PMOS's junctions
to its n-well (common to both pins) and the series NMOS's gate current (which follows the
mismatch draw; review Y1 in doc/review.md).

<!-- generated: pinbias -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | runs | current per pin, nA (out of the pin; both pins, all seeds) | difference between the pins, worst nA | as a converter offset, worst uV |
|---|---|---|---|---|
| tt | 6 | -0.093 to -0.090 | 0.0029 | 2.9 |
| ss_cold | 6 | -0.027 to -0.026 | 0.0005 | 0.5 |
| ss_hot | 6 | +7.455 to +7.457 | 0.0018 | 1.8 |
| ff_cold | 6 | +0.017 to +0.035 | 0.0142 | 14.2 |
| ff_hot | 6 | +12.977 to +13.034 | 0.0456 | 45.6 |

CI's `pinbias` runs (benches/pinbias.sp; build/signoff/pegged_ota/spec/pinbias/CORNER*/post.log): the whole circuit with cal low (pg held low), both pins held at 0.6 V, the mean current over the last 0.4 us of a 1 us transient; six fixed-seed mismatch samples a corner. Positive: the pin sources current. The converter offset is the difference times 500 ns over 0.5 pF (2 MHz, the converter bench's sampling capacitor): a converter integrates it on its floating summing nodes, and no calibration sees it (the pins are open while cal is high). The common part moves the summing nodes' common mode by at most I x T / Cs.
<!-- end: pinbias -->

## Results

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

Sources: "extracted core, DAC, reference and latch; bias and switch schematic" is the whole
circuit on transistors with the extracted layouts (Magic, capacitance only) of the four drawn
blocks, the bias mirror and the input switch as schematics with junction areas, and the top
netlist's estimated loads on the wires between blocks; signoff's own table calls such rows "met
on the schematic" because not every block is drawn. `core_ugbw` is the core alone; each drawn
block's own row (`signoff/CELL.toml`) is that block's extraction alone.
The mismatch rows (`offset_cal`, `done_time`, `offset_before`, the stretch row) run six fixed
seeds at each corner, `function_tt` and `function` three; `trim_range_mismatch` and the
rejection rows six at each corner; `offset_drift`, `lsb_tempco` and `offset_drift_10mv` six at
each process and supply (tt, ss_cold, ff_cold), each run sweeping −40, 27 and 125 C. Rows with
no limit are reported and never gate; their worst figure is the least (rejection, slew, swing)
or the largest (noise, offsets) over the runs.

## Figures against corner and temperature

<!-- generated: corners -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | gain dB | UGB MHz | PM diff deg | PM CM deg | settling ns | trim range mV | LSB mV | shift +31 mV | shift −31 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.82 | 58.15 | 90.4 | 78.2 | 57.5 | 14.223 | 0.4588 | +14.223 | -14.223 |
| ss_cold | 66.48 | 68.43 | 92.9 | 88.2 | 54.2 | 14.377 | 0.4638 | +14.377 | -14.377 |
| ss_hot | 62.61 | 37.61 | 89.6 | 72.3 | 84.7 | 14.348 | 0.4628 | +14.348 | -14.348 |
| ff_cold | 71.66 | 82.89 | 90.8 | 79.6 | 41.7 | 14.071 | 0.4539 | +14.071 | -14.071 |
| ff_hot | 66.82 | 47.39 | 87.4 | 58.8 | 63.8 | 14.091 | 0.4545 | +14.091 | -14.091 |

Corners: tt 1.2 V 27 C; ss_cold 1.08 V −40 C; ss_hot 1.08 V 125 C; ff_cold 1.32 V −40 C; ff_hot 1.32 V 125 C. Extracted core, DAC, reference and latch; bias and switch schematic; CI's `ac`, `loop`, `step` and `trim` runs (build/signoff/pegged_ota/spec/BENCH/CORNER/post.log).
<!-- end: corners -->

The trim range no longer grows with temperature: the DAC's unit current is the output of a
replica of the input pair (`trim_ref`) at the pair's inversion level, driven by 2 vcm / 19, so
it falls as the pair's gm falls. Until stage 3 the unit was a flat copy of the bias and the LSB
ran from 0.40 mV cold to 0.69 mV hot; half an LSB hot (0.34 mV) then missed the 0.3 mV stretch.

## Offset over temperature after one calibration

The calibration is made at the temperature of power-up; the die then heats. The `drift` bench
calibrates (the nearest code, as the `cal` bench shows calibration lands on) at each of −40,
27 and 125 C and reads the offset at the other two. Rows `offset_drift` (≤ 0.6 mV) and
`lsb_tempco` (≤ 1.5%) of the project's own; ±10 mV raw offsets are reported.

<!-- generated: drift -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| process, supply | runs | LSB −40 / 27 / 125 C, mV | LSB change, worst % | offset read at another temperature, worst mV (seeds, ±5 mV) | the same, ±10 mV |
|---|---|---|---|---|---|
| tt | 6 | 0.4551–0.4743 / 0.4539–0.4702 / 0.4541–0.4671 | 0.86 | 0.496 | 0.491 |
| ss_cold | 6 | 0.4586–0.4772 / 0.4583–0.4743 / 0.4588–0.4715 | 0.62 | 0.455 | 0.284 |
| ff_cold | 6 | 0.4482–0.4678 / 0.4472–0.4637 / 0.4504–0.4634 | 0.89 | 0.441 | 0.392 |

CI's `drift` runs (benches/drift.py; build/signoff/pegged_ota/spec/drift/CORNER*/command.log), every run at each process and supply (the rows draw six fixed-seed mismatch samples and no nominal run): tt at 1.2 V, ss_cold's process at 1.08 V, ff_cold's at 1.32 V, each at −40, 27 and 125 C in one run. Extracted core, reference and DAC; bias and switch schematic. For each raw offset (the sample's own, and temperature-flat bench offsets of ±5 and ±10 mV) the nearest code is found at each temperature and read at all three; the worst magnitude is printed. The LSB is the mean step over ±31.
<!-- end: drift -->

With the flat reference of stage 3, calibrated at −40 C and read at 125 C the offset reached
1.49 mV at tt (2 of 6 seeds over 0.6 mV; runs outside the project on the landed tree).

## Noise, supply and common-mode rejection, slew rate and output swing

Reported figures, no limit (the rows `noise_*`, `psrr_*`, `cmrr_*`, `slew_rate`, `output_swing`).

<!-- generated: views -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | noise 1 kHz nV/√Hz | noise 1 MHz nV/√Hz | noise 1 Hz–UGB uV rms | PSRR DC / 1 MHz dB (least of the seeds) | CMRR DC / 1 MHz dB (least) | slew V/us (slower edge) | swing V p-p diff. |
|---|---|---|---|---|---|---|---|
| tt | 182.8 | 12.49 | 97.3 | 66.5 / 63.8 | 67.9 / 67.9 | 38.4 | 1.62 |
| ss_cold | 154.6 | 10.75 | 92.0 | 63.5 / 62.4 | 64.6 / 64.6 | 31.0 | 1.32 |
| ss_hot | 237.5 | 17.41 | 108.9 | 65.2 / 60.9 | 66.4 / 66.3 | 26.4 | 1.17 |
| ff_cold | 146.4 | 9.50 | 89.1 | 68.3 / 66.2 | 70.0 / 70.0 | 50.4 | 1.81 |
| ff_hot | 224.4 | 16.40 | 114.3 | 70.0 / 63.3 | 72.0 / 71.8 | 43.2 | 1.53 |

CI's `noise`, `rejection` and `swing` runs (build/signoff/pegged_ota/spec/BENCH/CORNER*/post.log); extracted core, DAC, reference and latch, bias and switch schematic, open loop with the `ac` bench's loads and DC servo. Noise: an estimate from `.noise` (ngspice has no periodic noise analysis), the amplifier's own, referred to its input pins (the 1 kOhm source resistors noiseless; they add 5.8 nV/√Hz at 27 C), integrated from 1 Hz to the same run's UGB. PSRR and CMRR: the differential gain over the path from vdd and from the input common mode to the differential output, the least over six fixed-seed mismatch samples (nominal devices show none). Slew: open-loop overdrive, 20–80% of the swing. Swing: where the open-loop incremental gain has fallen 6 dB, the smaller side doubled.
<!-- end: views -->

## Offset before and after calibration

Transistor level (extracted core, logic co-simulated; CI's `cal` bench, 30 fixed-seed draws over
the five corners, a 10 mV peak differential source live during calibration): see `offset_before`
(reported, never gates), `offset_cal` and the stretch row in the results. Every code was the
nearest code of the raw offset.

Over the whole trim range and many draws the calibration is judged on the model with the same
controller:

<!-- generated: yield -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | spread | draws | ≤ 0.6 mV | ≤ 0.3 mV | worst offset after, mV | its raw offset, mV | code |
|---|---|---|---|---|---|---|---|
| tt | normal | 500 | 100.0% | 100.0% | 0.264 | -1.124 | +3 |
| tt | uniform | 500 | 100.0% | 100.0% | 0.264 | +2.956 | -7 |
| ss_cold | normal | 500 | 100.0% | 100.0% | 0.275 | -1.206 | +2 |
| ss_cold | uniform | 500 | 100.0% | 100.0% | 0.281 | +11.274 | -23 |
| ss_hot | normal | 500 | 100.0% | 99.8% | 0.317 | -0.317 | +0 |
| ss_hot | uniform | 500 | 100.0% | 99.8% | 0.311 | -9.923 | +21 |
| ff_cold | normal | 500 | 100.0% | 100.0% | 0.267 | -1.208 | +2 |
| ff_cold | uniform | 500 | 100.0% | 100.0% | 0.254 | +3.026 | -6 |
| ff_hot | normal | 500 | 100.0% | 100.0% | 0.277 | +1.191 | -2 |
| ff_hot | uniform | 500 | 100.0% | 100.0% | 0.298 | -1.560 | +4 |

From `make yield` (sweeps/yield.py), build/yield/yield.json of 2026-12-26 08:12 on the tree 5d7d025; the full record with the code histograms and the sources of every spread is doc/yield.md.
<!-- end: yield -->

The model's decision sees the latch's offset divided by one clock period of open-loop
integration (about 120× at tt), so the latch shifts each decision threshold by tens of
microvolts; what is left after calibration is the nearest-code residue, at most half an LSB.
The model does not include the DAC's own mismatch: its MSB-step error has a sigma of 0.033 LSB
(10 seeds at tt, trim_dac schematic; doc/design-notes.md), which adds to that residue. Noise in
the decisions is an estimate from `.noise` (ngspice's devices are silent in transient), as
doc/yield.md records.

![yield histogram](yield_hist.png)

## Power

`power` row above: the supply power at typical (1.2 V, 27 C) at the amplifier's linear
operating point in the specified feedback, at codes +31, −31 and 0, the worst printed; it
includes the 10 uA bias, the reference's replica (its tail and output, about 6.4 uA at tt)
and the DAC's diode current. The clock and logic add only switching
power while calibrating.

## The real-number model

`model/pegged_ota_model.sv`: differential DC gain A0, the dominant pole (from A0 and the
gain-bandwidth product GBW), the non-dominant pole p2, a slew limit (the pair's current
saturates as tanh), the output swing, the input offset and the trim input (code × LSB, the
half-unit cell while cal), with eq and cal as the circuit has them. Its header states each
equation. The `model` bench takes its parameters at each corner from its own runs of the blocks
(extracted core, schematic bias, reference, DAC, switch, latch), runs the model in Icarus on the specified
0.4 V step in unity-gain capacitive feedback, simulates the same step on the core in the same
command, and compares their 0.1% settling times (`model_settling`, at most 15%).

<!-- generated: model -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| corner | A0 dB | GBW MHz | p2 MHz | Cin fF | slew V/us | swing V | LSB mV (+/−) | core settling ns | model settling ns | error % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 67.82 | 56.46 | 244 | 826 | 38.4 | -1.19 … +1.19 | 0.4588 / 0.4588 | 57.5 | 53.6 | 6.8 |
| ss_cold | 66.48 | 64.18 | 277 | 1000 | 31.0 | -0.95 … +0.95 | 0.4638 / 0.4638 | 54.2 | 51.7 | 4.6 |
| ss_hot | 62.61 | 36.71 | 197 | 866 | 26.4 | -0.94 … +0.94 | 0.4628 / 0.4628 | 84.7 | 84.2 | 0.6 |
| ff_cold | 71.66 | 82.05 | 285 | 821 | 50.4 | -1.31 … +1.31 | 0.4539 / 0.4539 | 41.7 | 36.6 | 12.3 |
| ff_hot | 66.82 | 47.51 | 191 | 803 | 43.2 | -1.31 … +1.31 | 0.4545 / 0.4545 | 63.8 | 61.6 | 3.5 |

Parameters read at each corner by the `model` bench (model/model_bench.py) from its own runs of the blocks (extracted core, DAC, reference and latch; schematic bias and switch), as the CI run left them in build/signoff/pegged_ota/spec/model/CORNER/.
<!-- end: model -->

The model settles a little faster than the core at every corner: its two-pole transfer has no
Rz zero, and its p2 (the core's −135 deg point) adds a small closed-loop speed-up that the core's
zero cancels.

## The calibration logic

`rtl/trim_sar.sv`: 39 flops and 251 other cells, 4,369 um² after synthesis with the background
mode (19 flops and 61 cells, 1,559 um², before it; `sh flow/run.sh` on this stage's tree,
reports/.../synth_stat.txt). Its self-checking bench
(`tb/sar_tb.sv`, around the model, clock duty 40/50/60%, pg falls after done and in the middle
of calibrations; since stage 6B also the background protocol: both edges, K, saturation, cut
windows, bgwin before done and held high, back-to-back windows, against a reference written
from the RTL's header), its reset test (`tb/sar_reset.sv`) and the stock flow (`flow/run.sh`, CORNERS
slow and fast, 5% derate, a 400 ns clock with a 50% waveform so that half-cycle paths are timed
over the shortest half period that a 40–60% duty allows):

<!-- generated: logic -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| figure | value | run |
|---|---|---|
| sar_tb failures | 0  | `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands), `sar_tb` |
| sar_reset unknown outputs | 0  | `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands), `sar_reset` |
| worst setup slack, slow and fast, 5% derate | 16.95 ns | `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands), `sar_flow` |
| worst hold slack, slow and fast, 5% derate | 0.1003 ns | `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands), `sar_flow` |
| routing violations (DRC and antenna) | 0  | `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands), `sar_flow` |
<!-- end: logic -->

The worst setup-side slack is bgwin's path to the held code's flops (bgwin budgeted to arrive
20 ns before the clk rise that starts a window); the worst hold is register to register at the
fast corner (`sh flow/run.sh` on this stage's tree, 6_finish.rpt and 6_corner_slack.rpt: setup
16.95 / 18.66 ns and hold 0.318 / 0.100 ns at the slow / fast corner).

## Drawn blocks

The OTA core, the trim DAC, its reference and the latch are drawn in Magic from the kit's
device generators, one short script a block (`layout/CELL.tcl`, `make layout`), each judged
alone by its configuration of kind analog (`signoff/CELL.toml`: the kit's KLayout DRC deck,
netgen LVS against the block's schematic, the LEF abstract, and one row of the project's own
on the block's extracted netlist at all five corners). Every bench of the whole circuit
simulates their extractions (capacitance only). The bias mirror and the input switch stay
schematics with junction areas; the wires between blocks keep the top netlist's estimated
loads (nothing draws the top yet).

<!-- generated: drawn -->
<!-- by doc/datasheet.py on 2026-12-26; edit the generator, not this table -->
| block | area um² | wiring capacitance fF | DRC | LVS | LEF | verdict | layout |
|---|---|---|---|---|---|---|---|
| ota_core | 9113 | 638 | pass | pass | pass | SIGNOFF PASS | `layout/ota_core.tcl`, doc/layout_ota_core.png |
| trim_dac | 33034 | 1274 | pass | pass | pass | SIGNOFF PASS | `layout/trim_dac.tcl`, doc/layout_trim_dac.png |
| trim_ref | 10885 | 685 | pass | pass | pass | SIGNOFF PASS | `layout/trim_ref.tcl`, doc/layout_trim_ref.png |
| sa_latch | 980 | 78 | pass | pass | pass | SIGNOFF PASS | `layout/sa_latch.tcl`, doc/layout_sa_latch.png |

Run: `.ci/run` on a clean clone of e8d5fb2 with an empty HOME (25 min 7 s, both README commands): `signoff run signoff/CELL.toml` for each block (build/signoff/CELL/report.json: lvs gives the area, pex the wiring capacitance of the extracted netlist that every bench simulates).
<!-- end: drawn -->

## Plots

Open-loop response of the extracted core at tt, from the source and from its own gates (CI's
`ac` run):

![ac at tt](ac_tt.png)

The 0.4 V differential step at tt in unity-gain capacitive feedback, extracted core and model
(CI's `step` and `model` runs):

![step at tt](step_tt.png)

A calibration of the whole circuit at tt, seed 1 (CI's `cal` run):

![calibration at tt](cal_tt.png)

The drawn OTA core (layout/ota_core.tcl, 90.9 × 100.2 um):

![layout](layout_ota_core.png)

The trim DAC (layout/trim_dac.tcl), its reference (layout/trim_ref.tcl) and the latch
(layout/sa_latch.tcl):

![trim DAC layout](layout_trim_dac.png)
![reference layout](layout_trim_ref.png)
![latch layout](layout_sa_latch.png)

## What is not covered

What is still open stands in `signoff/pending`, which CI prints: the chopper stabilisation of
the chopped background trim (stage 6A) and the latch's input capacitance against the plan's
20 fF. The bias mirror
and the input switch are not drawn, nor is the top (the wires between blocks carry estimated
loads). Noise is an estimate from `.noise`; the calibration's decisions on transistors are
noiseless (ngspice's devices are silent in transient), so the background trim's decision noise
is judged on the model (`bgtrack`, with the `make yield` figures), not in the converter bench.
The converter bench runs four of the six mismatch seeds at each corner (CI's time), tracks a
step that raises the code (downward walks are checked in the logic's bench), and runs one
conversion after the tracking (none between calibration and the step).
