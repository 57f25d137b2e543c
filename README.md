# PeggedOffsetOTA

A self-calibrating, fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv devices,
1.2 V, 1.08–1.32 V, −40 to 125 C). It gives 60 dB and 35 MHz into 1 pF per side and trims its
own input offset below 0.6 mV at every power-good: the amplifier serves as its own comparator
preamplifier, each of six successive-approximation decisions is an integrating comparison
(equalise, release, let the Miller integrator ramp for 500 ns, read the sign with a StrongARM
latch), and a six-bit sign-magnitude current DAC injects the trim into the first stage. It is
the integrator amplifier of the switched-capacitor converter that reads thermal diodes and
supply droop in an accelerator's power-management unit.

This is stage 2: the whole circuit on transistors, the calibration logic co-simulated in Icarus
through ngspice's d_cosim, calibrating at every corner, with the **OTA core drawn** in Magic
from the kit's device generators (`layout/ota_core.tcl`: common-centroid input pair,
interdigitated loads, second stages and Miller networks mirror-symmetric; 90.9 × 100.2 um),
clean in KLayout DRC and netgen LVS, and simulated from its extracted netlist in every bench.
The bias mirror, trim DAC, switches and latch stay schematics (with junction areas and
estimated wire loads), as the specification has them. What is still open is listed in
`signoff/pending` (the real-number model, the logic's bench, reset test and flow, the
datasheet: stage 3).

## Block diagram

```
 ibias (10 uA into the pin) -> bias_mirror --icore (sourced)--> ota_core <-- vcm (0.6 V)
                                   `--idac (sourced)--> trim_dac --sinks--> d1p | d1n
                                                          ^ trim[5:0]; half-unit cell while cal
 inp --1k (source)--+  cal_switch: series gates to the core's gates gp/gn,
 inn --1k (source)--+  open while cal (gp, gn tied to vcm); eq shorts d1p-d1n, outp-outn
                         |
                         v  gp/gn   +-----------------------------------------------+
                                    | ota_core (drawn): NMOS pair (self-cascoded), |--> outp --+-> 1 pF
                                    | PMOS loads, Cc + Rz, PMOS CS second stages,  |--> outn --+-> 1 pF
                                    | rhigh/cmim CM sense -> cms; cmi -> CM amp    |           |
                                    +------------ cms and cmi joined outside -------+           |
 sa_latch (StrongARM + SR latch) <-- outp/outn ------------------------------------------------+
      `-- q --> trim_sar (SystemVerilog, co-simulated) <-- clk (2 MHz), pg
                      `--> trim[5:0], done, cal, eq, lclk  (each through a kit buffer cell)
