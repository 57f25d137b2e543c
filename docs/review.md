# PeggedOffsetOTA — review table

Each finding of the plan's design review (R1–R7) and of the second review of the plan
(S1, S2; `doc/design_review.rst`), with the test or run that covers it here and its status.
"CI run" is `signoff run signoff/pegged_ota.toml` as `make test` runs it; every figure is
from the schematic (no block is drawn yet). Figures are the worst over the corners and
mismatch samples that the row names.

| finding | test or run in the project | status |
|---|---|---|
| R1 — bias direction and DAC sign chain | `trim` prints the signed shifts at +31 and −31 apart (`shift_pos_mv`, `shift_neg_mv`) at all five corners; `function_tt` fails if the sign is wrong; the planted fault `tests/faults/dac_sign_swapped.patch` swaps the DAC's sign routing and must fail `spec:function_tt` | met: a positive code raises the offset at every corner, shifts +12.47/−12.47 mV (ff_cold) to +21.54/−21.54 mV (ss_hot); the fault is caught (`faults` check of the CI run) |
| R2 — no CM loop break outside the core | `ota_core` has pins `cms` and `cmi`, joined in `pegged_ota` and every bench but `loop`, where Tian's probe sits between them; `loop` prints `pm_cm_deg` and the CM crossover `fc_cm_mhz` | met: pm_cm ≥ 57.0 deg (ff_hot), CM crossover 6.3–11.9 MHz |
| R3 — bandwidth target set at tt | `ac` and `loop` at all five corners (UGB, non-dominant pole through the DM margin) | met on the schematic: UGB 38.1 MHz at ss_hot, 75.5 MHz at ff_cold; pm_diff ≥ 75.2 deg. The open-loop non-dominant pole sits near 1.2–1.6× UGB, not the plan's 3×: pending row `nondominant_pole` |
| R4 — trim LSB follows kT/q | `trim` at all corners prints range and LSB; `cal` over 6 seeds at every corner (`offset_cal`) | met: range ≥ 12.47 mV (ff_cold), LSB 0.695 mV at ss_hot (half 0.347 mV); offset after calibration ≤ 0.342 mV over 30 draws; the 0.3 mV stretch missed in 2 of 30, as the plan expected |
| R5 — two cycles a decision | `cal.t_done_us` at every corner (`done_time`), cycle-counted schedule in `rtl/trim_sar.sv`; the logic's bench at 40/50/60% duty (`sar_tb`) is not built yet | met: 8.60 us at every corner and seed; `sar_tb` pending |
| R6 — equaliser strength, mid-rail dead band | `cal` prints the output difference as each eq opens (`eq_step_mv`, budget ≤ 3 mV) and 20 ns later (`eq_out20_mv`, which adds the decision's own ramp 2π·GBW·Vres·t); `cal` runs at ss_cold in CI; the slow-cold crossing run outside CI is not made yet | eq_step 0.13–1.6 mV at tt, ss_hot and the fast corners; 2.8–5.3 mV at ss_cold, over the 3 mV budget (pending row `r6_eq_step`), while offsets after calibration at ss_cold stay ≤ 0.19 mV; eq_out20 52–71 mV, the first magnitude trial's own ramp |
| R7 — DC gain allowance at the hot corners | `ac` at all five corners; gm/ID and gm/gds sweeps of sg13_lv at 27 and 125 C (`make sizing`, `sizing/gmid.py`), cited in `docs/design-notes.md` | met: 64.96 dB at ss_hot, 69.0 dB at ff_hot (plan: ≥ 64 dB hot) |
| S1 — a live input during calibration | `cal_switch` opens the gates from the pins and ties them to vcm while cal; the `cal` bench keeps a 10 mV peak, 100 kHz differential source live through 1 kOhm per side during calibration, so the decisions meet both signs | met: offset after calibration ≤ 0.342 mV at every corner with the source live |
| S2 — code held through a pg drop | `rtl/trim_sar.sv`: pg low resets sequencer and controls, not the code, which is cleared at the synchronised pg rise; the logic's bench with a pg fall after done (`sar_tb`) and the reset test (`sar_reset`) are not built yet | logic changed; its tests pending (`signoff/pending`) |
