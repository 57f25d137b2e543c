# PeggedOffsetOTA

A self-calibrating, fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv devices,
1.2 V, 1.08–1.32 V, −40 to 125 C). It gives 60 dB and 35 MHz into 1 pF per side and trims its
own input offset below 0.6 mV at every power-good: the amplifier serves as its own comparator
preamplifier, each of six successive-approximation decisions is an integrating comparison
(equalise, release, let the Miller integrator ramp for 500 ns, read the sign with a StrongARM
latch), and a six-bit sign-magnitude current DAC injects the trim into the first stage. It is
the integrator amplifier of the switched-capacitor converter that reads thermal diodes and
supply droop in an accelerator's power-management unit.

This is stage 1: the whole circuit on transistors (schematic, with junction areas and
estimated wire loads), the calibration logic co-simulated in Icarus through ngspice's d_cosim,
calibrating at every corner. Nothing is drawn yet; what is still open is listed in
`signoff/pending`.

## Block diagram

```
 ibias (10 uA into the pin) -> bias_mirror --icore (sourced)--> ota_core <-- vcm (0.6 V)
                                   `--idac (sourced)--> trim_dac --sinks--> d1p | d1n
                                                          ^ trim[5:0]; half-unit cell while cal
 inp --1k (source)--+  cal_switch: series gates to the core's gates gp/gn,
 inn --1k (source)--+  open while cal (gp, gn tied to vcm); eq shorts d1p-d1n, outp-outn
                         |
                         v  gp/gn   +-----------------------------------------------+
                                    | ota_core: NMOS pair (self-cascoded), PMOS    |--> outp --+-> 1 pF
                                    | loads, Cc + Rz, PMOS CS second stages,       |--> outn --+-> 1 pF
                                    | rhigh/cmim CM sense -> cms; cmi -> CM amp    |           |
                                    +------------ cms and cmi joined outside -------+           |
 sa_latch (StrongARM + SR latch) <-- outp/outn ------------------------------------------------+
      `-- q --> trim_sar (SystemVerilog, co-simulated) <-- clk (2 MHz), pg
                      `--> trim[5:0], done, cal, eq, lclk  (each through a kit buffer cell)
```

Blocks, one file each: `spice/ota_core.sp`, `spice/bias_mirror.sp`, `spice/trim_dac.sp`,
`spice/cal_switch.sp`, `spice/sa_latch.sp`; the top netlist `spice/pegged_ota.sp`; the
controller `rtl/trim_sar.sv` and its co-simulation wrapper `rtl/trim_sar_cosim.sv`.

## Results

Every figure below is from the **schematic** (no layout is extracted yet, so the rows that the
specification states on the extracted core are held to the schematic until stage 2), from the
CI run `signoff run signoff/pegged_ota.toml` (as `make test` runs it; bench figures by
`benches/measure.py`), at the five locked corners: tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C),
ss_hot (1.08 V, 125 C), ff_cold (1.32 V, −40 C), ff_hot (1.32 V, 125 C). "Worst" is the worst
corner and mismatch sample of the row.

| row | limit | worst figure | at | source | run |
|---|---|---|---|---|---|
| dc_gain | ≥ 60 dB | 64.96 dB | ss_hot | schematic | CI `ac` |
| ugbw (1 pF per side) | ≥ 35 MHz | 38.12 MHz | ss_hot | schematic | CI `ac` |
| pm_diff | ≥ 60 deg | 75.2 deg | ff_cold | schematic | CI `loop` |
| pm_cm | ≥ 50 deg | 57.0 deg | ff_hot | schematic | CI `loop` |
| offset_cal (6 seeds, every corner) | ≤ 0.6 mV | 0.342 mV | ff_hot, seed 5 | schematic, logic co-simulated | CI `cal` |
| done_time | ≤ 12 us | 8.60 us | every corner | schematic, logic co-simulated | CI `cal` |
| settling, 0.1%, 0.4 V step | ≤ 120 ns | 68.3 ns | ss_hot | schematic | CI `step` |
| power (tt) | ≤ 0.8 mW | 0.536 mW | tt | schematic | CI `power` |
| trim_range | ≥ 12 mV | 12.47 mV | ff_cold | schematic | CI `trim` |
| headroom (ss_cold) | ≥ 0 mV | 74.9 mV | ss_cold | schematic | CI `headroom` |
| function_tt (3 seeds) | ≤ 0.6 mV | 0.214 mV | tt, seed 2 | schematic, logic co-simulated | CI `cal` |
| function (3 seeds, every corner) | ≤ 0.6 mV | 0.214 mV | tt, seed 2 | schematic, logic co-simulated | CI `cal` |
| startup | ≤ 2 us | 1.19 us | ss_hot | schematic | CI `startup` |
| offset_cal_stretch (stretch, gates nothing) | ≤ 0.3 mV | 0.342 mV, missed in 2 of 30 | ff_hot | schematic | CI `cal` |
| offset_before (reported) | — | 0.649 mV | ss_cold, seed 1 | schematic | CI `cal` |
| model_settling | ≤ 15 % | not built (pending) | — | — | — |
| sar_bench, sar_reset, sar_setup_slack, sar_hold_slack, sar_route | 0 / 0 / ≥ 0 / ≥ 0 / 0 | not built (pending) | — | — | — |

Other figures of the same CI run: trim range 12.47–21.54 mV over the corners, LSB 0.40 mV
(cold) to 0.69 mV (ss_hot); signed shifts at +31 and −31 equal and of the sign line's sign
at every corner; six decisions a calibration; supply current 447 uA at tt. The mismatch
draws of the kit give raw offsets up to 0.65 mV over 30 draws, so a calibration here moves
the code by 0 to 2 LSB; the trim's full range is shown by `trim`, and the planted fault
(the DAC's sign routing swapped) drives the code to full scale and fails `function_tt`.

Plots (typical corner, schematic): a calibration, seed 1, from `make plots`:
![calibration at tt](docs/cal_tt.png)
and the core's open-loop response with 1 pF per output:
![ac at tt](docs/ac_tt.png)

Design notes, with each failure met and its fix: `docs/design-notes.md`. Review findings and
their tests: `docs/review.md` and `doc/design_review.rst`.

## Commands

    make          # build the logic for co-simulation, run the whole circuit calibrating at tt
    make test     # measurement tests, `signoff run` on every configuration in signoff/, then signoff/pending

Also: `make sizing` (gm/ID sweeps of sg13_lv behind the sizes), `make plots` (the PNGs above).
CI (`.ci/run`) installs what it uses and calls `make test`.

## Tools the project needs

ngspice 45 with XSPICE and d_cosim (Icarus through `ivlng`), Icarus Verilog 13, Python 3 with
pytest (matplotlib for `make plots`), the IHP SG13G2 kit under `PDK_ROOT`, and **`signoff`**,
the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