```

Blocks, one file each: `spice/ota_core.sp`, `spice/bias_mirror.sp`, `spice/trim_dac.sp`,
`spice/cal_switch.sp`, `spice/sa_latch.sp`; the top netlist `spice/pegged_ota.sp`; the
controller `rtl/trim_sar.sv` and its co-simulation wrapper `rtl/trim_sar_cosim.sv`; the core's
layout script `layout/ota_core.tcl`.

## Results

Figures from the CI run `signoff run signoff/pegged_ota.toml` (as `make test` runs it; bench
figures by `benches/measure.py`) and `signoff run signoff/ota_core.toml`, at the five locked
corners: tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V,
−40 C), ff_hot (1.32 V, 125 C). "Worst" is the worst corner and mismatch sample of the row.
Source: **extracted** means the OTA core's extracted layout (capacitance only) with the other
blocks as schematics (signoff's own table calls such rows "met on the schematic", since not
every block is drawn); **extracted core alone** is `ota_core.toml`'s bench.

| row | limit | worst figure | at | source | run |
|---|---|---|---|---|---|
| dc_gain | ≥ 60 dB | 62.61 dB | ss_hot | extracted | CI `ac` |
| ugbw (1 pF per side) | ≥ 35 MHz | 37.47 MHz | ss_hot | extracted | CI `ac` |
| pm_diff | ≥ 60 deg | 87.7 deg | ff_hot | extracted | CI `loop` |
| pm_cm | ≥ 50 deg | 59.0 deg | ff_hot | extracted | CI `loop` |
| offset_cal (6 seeds, every corner) | ≤ 0.6 mV | 0.332 mV | ss_hot, seed 1 | extracted, logic co-simulated | CI `cal` |
| done_time | ≤ 12 us | 8.60 us | every corner | extracted, logic co-simulated | CI `cal` |
| settling, 0.1%, 0.4 V step | ≤ 120 ns | 89.5 ns | ss_hot | extracted | CI `step` |
| power (tt, linear operating point, worst code) | ≤ 0.8 mW | 0.738 mW | tt, code ±31 | extracted | CI `power` |
| trim_range | ≥ 12 mV | 12.415 mV | ss_cold | extracted | CI `trim` |
| headroom (ss_cold) | ≥ 0 mV | 73.4 mV | ss_cold | extracted | CI `headroom` |
| function_tt (3 seeds) | ≤ 0.6 mV | 0.231 mV | tt, seed 1 | extracted, logic co-simulated | CI `cal` |
| function (3 seeds, every corner) | ≤ 0.6 mV | 0.332 mV | ss_hot, seed 1 | extracted, logic co-simulated | CI `cal` |
| startup | ≤ 2 us | 1.19 us | ss_cold | extracted | CI `startup` |
| core_ugbw (the core alone) | ≥ 35 MHz | 38.27 MHz | ss_hot | extracted core alone | CI `core_ac` (`ota_core.toml`) |
| DRC, LVS of the core | 0 errors, match | 0 errors; 28 devices, 12 ports match | — | layout | CI `drc`, `lvs` (`ota_core.toml`) |
| nondominant_pole (project's own) | ≥ 3 × core UGB | 3.15 × (294 MHz) | ff_cold | extracted | CI `ac` |
| cm_settle (project's own) | ≤ 3 lobes | 3 lobes, settled in 116–211 ns | every corner | extracted | CI `cmstep` |
| offset_cal_stretch (stretch, gates nothing) | ≤ 0.3 mV | 0.332 mV, missed in 2 of 30 | ss_hot | extracted, logic co-simulated | CI `cal` |
| offset_before (reported) | — | 1.925 mV | ff_hot, seed 5 | extracted | CI `cal` |
| model_settling | ≤ 15 % | not built (pending) | — | — | — |
| sar_bench, sar_reset, sar_setup_slack, sar_hold_slack, sar_route | 0 / 0 / ≥ 0 / ≥ 0 / 0 | not built (pending) | — | — | — |

Other figures of the same CI run: trim range 12.42–21.31 mV over the corners, LSB 0.40 mV
(cold) to 0.69 mV (ss_hot), signed shifts at +31 and −31 equal and of the sign line's sign;
six decisions a calibration, every code the nearest one; the equaliser leaves 0.75–1.68 mV on
the outputs at ss_cold (`eq_step_mv`, plan budget 3 mV); supply current 615 uA at tt; the
input network's pole (1 kOhm against the switch and gates) 164–180 MHz, printed apart from the
core's pole. The mismatch draws of the kit on the extracted core give raw offsets up to
1.93 mV over 30 draws (codes −5 to 0); the trim's full range is calibrated on transistors by
`make cal-range` (below). The planted faults are caught: the DAC's sign routing swapped fails
`function_tt`; a pair drain strapped to the wrong side in the layout script fails LVS.

Outside CI (recorded in `doc/design-notes.md` with their commands and dates): `make
crossings` runs each block's shortest bench at the ranges' crossings (slow-cold at 1.32 V,
fast-hot at 1.08 V, slow MOS with bcs passives, fast MOS with wcs passives) on the extracted
core; `make cal-range` calibrates test offsets of about ±10.6 mV (ss_cold) and ±11.0 mV (ss_hot,
across the 15↔16 MSB step) on the schematic.

Plots (typical corner, extracted core; from `make plots` and `make layout-png`): a calibration,
seed 1:
![calibration at tt](doc/cal_tt.png)
the core's open-loop response with 1 pF per output, from the source and from its own gates:
![ac at tt](doc/ac_tt.png)
and the drawn core:
![layout of the OTA core](doc/layout_ota_core.png)

Design notes, with each failure met and its fix and what extraction moved: `doc/design-notes.md`.
Review findings and their tests: `doc/review.md` and `doc/design_review.rst`.

## Commands

    make          # build the logic for co-simulation, run the whole circuit calibrating at tt
    make test     # measurement tests, the layout from its script, `signoff run` on every
                  # configuration in signoff/, then signoff/pending

Also: `make layout` (the drawn core, into build/layout/; no GDS is committed), `make
layout-png` (its picture), `make crossings` and `make cal-range` (outside CI, tables into the
design notes), `make sizing` (gm/ID sweeps of sg13_lv behind the sizes), `make plots` (the
bench PNGs above). CI (`.ci/run`) installs what it uses and calls `make test`.

## Tools the project needs

ngspice 45 with XSPICE and d_cosim (Icarus through `ivlng`), Icarus Verilog 13, Magic 8.3 with
the kit's device generators, Netgen and KLayout (with its Python module, for the GDS post-step
and the layout picture), Python 3 with pytest (matplotlib for `make plots`), the IHP SG13G2
kit under `PDK_ROOT`, and **`signoff`**, the project's sign-off. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.
