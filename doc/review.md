# PeggedOffsetOTA — review table

Each finding of the plan's design review (R1–R7), of the second review of the plan (S1, S2;
`doc/design_review.rst`), of the stage-1 review (V1–V5) and of the second round of the plan's
review for stages 2 and 3 (F1–F5), of the review of stage 3 (W1–W3), of the third round of
the plan's review for stages 4 and 5 (G1–G5), of the review of stage 4 (Y1, Y2) and of the
fourth to sixth rounds on the plan's stage 6 (H1–H5, J1–J5, K1–K3), and the planted faults, with
the test or run that covers it here and its status. Stage 6 is built in two parts: 6B (the
background trim in the converter's reset windows) in this stage, 6A (the chopper stabilisation)
not yet; a row that belongs to 6A is marked open with that reason. "CI run" is
`signoff run signoff/pegged_ota.toml` as `make test` runs it (here: `.ci/run` on a clean clone
of this stage's tree); in it the OTA core, the trim DAC, its reference and the latch are their
**extracted** layouts (capacitance only), the bias mirror and the switches schematics, and the
wires between blocks keep the top netlist's estimated loads (signoff's table calls such rows
"met on the schematic", since not every block is drawn). Since stage 5 the figures are from
`.ci/run` on a clean clone of 28c5a6d; rows not touched by stage 5 keep their stage's run. Stage
6B's rows (Y1, Y2, H1–H5, J1–J5, K1–K3 and its fault) are from `.ci/run` on a clean clone of
5d7d025 (23 min 6 s, every configuration SIGNOFF PASS). Figures are the worst over the corners and
mismatch samples that the row names.

| finding | test or run in the project | status |
|---|---|---|
| R1 — bias direction and DAC sign chain | `trim` prints the signed shifts at +31 and −31 apart (`shift_pos_mv`, `shift_neg_mv`) at all five corners; `function_tt` fails if the sign is wrong; the planted fault `tests/faults/dac_sign_swapped.patch` swaps the DAC's sign routing (since stage 5 in the netlist and the layout script alike) and must fail `spec:function_tt` | met: a positive code raises the offset at every corner, shifts +12.42/−12.42 mV (ss_cold, ff_cold) to +21.31/−21.31 mV (ss_hot); the fault is caught (`faults` check of the CI run) |
| R2 — no CM loop break outside the core | `ota_core` has pins `cms` and `cmi`, joined in `pegged_ota` and every bench but `loop`, where Tian's probe sits between them; `loop` prints `pm_cm_deg` and the CM crossover `fc_cm_mhz`; both are labelled pins of the drawn core | met (stage-5 CI run, extracted blocks): pm_cm ≥ 58.98 deg (ff_hot), CM crossover 5.0–9.9 MHz |
| R3 — bandwidth target set at tt | `ac` and `loop` at all five corners; the non-dominant pole from the core's own transfer (`ac.p2_ratio`, row `nondominant_pole`, V1) | met (stage-5 CI run): UGB 37.44 MHz at ss_hot, 80.1 MHz at ff_cold; p2 ≥ 3.06× the core's UGB (ff_cold; 3.15 before the DAC and latch were drawn); pm_diff ≥ 87.5 deg |
| R4 — trim LSB follows kT/q | `trim` at all corners prints range and LSB; `cal` over 6 seeds at every corner (`offset_cal`); since stage 4 the DAC's reference tracks the pair's gm (`trim_ref`, W1) | met: with the flat reference (stages 1–3) range ≥ 12.415 mV, LSB 0.688 mV at ss_hot, the 0.3 mV stretch missed in 2 of 30; with `trim_ref` (CI run of stage 4) LSB 0.4539–0.4638 mV over the five corners, range ≥ 14.071 mV (ff_cold), offset after calibration ≤ 0.225 mV over 30 draws, the stretch met at every corner; stage-5 CI run (drawn DAC, reference, latch): the same LSB and range, offset after ≤ 0.217 mV |
| R5 — two cycles a decision | `cal.t_done_us` at every corner (`done_time`), cycle-counted schedule in `rtl/trim_sar.sv`; the logic's bench `sar_tb` (row `sar_bench`) at 40, 50 and 60% clock duty checks done within 12 us of pg in every calibration | met: 8.60 us at every corner and seed (transistors); at most 8.99 us over 407 calibrations of `sar_tb` (RTL; 444 since stage 6B, the same bound) |
| R6 — equaliser strength, mid-rail dead band | `cal` prints the output difference as each eq opens (`eq_step_mv`, budget ≤ 3 mV) and 20 ns later (`eq_out20_mv`); `cal` runs at ss_cold in CI and at the slow-cold crossing (`make crossings`) | met: eq_step 0.75–1.68 mV at ss_cold, ≤ 0.87 mV elsewhere (stage-4 CI run, extracted core) after the d1 and output equalisers were strengthened (V4); ≤ 0.90 mV at every corner and seed in the stage-5 CI run (extracted blocks, other dies); the crossings in `doc/design-notes.md` (`make crossings`) |
| R7 — DC gain allowance at the hot corners | `ac` at all five corners; gm/ID and gm/gds sweeps of sg13_lv at 27 and 125 C (`make sizing`, `sizing/gmid.py`), cited in `doc/design-notes.md` | met: 62.61 dB at ss_hot, 66.8 dB at ff_hot (extracted core); below the plan's 64 dB hot target since V1 shortened M6 and the pair's top devices, 2.6 dB above the row |
| S1 — a live input during calibration | `cal_switch` opens the gates from the pins and ties them to vcm while cal; the `cal` bench keeps a 10 mV peak, 100 kHz differential source live through 1 kOhm per side during calibration, so the decisions meet both signs | met: offset after calibration ≤ 0.342 mV at every corner with the source live |
| S2 — code held through a pg drop | `rtl/trim_sar.sv`: pg low resets sequencer and controls, not the code, which is cleared at the synchronised pg rise. Row `sar_bench` (`tb/sar_tb.sv`): pg falls after done at both clock phases and each duty, low 120 ns to 20 us while the raw offset moves; every trim bit must hold until the synchronised rise, then read 000000, and a new calibration must end at the new nearest code; pg dropped at every clock rise of a calibration must restart cleanly. Row `sar_reset` (`tb/sar_reset.sv`): no unknown output, the code checked from the synchronised pg rise on | met: `sar_tb` failures 0, `sar_reset` unknown_outputs 0 (CI run) |
| V1 — non-dominant pole at 3× the UGB | `ac` prints the non-dominant pole of the core's own transfer V(outp−outn)/V(gp−gn) (`p2_mhz`, the −135 deg point) over the core's UGB (`p2_ratio`, row `nondominant_pole` of the project's own, ≥ 3 at every corner), the input pole apart (`f_in_mhz`); `loop` prints the pole over the DM crossover (`p2_loop_ratio`); three recorded attempts in `doc/design-notes.md` | met, extracted core: p2_ratio ≥ 3.15 (ff_cold; 4.09 at tt), p2 over the DM crossover ≥ 10.4; M6 130u/0.25u at 233 uA, pair tops L 0.7 um, Cc 1.0 pF, Rz 1.5 kOhm; power 0.738 mW. Stage-5 CI run, DAC and latch drawn too: p2_ratio ≥ 3.063 (ff_cold; 3.97 at tt), p2 over the DM crossover ≥ 10.0; power 0.745 mW |
| V2 — CM loop with an inner positive path | `cmstep`: a 0.1 V common-mode step at the source through 1 kOhm per side in the specified feedback, both directions; prints the settling of V(outp)+V(outn) and its lobes (excursions outside ±1 mV, one more at each change of sign), row `cm_settle` (≤ 3 lobes, every corner) of the project's own | met, extracted core: 3 lobes at every corner (an edge spike, one overshoot, a slow hump of the CM sense; 5 lobes at 31 deg of CM margin in a degraded scratch copy), settling 116–211 ns; no tail change needed |
| V3 — calibration over the whole trim range | `make cal-range` (outside CI): test offsets of about ±10.6 mV (ss_cold) and ±11.0 mV (ss_hot) from `tests/cases/offset_skew_*.patch` on copies, `cal` with `--schematic` | met (schematic): codes ±26 (ss_cold) and ±16 (ss_hot, across the 15↔16 step), offsets after ≤ 0.17 mV, done at 8.60 us; table in `doc/design-notes.md` |
| V4 — equaliser step at ss_cold, decision bias | `cal` at ss_cold (`eq_step_mv`, 6 seeds); the half-unit cell measured against a unit at every corner (scratch deck, `doc/design-notes.md`) | met: d1 NMOS 4u → 16u and output PMOS 26u → 52u: eq_step 0.75–1.68 mV at ss_cold (CI run, extracted core; 2.8–5.3 mV before); the bias's cause was the half cell at 0.449 of a unit at ss_cold: now two unit source devices in series, 0.492–0.499 at every corner; every code at ss_cold the nearest one |
| V5 — power read with the outputs railed | `power` now holds the amplifier at its linear operating point, in the specified unity-gain capacitive feedback as `step` has it (outputs near 0.62–0.64 V), at codes +31, −31 and 0 (three copies, each on its own supply) and prints the worst (`power_mw`) and each idle current | met: 0.738 mW at tt (615.1 uA at ±31, 613.1 uA at 0; CI run, extracted core) |
| F1 — a bench probing a device by name | `headroom` probes nets only (tail, x1, x2, d1p, d1n, labelled in the layout) and takes each saturation voltage from a replica device in the bench, of the core device's size, biased from those nets; a test holds the replicas' lines equal to `spice/ota_core.sp` | met: 73.4 mV at ss_cold on the extracted core (CI run); replica and by-name readings agreed to 1e-10 on the schematic |
| F2 — a circuit fault in `spice/ota_core.sp` changes nothing once the core is drawn | the model's circuit fault is planted where it is simulated: until stage 3 the DAC's diode with one unit cell more (`dac_diode_extra_cell`); since stage 4 the replica's low-side gates of `trim_ref` on the divider's first tap (`tests/faults/ref_divider_wrong_tap.patch`, [[fault]] `ref_divider_wrong_tap`, must fail `spec:trim_range`; G5), since stage 5, with `trim_ref` drawn, in its netlist and its layout script alike (`build = "make layout"`) | caught (stage-5 CI run, faults check): trim_range 7.44–7.69 mV at every corner with the fault; the model's LSB is read from the same circuit, so only the row sees it |
| F3 — the non-dominant pole read with the input pole | `ac` reads p2 from V(outp−outn)/V(gp−gn) in the same run and prints the input network's pole `f_in_mhz` apart | met: f_in 164–180 MHz printed apart (extracted core); p2 200–294 MHz; stage-5 CI run: f_in 155–175 MHz, p2 191–285 MHz |
| F4 — the calibration-range run on the schematic, at the MSB step | `make cal-range` runs `cal` with `--schematic` and `--samples 0` on patched copies; at ss_hot the test offset is 15.83 LSB | met: the MSB is kept at ss_hot (code ±16), labelled schematic |
| F5 — the model bench's netlist holding only the core | the `model` bench's `cell` lists ota_core, bias_mirror, trim_ref (since stage 4), trim_dac, cal_switch and sa_latch; its trim run is the `trim` bench's own deck (with its DAC and kit buffers), its ac and step runs the `ac` and `step` benches' own decks (their loads) | met: `model_settling` measured at all five corners (CI run; worst in doc/datasheet.md) |
| W1 — the trim does not hold over temperature | the DAC's reference `spice/trim_ref.sp`: a replica of the pair at its current per square, its tail built as the core's, driven by V_R = 2 vcm / 19 (G1–G4); the `drift` bench (benches/drift.py, tt, ss_cold, ff_cold, six seeds each): the nearest code at each of −40, 27 and 125 C read at the other two, raw offsets the seed's own and ±5 mV temperature-flat (row `offset_drift`, ≤ 0.6 mV), ±10 mV reported (`offset_drift_10mv`); the LSB's largest change from 27 C (row `lsb_tempco`, ≤ 1.5%) | met (CI run of stage 4): offset_drift ≤ 0.436 mV (tt sample 6, set by that seed's own raw-offset drift and half an LSB), lsb_tempco ≤ 0.996% (ff_cold sample 5); ±10 mV ≤ 0.580 mV (reported); stage-5 CI run (drawn DAC, reference, latch; other dies): ≤ 0.496 mV (tt sample 2), ≤ 0.890%, ±10 mV ≤ 0.491 mV; with the flat reference 1.49 mV (−40 → 125 C, tt); three attempts in `doc/design-notes.md` |
| W2 — the main job fails on a fresh clone | `make` (target `main`) has the layout among its prerequisites; `.ci/run` runs `make`, then `make test`, on its fresh clone | met: `.ci/run` on a clean clone with an empty HOME ran `make` (the calibration at tt, seven runs) and `make test`, green in 20 min 26 s |
| W3 — the datasheet lacks noise, PSRR, CMRR, slew, swing and the offset over temperature | benches `noise` (`.noise`, an estimate, so labelled), `rejection` (PSRR and CMRR at 1 Hz and 1 MHz over six seeds at every corner), `swing` (slew rate and differential output swing on transistors), `drift` (W1); reported rows (no limit) and two generated datasheet sections | reported (CI run of stage 4, extracted core): noise 146–237 nV/√Hz at 1 kHz, 9.4–17.1 nV/√Hz at 1 MHz, 87–113 uV rms from 1 Hz to the UGB; PSRR ≥ 58.7 dB at DC and ≥ 58.5 dB at 1 MHz, CMRR ≥ 59.5 dB at DC and at 1 MHz (least over the seeds); slew ≥ 26.5 V/us and swing ≥ 1.17 V p-p differential (ss_hot); stage-5 CI run (drawn blocks, other dies): noise unchanged, PSRR ≥ 63.5 / 60.8 dB, CMRR ≥ 64.6 / 64.6 dB, slew ≥ 26.4 V/us, swing ≥ 1.17 V |
| G1 — an LSB set by a resistor times a current follows the resistor | V_R is 2 of 19 like rhigh units on vcm (1 MOhm, 0.6 uA from vcm); `trim` at the kit's wcs and bcs resistor corners | met: LSB 0.4539–0.4638 mV over the five corners (2.2% in all; a resistor-set V_R would move ±10% with the sheet's corners); the units' ratio matching (0.8% a unit) is in the seeds' spread (G3) |
| G2 — a bare replica with unequal drain voltages | both replica drains at PMOS composite diodes at about the same current per square (P1 on the low side, P5 taking the difference on the high side), the difference copied into the DAC's diode by P6; the LSB at 1.08 V (ss) and 1.32 V (ff) | met: the drains within −19 to +49 mV of each other over −40..125 C at tt, ss_cold and ff_cold (operating points of scratch runs on the final sizes, design notes); since stage 5 a row on the drawn reference alone, `ref_drains` (≤ 60 mV): 7.0–48.5 mV over the five corners (CI run); LSB 0.4638 (ss, 1.08 V) and 0.4539 mV (ff, 1.32 V) at −40 C |
| G3 — the replica's offset sits in series with V_R | replica devices 23.4u/16u (374 um², sigma(dVth) 0.29 mV, 0.45% of V_R), the tail mirror's cells ×4 (the spread's main source, found with per-instance mismatch switched off); row `trim_range_mismatch` (`trim.range_mv` over six seeds, every corner, ≥ 12 mV); `make yield` draws each die's LSB from those runs | met (stage-4 CI run): range ≥ 13.734 mV (ff_cold sample 5), LSB over the seeds 0.4457–0.4729 mV; stage-5 CI run (drawn reference): ≥ 13.878 mV (ff_cold sample 6), 0.4482–0.4772 mV; on the reference alone (`signoff/trim_ref.toml`) V_R within 0.08% of 2 vcm / 19 and the effective V_R 60.6–63.6 mV at every corner (rows `ref_vr_ratio`, `ref_vr_eff`) |
| G4 — the drift row could not close on the plan's temperature target | rows `lsb_tempco` (≤ 1.5%) and `offset_drift` (seeds and ±5 mV), ±10 mV reported; V_R's compression counted, and used against the rest of the chain's bow (design notes) | met: lsb_tempco ≤ 0.996%, offset_drift ≤ 0.436 mV (stage-4 CI run); ≤ 0.890%, ≤ 0.496 mV (stage-5 CI run) |
| G5 — planted circuit faults stop failing | each planted fault rerun by the CI run's faults check; the DAC diode's extra cell measured on a patched copy with the new reference, then re-aimed (F2 row). Stage 5 draws the DAC and its reference, so the benches simulate their extractions: both circuit faults now patch the netlist and the layout script alike, with `build = "make layout"` (LVS stays clean, the circuit is wrong): `dac_sign_swapped` in `signoff/pegged_ota.toml` (must fail `spec:function_tt`) and in `signoff/trim_dac.toml` (`spec:dac_step`); `ref_divider_wrong_tap` in `signoff/pegged_ota.toml` (`spec:trim_range`) and in `signoff/trim_ref.toml` (`spec:ref_vr_ratio`) | met (stage-5 CI run, faults checks of all five configurations): `dac_sign_swapped` caught by function_tt (15.4–16.2 mV) and by dac_step (1 LSB in 30 of 30); `ref_divider_wrong_tap` by trim_range (7.44–7.69 mV) and by ref_vr_ratio (49.95–49.99%); `sar_magnitude_wrong_compare` by sar_bench (399; 700 on stage 6B's logic and bench); `pair_drain_wrong_side` and `dac_unit_wrong_weight` by LVS. Stage 4: the extra cell left 12.886 mV at ff_hot (every row passes, retired) |
| Y1 — the pins' input current on a converter's floating summing nodes | `pinbias` (benches/pinbias.sp, new): the whole circuit, cal low, both pins at 0.6 V, each pin's current over five corners and six seeds (rows `input_bias`, `input_bias_diff`, `input_bias_offset`, reported); the devices found with a scratch deck of cal_switch alone (every terminal through its own source; doc/design-notes.md, "the pins' input current"); `converter` (the IP as a converter's integrator, floating summing nodes, offset read from the residue, where the pins' current is integrated) | fixed: the current is cal_switch's: the series PMOS's junctions to its n-well (12.5 nA at ff_hot, common to both pins) and the series NMOS's gate current (3.6 nA, the part that follows the mismatch draw). The NMOS 76u → 19u: per pin 13.0 nA at ff_hot (15.7 before), the pins' difference ≤ 0.046 nA (0.135 before), ≤ 46 uV as a converter's offset at 2 MHz and 0.5 pF (135 before); R_on 490 Ohm worst (288 before), no row lost (ac, loop, step on this stage's CI run); converter_offset ≤ 0.261 mV at every corner and seed |
| Y2 — trim_ref's tail comment against its netlist | `spice/trim_ref.sp`: the comment now names the instance's 11.6u/6u (4.75 uA at tt), the size of attempt 3 (kept) in doc/design-notes.md, which `layout/trim_ref.tcl` draws; LVS of the drawn reference (`signoff run signoff/trim_ref.toml`) | fixed (a comment; trim_ref LVS clean in this stage's CI run) |
| H1 — the loop reads the converter's clocked signal as offset | 6B's decisions run inside the converter's reset window with cal high (pins open, gates at vcm): the converter's signal never reaches the gates. `converter` runs the whole IP as the integrator of a first-order switched-capacitor modulator with windows between conversions and counts the code's steps against the nearest code (row `converter_wrong_steps`, 0, five corners by six seeds); `sar_tb`'s background cases | met: 0 wrong steps in all 20 runs (five corners by seeds 1-4; clean-clone CI run of 5d7d025) |
| H2 — a sign-sign loop on a quantised code limit-cycles | a one-LSB dead zone: the code moves only after K = 4 agreeing tests of one edge of its band (c + ½ or c − ½), no dither; `sar_tb` (correct codes hold 20 windows; K exactly); `bgtrack` (the model, each die's offsets and LSBs at three temperatures read on transistors): row `bgtrack_hold` (10^4 windows with the nearer edge 0.2 LSB away, the latch's offset at 3 sigma toward it, noise on: 0 moves) and row `bgtrack_offset` (the worst offset between windows over a −40 → 125 → −40 C ramp, ≤ 0.3 mV) | met: 0 moves at every process and seed; worst offset between windows 0.279 mV |
| H3 — a series switch at the Miller node costs the non-dominant pole | 6A (the choppers): the plan keeps every switch out of the Miller network and the outputs (choppers at the gates, the pair's composite drains and the loads' drains, K1, K2). 6B adds no switch to the analog path | open: 6A not built (`chopper` in signoff/pending) |
| H4 — the tracking bench reads the offset with chopping stopped | 6B's part: `converter` reads the offset the converter integrates with floating summing nodes, from the residue and from the summing nodes at the end of each integrating phase (row `converter_offset`); the chopped mean and ripple over whole chop periods are 6A's | 6B part met: converter_offset ≤ 0.261 mV; chopped mean and ripple open (6A not built) |
| H5 — held chop states hide what a running chopper costs | 6A: chop every N ≥ 16 clk, rows with chopping on | open: 6A not built |
| J1 — the pair's top devices are not cascodes | 6A: the plan now puts no cascode in (K1) and chops the whole composite pair at its drains | open: 6A not built |
| J2 — the cascoded load budgeted at its loosest corner | 6A: the plan now has no PMOS cascode (K2); the loads chopped at their drains | open: 6A not built |
| J3 — a one-LSB code with a ±½ LSB dither leaves up to one LSB of ripple | 6B has no dither: the code rests on the nearest code, and the offset between windows is what a foreground calibration leaves at the present temperature; row `bgtrack_offset` (≤ 0.3 mV) | met: 0.279 mV worst (model, 18 runs) |
| J4 — through a ΔΣ integrator the latch sees almost no evidence | 6B reads no bitstream: each window is a foreground integrating decision (the amplifier's gain over one clk period, 110–249, against the latch's offset); K from the yield's decision error (rtl/trim_sar.sv); a walk of n LSB takes 4n windows, 4n + 1 when the first tests the other edge, within 2K − 1 per LSB: `sar_tb` (exact counts), `converter` (row `converter_track`: the code reaches the new nearest code after a 1.5 LSB offset step within 2K − 1 windows per LSB) | met: the code reached the new nearest code after 4 windows (1 LSB) or 8 (2 LSB), within 7 per LSB, in all 20 runs (`converter_track`, clean-clone CI run of 5d7d025); sar_tb's move cases at the exact counts |
| J5 — the application benches cannot run on transistors, and read zero at their inputs | short transistor runs and the model: `converter` (tens of clock periods, the offset read from the residue and the summing nodes, to uV, not from bit means; five corners by six seeds) and `bgtrack` (the long ramp on the model, its offsets and LSBs from transistors at three temperatures) | 6B part met; the chopped means on the model are 6A's (open) |
| K1 — a chopper at the cascodes' sources is a pole in the differential path | 6A: no cascode; the pair chopper at the composite pair's drains, p2 bought back first | open: 6A not built |
| K2 — the load stack has no room for a cascode at ff_hot | 6A: no PMOS cascode; the loads chopped at their drains | open: 6A not built |
| K3 — the chopped mean leaves out what sits outside the chopper | 6A: the whole composite pair and the loads inside the choppers, each switch its own instance | open: 6A not built |
| Background trim fault | `tests/faults/bg_edges_swapped.patch`: each background window runs the other edge's trial in `rtl/trim_sar.sv`; [[fault]] `bg_edges_swapped`, must fail `spec:sar_bench` | caught (clean-clone CI run of 5d7d025, faults check: sar_bench 2534) |
| Logic fault | `tests/faults/sar_magnitude_wrong_compare.patch`: t3 kept on the wrong comparison in `rtl/trim_sar.sv`; [[fault]] `sar_magnitude_wrong_compare`, must fail `spec:sar_bench` | caught (CI run, faults check; 399 failures on a copy; 700 in the clean-clone CI run of 5d7d025, the patch regenerated for the background mode's register name) |
| Layout fault, DAC | `tests/faults/dac_unit_wrong_weight.patch`: one unit of the 8-weight with its drain strapped to the 4-weight's x line in `layout/trim_dac.tcl` (a slip of one line name); [[fault]] in `signoff/trim_dac.toml` with `build = "make layout"`, must fail `lvs` | caught by LVS (stage-5 CI run, `signoff run signoff/trim_dac.toml`, faults check): x3 with 10 source/drain terminals in the schematic against 7 in the layout, x2 6 against 9 |
| Layout fault | `tests/faults/pair_drain_wrong_side.patch`: the inp-side pair tops' drains strapped to the d1n track in `layout/ota_core.tcl`; [[fault]] in `signoff/ota_core.toml` with `build = "make layout"` | caught by LVS (`signoff run signoff/ota_core.toml`, faults check) |
