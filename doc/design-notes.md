# PeggedOffsetOTA — design notes

Sizing basis of each block and every design failure met on the way, each with its cause and
fix. Figures name the run that made them (`signoff sim signoff/pegged_ota.toml BENCH --corner C`
unless another command is named). The sections of stage 1 (up to "The whole circuit") hold
schematic figures, from before the core was drawn and re-sized; the sections of stage 2 say for
each figure whether it is schematic or on the extracted core.


## ota_core and bias_mirror

Schematic figures from `signoff sim scratch/core*.toml BENCH --corner C` (benches/ac, loop,
step, headroom, startup; a scratch config, so not yet `signoff/pegged_ota.toml`). Phase
margins, settling and start-up times below were read from the benches' data files by the
designer's own short scripts, not by the project's tested measurement code.

**Sizing basis (gm/ID sweeps, `python3 sizing/gmid.py`, tt, W = 10 um).** NMOS gm/gds is low
in this kit and barely grows with L: 23.8 at L = 1 um, 0.25 V, gm/ID 20 (21.2 at 125 C); 33 at
0.6 V; 42 even at L = 4 um, 0.4 V. PMOS is 4-8x better (L = 1 um, 0.55 V: 124 at gm/ID 10;
L = 0.6 um, 0.6 V: 110 at gm/ID 12). With a plain NMOS pair the first stage gives about 27 dB
and the plan's 69 dB at tt was out of reach (about 62-63 dB at tt, 60-61 dB hot by estimate).
So the pair and the second-stage sinks are self-cascoded composites (bottom device and a wider
top device on one gate): at 20 uA the composite's gds is 7.1 / 4.0 / 1.8 uS for top widths
1x / 2x / 4x the bottom's, against 15.7 uS for one 28u/1u device, with about the same gm in
weak inversion and no cascode bias. Pair: 28u/1u + 112u/1u, gm1 about 0.35 mS (from UGB x 2 pi Cc). Sinks:
17 fingers of the reference cell (4u/1u + 8u/1u), VA about 10 V. Tails stay plain (headroom):
12.5u/1.5u from the composite diode's gate, vdsat 0.15 V at ss_cold. M6 130u/0.6u (gm6 2.2 mS,
C1 0.5 pF). Loads 15u/1u. Cc 0.9 pF, Rz 1.0 kOhm (>= 2/gm6), rhigh 1.7 MOhm (1.0 at bcs,
125 C), bypass 38 fF. bias_mirror: self-cascoded (Sooch) NMOS and PMOS mirrors, no loop, 32 uA
with the bench's 10 uA; icore 9.96-10.55 uA, idac 1.99-2.11 uA over the corners.
PSP's `vdss` is read as `@n.xdut.xm5.nsg13_lv_nmos[vdss]`; checked on the tail at tt: vdss
0.181 V is where gds has fallen to 2x its saturated value (29 uS at 0.18 V, 16 uS at 0.3 V).

**Figures (schematic).** Supply current includes the bench's 10 uA and the DAC diode's 2 uA.

| corner | gain dB | UGB MHz | PM diff | PM CM | settle ns | pair / tail margin mV | start-up us (1 mV) |
|---|---|---|---|---|---|---|---|
| tt | 70.7 | 59.2 | 77.6 | 65.7 | 36.4 | 225 / 119 | 1.23 |
| ss_cold | 70.7 | 68.1 | 80.4 | 70.1 | 36.3 | 153 / 75 | 1.58 |
| ss_hot | 65.0 | 39.3 | 79.0 | 65.7 | 56.6 | 41 / 83 | 1.29 |
| ff_cold | 74.8 | 82.5 | 75.5 | 63.5 | 24.7 | 401 / 155 | 1.16 |
| ff_hot | 69.0 | 49.3 | 75.3 | 57.3 | 38.3 | 291 / 164 | 1.12 |

Supply current 474 uA at tt (0.57 mW). Open loop with 1 pF only, the phase at the UGB leaves
41 deg at ff_cold (51 deg at tt): the non-dominant pole sits near 1x UGB, not the plan's 3x;
the closed-loop margin (beta about 0.45) is the row and holds at 75 deg or more.

**Design failures, cause and fix.**
- Gain short by about 6 dB with a plain pair (first stage 27 dB): NMOS gm/gds about 24 at
  L = 1 um. Fix: composite pair (top 4x) and composite sinks: 70.7 dB tt, 65.0 dB ss_hot.
- Sinks at 233 uA instead of 180 uA: the reference was one 2 um finger, the sinks 9 um fingers
  (narrow-width Vth shift). Fix: sinks built from fingers of the reference cell's width
  (192 uA), then 17 fingers instead of 18 for the Vds difference: 180 uA.
- Tail 23 mV from triode at tt, 27 mV at ss_cold: the reference at 5 uA/um gave the tails on its
  gate too much overdrive. Fix: reference cell halved in density (4u/8u): 75 mV at ss_cold.
- Sinks at 330 uA after an edit: two chained text replacements made the bottom devices as wide
  as the tops. Caught by the operating-point print; fixed by hand.
- CM phase margin 48.6 deg at tt: the loads at 30u/2u put three large gates on cmfb (mirror pole
  near 25 MHz). Fix: loads and XM11 15u/1u (57-70 deg over corners, -0.5 dB gain hot), then M6
  L 0.6 um for the gain (+0.5 dB at ss_hot).
- Start-up stuck with outputs at 0.47 V: with 1 GOhm across the feedback caps the inputs keep
  the power-up charge (input CM near 0.3 V, tail starved) for about 2 ms. Fix in the bench: the
  start-up deck uses 50 kOhm across each feedback cap (0.1 us), said in its header.
- Start-up tail of 2.4 us at ss_cold: after the ramp's overshoot the CM loop holds cms while each
  96 fF bypass cap discharges through its rhigh (R x Cb = 0.16 us). Fix: bypass 38 fF (1.58 us);
  24 fF gave 1.25 us but 53 deg CM margin at tt.
- Measurement trap (not a circuit fault): at the cms-cmi break, below about 100 kHz Tian's T has
  phase near 180 deg, because the bench's DC path feeds output CM to input CM and the tail's gds
  makes a local positive CM loop far above 1 there; near the crossing that loop has fallen under
  0.05 and T is the CM loop's own gain, so PM = 180 + phase(T) at |T| = 1. A PM routine that
  unwraps phase from the low end will be 360 deg off or pick the wrong reference.
- Sizing decks printed identical 27 C and 125 C tables: ngspice's `reset` after `alterparam`
  drops both `save` and `option temp`. Fix: both follow every reset.

## trim_dac, cal_switch and sa_latch

Schematic figures from `signoff sim scratch/blk*.toml BENCH --corner C` (scratch decks in
scratch/blk/, and benches/trim.sp with `python3 benches/measure.py trim`), with ota_core and
bias_mirror as they stand at this note (gm1 about 0.37 mS at tt). Figures printed by the scratch
decks' own meas/print lines, not by the project's tested measurement code.

**trim_dac, sizing basis.** Shift = I_code / gm1; with this core gm1 is 0.48 mS at the cold
corners and 0.28 mS at 125 C (ratio 1.73, kT/q on a flat bias). Two limits pin the unit:
range >= 12 mV at the cold corners and half an LSB <= 0.35 mV at ss_hot, i.e. a cold range
between 12.0 and 12.5 mV. Unit = idac / 10.5 = 0.19 uA (the diode is ten unit cells and the
half cell); 8.1 uA drawn in all, constant with the code. Cell: self-cascoded (Sooch) sink, mu
1.6u/48u under mc 4u/1u on one gate; the diode is built of the same cells, so each mu sits at
the diode's Vds (0.12-0.27 V over the corners) and the copy is exact without a cascode bias
branch. Matching: 76.8 um^2 per unit, sigma(I) about 0.6%. Each weight is built from separate
unit instances; routing switches (NMOS, L = 0.5 um) scale with the weight.

| corner | range mV (trim) | LSB mV | MSB-step DNL, nominal | half cell (LSB) |
|---|---|---|---|---|
| tt | 15.87 | 0.512 | -0.0005 LSB | -0.494 |
| ss_cold | 12.49 | 0.403 | +0.0014 LSB | -0.455 |
| ss_hot | 21.54 | 0.695 (half 0.347) | -0.0002 LSB | -0.488 |
| ff_cold | 12.47 | 0.402 | -0.0006 LSB | -0.510 |
| ff_hot | 21.20 | 0.684 | -0.0012 LSB | -0.522 |

Shifts are symmetric (+/- the same to 0.1 uV) and in the sign line's direction (+31 raises Vos).
MSB-step DNL with mismatch, 10 seeds at tt (d1p/d1n held at 0.65 V): sigma 0.033 LSB, worst
0.057 LSB; 0.023 mV sigma and 0.039 mV worst at the ss_hot LSB (budget 0.08 mV).

**cal_switch, sizing basis.** At ss_cold both devices of a transmission gate are near threshold
at mid-rail; L = 0.25 um (lower Vth than minimum L in this kit) gave the least R x gate area,
and equal n and p widths did best (weighting to the PMOS, as the plan had it, lost 1.4-3.2x at
L = 0.3 um). Worst R_on over the stated ranges, ss_cold / tt / ss_hot / ff_cold / ff_hot:
series 288 / 100 / 157 / 43 / 44 Ohm (0.4-0.8 V); outp-outn 872 / 143 / 360 / 65 / 90 Ohm
(0.45-0.6 V); d1p-d1n 6.7k / 2.0k / 3.2k / 0.91k / 0.90k Ohm; shunt to vcm 3.9k / 0.63k /
1.6k / 0.28k / 0.39k Ohm. tau_eq (1/e of V(outp)-V(outn) from eq's 50% crossing, switch and
1 pF + 8 fF per side): 0.48 ns at ss_cold (0.6/0.45 V start), 0.20 ns at tt; d1p-d1n with 1 pF
per side: 2.6 ns at ss_cold. With the core (cal high, code +31, outputs at the rails after
500 ns of integration) V(outp)-V(outn) falls to 1/e within 1 ns of the buffered eq edge; what
is left at the end of eq, -0.9 mV at tt and -9.3 mV at ss_cold, is the first stage's offset
current through the d1 switch (8.4 mV on d1 at ss_cold) times the second stage, and lies in the
direction of the next ramp. Cost: 0.41-0.54 pF of switch on each input pin (gp floating),
30 fF on each output while eq is off.

**sa_latch, sizing basis.** Pair 40u/0.5u (20 um^2, 1.23 mV pair sigma) in weak inversion on a
2u/0.5u tail; cross-coupled NMOS 4u/1u, PMOS 2u/0.5u; an/ap each drive one minimum inverter
into a NOR SR latch. Offset sensitivities from 5 mV gate steps: NMOS cross pair x0.22, PMOS
x0.10, reset and output devices < x0.06. Offset sigma 1.65 mV over 10 seeds at tt (worst
-2.36 / +2.34 mV). +/-1 mV at 0.6 V common mode decides correctly at all five corners; clock
to q 1.1-2.0 ns at tt, 1.9-2.0 ns at ss_cold, 3.1 ns worst (ss_hot); common modes 0.3, 0.4,
0.9 V (+/-1 mV) and rail-to-rail inputs decide correctly at ss_cold and ff_hot. Input
capacitance at 1 MHz: 48 fF in reset (what the amplifier sees while integrating), 0.23 pF with
clk high after a decision.

**Not met.** sa_latch input capacitance < 20 fF: 48 fF. The pair's reset capacitance is about
2.5 fF per um^2 of gate, so sigma^2 x C is near 79 mV^2 fF for the pair alone: 20 fF would
leave the pair at 2.0 mV before the latch adds anything. The offset limit (which carries the
decision budget) was kept. Three sizes were tried: 6u/2u (sigma 2.77 mV, 30 fF), 24u/0.5u
(2.15 mV, 30 fF), 40u/0.5u (1.65 mV, 48 fF; a precharged tail node was tried and gave 52 fF).

**Design failures, cause and fix.**
- DAC units 34% low (0.146 uA for 0.222): the diode was one 10.8 um device, the units 1.2 um
  (narrow-width Vth shift). Fix: the diode is built of the unit cells themselves.
- MSB step -0.10 LSB at ss_cold: equal routing switches for all weights left the 16-unit node
  0.11 V below the 1-unit node, and the cells' finite output resistance turned that into
  current. Fix: switch widths in proportion to the weight (< 0.016 LSB at every corner).
- Half cell at 0.457 of a unit at ss_cold when drawn at 0.6 um width (narrow-width effect);
  widened to 0.8 um with the same L: 0.46-0.52 over corners (its error moves only the decision
  threshold, < 0.02 mV).
- MSB-step DNL sigma 0.063 LSB (10 seeds) with 1.2u/24u units: too close to the 0.08 mV budget
  at the ss_hot LSB. Fix: 1.6u/48u (sigma 0.033 LSB); the fixed 4 nm width spread is part of it.
- Range 18.5 mV at tt, 25.1 mV and half LSB 0.40 mV at ss_hot with a 9-cell diode: the unit
  was sized on the plan's gm1, the core's is lower. Fix: 10.5-cell diode (12.5 / 21.5 mV).
- Latch decided every 1 mV input the way q was already held: an and ap drove the NAND latch's
  gates directly, and the held state changed those gates' capacitance (about 2 fF imbalance).
  Fix: one minimum inverter on each of an and ap (equal state at every decision), NOR latch.
- Latch offset sigma 2.8 mV, then 3.8 mV after widening the pair: the cross-coupled PMOS
  referred to the input x0.52 because the 2u/2u NMOS cross pair was too weak to decide first.
  Fix: NMOS cross pair 4u/1u (PMOS x0.10), pair 40u/0.5u.
- Bench traps (not circuit faults): a 20 kOhm / 1 pF input stand-in had not settled the bench's
  2 mV steps within a cycle (decisions looked inverted); six latches on one input pair kicked
  each other (sensitivities read 1.4x). Each latch now has its own 2 kOhm / 1 pF source, steps
  placed at the start of reset. `alter ... = $&vec` failed ("no such variable") in a scratch deck run
  under signoff, not diagnosed: the trim bench sets its code levels with 0/1 V sources and a
  VCVS scaled by {vdd} instead.

## The whole circuit: top netlist, benches, calibration

**Top netlist.** `spice/pegged_ota.sp` joins the five blocks, cms to cmi, and the controller:
clk, pg and the latch's q cross into it through adc_bridges at mid-supply, its ten outputs leave
through dac_bridges (0.2 ns edges) into kit standard cells (sg13g2_buf_1 on the DAC's code
lines, buf_4 on cal and eq, which drive cal_switch's gates, buf_2 on the latch clock and on the
output pins). Wire loads of 3-8 fF (cparasitic) on the long nets between blocks.

**Schedule as built.** done rises 8.60 us after pg at every corner and seed (CI run, `cal`):
17 cycles plus pg's phase, inside the plan's 19 cycles plus one (<= 10 us).

**Calibration as measured (CI run, `cal`, 6 seeds at each of five corners).** The kit's mismatch
gives raw offsets up to 0.65 mV, so the code ends between -2 and +1; offsets after calibration
are at most 0.34 mV (ff_hot). 29 of the 30 codes are the nearest code to the raw offset; the
other, ff_hot seed 5 (raw +0.333 mV, 0.009 mV short of the half-LSB threshold 0.342 mV), rounded
the other way and ended at 0.342 mV: a decision error well inside the plan's 0.05 mV. An earlier
whole-circuit run, made while the DAC, the switches and the latch were still being sized,
misdecided ss_hot seed 4 by 0.09 mV (0.434 mV after).

**Design failures, cause and fix.**
- Before the first power-good the code is unknown in Icarus (the code has no reset, so that it
  holds through a pg drop), and the dac_bridge drove unknown as 0.6 V into the buffers and the
  DAC. Fix: out_undef = 0 on the top netlist's output bridges, said in its header: the circuit
  starts at code zero in simulation, and `offset_before` is the raw offset at code zero. In
  silicon the code is random until the first calibration, and nothing reads it before done.
- `loop` at ss_hot gave no figure and `step` 302 ns at ss_hot (first CI-style run): with a
  resistive 1 GOhm DC path at the inputs, about 0.4 nA of junction leakage at 125 C into the
  input nodes lifted them to 1.0 V and starved the pair. Fix in the benches, as the converter
  does it: `step` has a reset phase (bench switches close the unity-gain loop until 40 ns,
  then the inputs float on their caps), `loop` has a 1 GH inductor across each feedback cap
  (a DC short after the probe, open at every frequency that matters): 68.3 ns and 79.2 deg at
  ss_hot. For the converter: that leakage into 1-2 pF is a droop of 0.2-0.4 mV/us at 125 C
  during a long integrate phase; noted for the converter's design, not judged here.
- The CM return ratio at the cms-cmi probe is negative real in mid-band (about -54 at tt, both
  from Tian's probe and from a plain break with a 1 GH inductor and an injected AC source,
  scratch run): the feedback caps carry the output common mode to the gates, and the plain
  tail's output conductance (the kit's NMOS gm/gds is near 25) makes that a first-stage CM
  current stronger than the CM amplifier's own path there. The loop is stable (one
  right-half-plane pole in T, one counter-clockwise encirclement of -1; every transient bench
  settles). The first measurement code refused a loop whose phase did not start near 0; it now
  reads the margin at the crossing, as a lag in (-360, 0], with tests for a normal loop, a loop
  with such an inner positive path, and a loop of the wrong sign. A longer or cascoded tail
  would make the CM amplifier's path dominate; stage 2.
- The plan's figure "output difference 20 ns after each eq release" is dominated by the
  decision's own ramp (2 pi GBW Vres t: 55-71 mV at the first magnitude trial, 16 LSB away),
  not by the equaliser. Fix: `cal` prints both `eq_step_mv` (what the equaliser leaves as it
  opens, the R6 quantity, budget 3 mV) and `eq_out20_mv`. eq_step is 0.13-1.6 mV except at
  ss_cold, where it is 2.8-5.3 mV (the d1p-d1n switch against the first stage's offset
  current, see trim_dac/cal_switch above): listed in signoff/pending.
- `eq` as a vector name in an ngspice control section reads as the comparison operator; the
  bench names the equaliser's gate `eqg`.

## Stage 2, V1: the non-dominant pole at three times the UGB

**Figure.** `ac` now saves the core's gates and prints, from the core's own transfer
(V(outp)-V(outn))/(V(gp)-V(gn)), its unity-gain frequency `ugbw_core_mhz`, the non-dominant pole
`p2_mhz` (the frequency where that transfer lags 135 deg: the dominant pole gives 90 deg there,
so the rest lags 45 deg, as one real pole does at its own frequency) and `p2_ratio`
(p2 over the core's UGB, row `nondominant_pole`, at least 3, a row of the project's own), and
the input network's pole `f_in_mhz` apart (the 1 kOhm source against the series gates and the
core's gate: 163-184 MHz, a pole that a ratio read from the source would have carried). `loop`
prints `p2_loop_ratio`, the same pole of an open-loop copy loaded as the feedback loads it, over
the DM crossover of the specified unity-gain capacitive feedback. The -135 deg reading is the
strict one: with Rz's left-half-plane zero the open-loop margin at the UGB (`pm_open_deg`) is
higher than a single pole at p2 would leave.

**Before (stage-1 sizes, schematic, with the estimated wire loads).** p2_ratio 1.43 (tt),
1.60 (ss_cold), 1.69 (ss_hot), 1.18 (ff_cold), 1.29 (ff_hot): the pole at 85-111 MHz. Cause:
C1 at d1 (M6's gate, 0.52 pF cgg at 130u/0.6u, the pair's 112u/1u top device's drain, the
loads, the DAC and the d1 switch) enters p2 = gm6 / (CL + C1 (1 + CL/Cc)) multiplied by 2.5,
and the composite pair's top device adds its own middle-node pole.

**Three recorded attempts** (scratch runs: ngspice on copies of the `ac` deck that
`signoff sim signoff/pegged_ota.toml ac --corner C` writes, with the core's cells edited, read
by the same -135 deg rule; schematic; the scripts are not part of the project):
1. Rz alone, M6 130u/0.6u: Rz 1.0 -> 1.5 -> 2.0 kOhm gave p2_ratio 1.43 -> 1.66 at tt (2.0 kOhm);
   0 Ohm gave 0.97. Rz x C1 becomes the next pole: not enough alone.
2. M6's L 0.6 -> 0.4 -> 0.3 um (C1 down 2x; W 80-160 um moved the pole by 1% at L 0.3 um), the
   sinks 17 -> 21 fingers (222 uA a stage), Rz 1.5 kOhm: 2.82 at tt, 2.19 at ff_cold, where the
   UGB is highest (gm1 goes as 1/T on a flat bias: 85 MHz at ff_cold against 41 at ss_hot). Cc
   0.9 -> 1.0 pF gave 2.56 at ff_cold but 36.9 MHz at ss_hot. Halving the 1 pF load only reached
   2.73 at ff_cold: the rest of the lag is inside the core. Without the composite pair's top
   device (diagnosis only: 10 dB of gain lost) 2.37.
3. Met: the pair's top device 112u/0.7u (gate and drain charge on x1 and d1 down; 112u/0.5u
   gave 3.4 at tt but 62.1 dB at ss_hot, 56u/0.5u lost 6 dB), M6 130u/0.25u, sinks 22
   fingers (233 uA a stage), Cc 1.0 pF (26u x 26u), Rz 1.5 kOhm (rppd 1u x 5.4u).

**After (CI-style runs, `signoff sim signoff/pegged_ota.toml BENCH --corner C`, schematic, the
estimated wire loads of the core removed, since it is now drawn).**

| corner | gain dB | UGB MHz | core UGB MHz | p2 MHz | p2_ratio | f_in MHz | PM diff | PM CM | p2 / DM crossover | settle ns | trim mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 67.80 | 57.55 | 61.58 | 254.7 | 4.14 | 179.9 | 90.8 | 71.6 | 12.5 | 60.7 | 15.78 |
| ss_cold | 66.48 | 68.44 | 77.54 | 287.5 | 3.71 | 163.0 | 93.5 | 76.8 | 12.4 | 56.2 | 12.47 |
| ss_hot | 62.59 | 37.59 | 38.65 | 205.7 | 5.32 | 183.9 | 90.0 | 70.7 | 14.9 | 88.7 | 21.35 |
| ff_cold | 71.64 | 80.64 | 93.12 | 295.1 | 3.17 | 171.5 | 91.0 | 70.3 | 10.3 | 44.0 | 12.42 |
| ff_hot | 66.77 | 47.11 | 49.17 | 200.3 | 4.07 | 180.6 | 87.9 | 62.4 | 11.2 | 67.7 | 20.97 |

Costs: gain at ss_hot 64.96 -> 62.59 dB (the M6 L and the pair top's L), settling at ss_hot
68.3 -> 88.7 ns (Cc up 11%, slew 40 V/us), supply current at tt 613 uA (0.74 mW, operating point
of the `ac` deck). The trim range at ff_cold is 12.42 mV (12.47 before).

## Stage 2: what extraction moved

Each row, schematic against extracted core (the other blocks schematic in both). Schematic:
`signoff sim signoff/pegged_ota.toml BENCH --schematic` (every corner; `cal` at tt only);
extracted: the CI run `signoff run signoff/pegged_ota.toml` of this stage's tree. The core's
wiring adds 637.7 fF in all (`ota_core.wiring_fF`): 37 fF on each of d1p and d1n, 67 fF on each
output, 40 fF on x1 and x2, 27 fF on cmfb (per net: the section on the drawn core).

| row (figure) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dc_gain (ac.gain_db, dB) | 67.8 / 67.82 | 66.48 / 66.48 | 62.59 / 62.61 | 71.64 / 71.66 | 66.77 / 66.82 |
| ugbw (ac.ugbw_mhz, MHz) | 57.53 / 57.3 | 68.42 / 68.09 | 37.58 / 37.47 | 80.62 / 80.13 | 47.1 / 46.88 |
| nondominant_pole (ac.p2_ratio, x) | 4.118 / 4.093 | 3.692 / 3.663 | 5.297 / 5.248 | 3.156 / 3.152 | 4.052 / 4.021 |
| pm_diff (loop.pm_diff_deg, deg) | 90.73 / 90.66 | 93.49 / 93.4 | 90 / 89.9 | 90.95 / 90.93 | 87.82 / 87.73 |
| pm_cm (loop.pm_cm_deg, deg) | 71.61 / 78.48 | 76.78 / 88.4 | 70.7 / 72.54 | 70.32 / 79.86 | 62.36 / 59.03 |
| settling (step.t_settle_ns, ns) | 60.73 / 61.34 | 56.16 / 56.57 | 88.69 / 89.49 | 43.96 / 44.36 | 67.7 / 68.3 |
| cm_settle (cmstep.cm_lobes, ) | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 |
| trim_range (trim.range_mv, mV) | 15.76 / 15.76 | 12.41 / 12.42 | 21.31 / 21.31 | 12.42 / 12.42 | 20.99 / 20.99 |
| startup (startup.t_start_us, us) | 1.135 / 1.129 | 1.202 / 1.191 | 1.197 / 1.159 | 1.091 / 1.097 | 1.094 / 1.101 |
| power (power.power_mw, mW) | 0.7381 / 0.7381 | — | — | — | — |
| headroom (headroom.sat_margin_mv, mV) | — | 73.41 / 73.41 | — | — | — |

Cells: schematic / extracted. The DM rows move by 1% or less: UGB -0.3 to -0.6%, the
non-dominant pole ratio -0.1 to -0.9% (3.152 at ff_cold against the row's 3), settling +1%. The
CM margin moves most, as V2 expected of a loop whose return ratio has an inner positive path:
+6.9 deg at tt, +11.6 deg at ss_cold, +9.5 deg at ff_cold, but -3.3 deg at ff_hot (62.4 -> 59.0
deg, 9 deg above the row), with the CM crossover lower at every corner (8.40 -> 7.26 MHz at tt;
the 27 fF on cmfb and the outputs' 67 fF). The time-domain CM step (`cmstep`) keeps its 3 lobes
at every corner (settling 144-204 -> 116-211 ns). Gain, trim range, power and headroom do not
move (capacitance only).

`cal` at tt, 6 seeds: schematic offsets before 0.026-0.652 mV, after 0.026-0.251 mV; extracted
(CI run) before 0.145-1.829 mV, after 0.039-0.231 mV. The raw offsets differ because the
extracted netlist has one instance a finger, each with its own mismatch draw, so the same seed
draws other numbers: the spread is alike (code-zero offsets of the `trim` bench over 12 seeds at
tt, `signoff sim signoff/pegged_ota.toml trim --corner tt --samples 12` with and without
`--schematic`: -1.17 to +0.89 mV schematic, -0.95 to +1.83 mV extracted; nominal 42 nV both).
Every calibration of the CI run ends on the nearest code.

## Crossings (outside CI)

Each block's shortest bench, once, at the crossings of the specification's ranges that the five
locked corners leave out, run by `make crossings` (sweeps/crossings.py on sweeps/crossings.toml).
The configuration lives outside signoff/, so CI never runs it, and includes no limits file:
`signoff validate` and `signoff sim` accept a kind-models configuration with its own corners and
no include. The script holds each figure to the locked row of the same name (typed in, with the
row's name). Benches: ota_core `ac`, `loop`, `step`, `headroom` (its row is stated at ss_cold
only: printed, not judged); bias_mirror `startup`; trim_ref and trim_dac `trim`; cal_switch and sa_latch
`cal`, the only bench that runs them (whole circuit, trim_sar co-simulated). Power is stated at
tt only and is no crossing. `cal` runs two fixed mismatch seeds, not one: a sampled row needs
`samples` of 2 or more and `signoff sim --samples` takes 0 or 2 or more; the config's one
sampled row (`cal_one_seed`) has no limit and only sets the draw.

Crossings and why: slow and cold at 1.32 V (ss, -40 C, wcs), and fast and hot at 1.08 V (ff,
125 C, bcs), as the specification names them. Passives against transistors, each at the supply
and temperature where it binds: ss MOS with bcs R, C and HBT at 1.08 V and 125 C, where the
lowest Rz (rppd bcs) meets the lowest gm6, the lowest Cc lifts the UGB toward the second pole,
and the lowest rhigh (bcs, hot) loads the output most (gain, both phase margins); ff MOS with
wcs R, C and HBT at 1.32 V and -40 C, where the highest gm1 and UGB meet the largest Cc, Rz and
rhigh x bypass time constant (start-up tail, CM loop, settling) and the trim range is least
(fast and cold). Every run is on a snapshot of the tree copied at the start
(build/sweeps/crossings/tree), so all 28 runs see the same sources while the tree is edited.

<!-- begin: generated by sweeps/crossings.py (make crossings); do not edit by hand -->
Run: `make crossings` (sweeps/crossings.py, each bench by `signoff sim sweeps/crossings.toml BENCH --corner C -j 1`), 2026-12-26 00:49 (machine time), on a snapshot of tree f620472. The drawn blocks are their extracted layouts (build/layout/ota_core.gds, build/layout/trim_dac.gds, build/layout/trim_ref.gds, build/layout/sa_latch.gds, capacitance only); the other blocks are their schematics in spice/, and the wires between blocks carry the top netlist's estimated loads. Limits are the locked rows'; `cal` is the whole circuit with trim_sar co-simulated, two fixed mismatch seeds (signoff's smallest sampled run: a row needs 2 samples or more, and `--samples 1` is refused). Crossings:

- `x_ss_cold_hv`: ss, 1.32 V, -40 C, R/C wcs
- `x_ff_hot_lv`: ff, 1.08 V, 125 C, R/C bcs
- `x_ss_bcs_hot_lv`: ss MOS, R/C/HBT bcs, 1.08 V, 125 C
- `x_ff_wcs_cold_hv`: ff MOS, R/C/HBT wcs, 1.32 V, -40 C

| block | bench | crossing | row | figure | limit | met |
|---|---|---|---|---|---|---|
| ota_core | ac | x_ss_cold_hv | dc_gain | 71.51 dB | >= 60 dB | yes |
| ota_core | ac | x_ss_cold_hv | ugbw | 73.14 MHz | >= 35 MHz | yes |
| ota_core | ac | x_ff_hot_lv | dc_gain | 62.75 dB | >= 60 dB | yes |
| ota_core | ac | x_ff_hot_lv | ugbw | 45.08 MHz | >= 35 MHz | yes |
| ota_core | ac | x_ss_bcs_hot_lv | dc_gain | 62.57 dB | >= 60 dB | yes |
| ota_core | ac | x_ss_bcs_hot_lv | ugbw | 43.47 MHz | >= 35 MHz | yes |
| ota_core | ac | x_ff_wcs_cold_hv | dc_gain | 71.68 dB | >= 60 dB | yes |
| ota_core | ac | x_ff_wcs_cold_hv | ugbw | 74.65 MHz | >= 35 MHz | yes |
| ota_core | loop | x_ss_cold_hv | pm_diff | 94.85 deg | >= 60 deg | yes |
| ota_core | loop | x_ss_cold_hv | pm_cm | 88.93 deg | >= 50 deg | yes |
| ota_core | loop | x_ff_hot_lv | pm_diff | 87.08 deg | >= 60 deg | yes |
| ota_core | loop | x_ff_hot_lv | pm_cm | 58.08 deg | >= 50 deg | yes |
| ota_core | loop | x_ss_bcs_hot_lv | pm_diff | 86.71 deg | >= 60 deg | yes |
| ota_core | loop | x_ss_bcs_hot_lv | pm_cm | 57.22 deg | >= 50 deg | yes |
| ota_core | loop | x_ff_wcs_cold_hv | pm_diff | 94.95 deg | >= 60 deg | yes |
| ota_core | loop | x_ff_wcs_cold_hv | pm_cm | 89.15 deg | >= 50 deg | yes |
| ota_core | step | x_ss_cold_hv | settling | 55.94 ns | <= 120 ns | yes |
| ota_core | step | x_ff_hot_lv | settling | 70.3 ns | <= 120 ns | yes |
| ota_core | step | x_ss_bcs_hot_lv | settling | 70.89 ns | <= 120 ns | yes |
| ota_core | step | x_ff_wcs_cold_hv | settling | 56.15 ns | <= 120 ns | yes |
| ota_core | headroom | x_ss_cold_hv | headroom | 72.82 mV | >= 0 mV (stated at ss_cold) | yes (stated, not judged) |
| ota_core | headroom | x_ff_hot_lv | headroom | 88.83 mV | >= 0 mV (stated at ss_cold) | yes (stated, not judged) |
| ota_core | headroom | x_ss_bcs_hot_lv | headroom | 71.62 mV | >= 0 mV (stated at ss_cold) | yes (stated, not judged) |
| ota_core | headroom | x_ff_wcs_cold_hv | headroom | 154.3 mV | >= 0 mV (stated at ss_cold) | yes (stated, not judged) |
| bias_mirror | startup | x_ss_cold_hv | startup | 1.192 us | <= 2 us | yes |
| bias_mirror | startup | x_ff_hot_lv | startup | 1.03 us | <= 2 us | yes |
| bias_mirror | startup | x_ss_bcs_hot_lv | startup | 0.9952 us | <= 2 us | yes |
| bias_mirror | startup | x_ff_wcs_cold_hv | startup | 1.191 us | <= 2 us | yes |
| trim_ref, trim_dac | trim | x_ss_cold_hv | trim_range | 14.48 mV | >= 12 mV | yes |
| trim_ref, trim_dac | trim | x_ss_cold_hv | (LSB) | 0.467 mV | — | reported |
| trim_ref, trim_dac | trim | x_ff_hot_lv | trim_range | 14.21 mV | >= 12 mV | yes |
| trim_ref, trim_dac | trim | x_ff_hot_lv | (LSB) | 0.4582 mV | — | reported |
| trim_ref, trim_dac | trim | x_ss_bcs_hot_lv | trim_range | 14.35 mV | >= 12 mV | yes |
| trim_ref, trim_dac | trim | x_ss_bcs_hot_lv | (LSB) | 0.4628 mV | — | reported |
| trim_ref, trim_dac | trim | x_ff_wcs_cold_hv | trim_range | 14.07 mV | >= 12 mV | yes |
| trim_ref, trim_dac | trim | x_ff_wcs_cold_hv | (LSB) | 0.454 mV | — | reported |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 1 | offset_cal | 0.07377 mV (sign +1), code +2 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 2 | offset_cal | 0.1113 mV (sign -1), code -3 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 1 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 2 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 1 | offset_cal_stretch | 0.07377 mV (sign +1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 2 | offset_cal_stretch | 0.1113 mV (sign -1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 1 | offset_before | 0.8816 mV (sign -1) | — | reported |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 2 | offset_before | 1.322 mV (sign +1) | — | reported |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 1 | (R6 eq step) | 0.255 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ss_cold_hv, seed 2 | (R6 eq step) | 0.2353 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 1 | offset_cal | 0.1215 mV (sign -1), code +2 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 2 | offset_cal | 0.153 mV (sign +1), code -3 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 1 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 2 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 1 | offset_cal_stretch | 0.1215 mV (sign -1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 2 | offset_cal_stretch | 0.153 mV (sign +1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 1 | offset_before | 1.055 mV (sign -1) | — | reported |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 2 | offset_before | 1.553 mV (sign +1) | — | reported |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 1 | (R6 eq step) | 0.1323 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ff_hot_lv, seed 2 | (R6 eq step) | 0.11 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 1 | offset_cal | 0.0735 mV (sign -1), code +2 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 2 | offset_cal | 0.0424 mV (sign +1), code -3 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 1 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 2 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 1 | offset_cal_stretch | 0.0735 mV (sign -1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 2 | offset_cal_stretch | 0.0424 mV (sign +1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 1 | offset_before | 1.016 mV (sign -1) | — | reported |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 2 | offset_before | 1.455 mV (sign +1) | — | reported |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 1 | (R6 eq step) | 0.2046 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ss_bcs_hot_lv, seed 2 | (R6 eq step) | 0.2056 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 1 | offset_cal | 0.01018 mV (sign +1), code +2 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 2 | offset_cal | 0.02868 mV (sign +1), code -3 | <= 0.6 mV | yes |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 1 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 2 | done_time | 8.602 us | <= 12 us | yes |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 1 | offset_cal_stretch | 0.01018 mV (sign +1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 2 | offset_cal_stretch | 0.02868 mV (sign +1) | <= 0.3 mV (stretch) | yes (stretch, not judged) |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 1 | offset_before | 0.9189 mV (sign -1) | — | reported |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 2 | offset_before | 1.426 mV (sign +1) | — | reported |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 1 | (R6 eq step) | 0.1232 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |
| cal_switch, sa_latch | cal | x_ff_wcs_cold_hv, seed 2 | (R6 eq step) | 0.1091 mV | <= 3 mV (plan, no locked row) | yes (plan, not judged) |

Binding rows missed: 0; runs with no figure: 0.
<!-- end: generated by sweeps/crossings.py -->

In the run above (stage 5, the DAC, its reference and the latch drawn and extracted: 00:49) no
block stopped working and no row was missed at a crossing. Least margins: trim_range 14.07 mV
at x_ff_wcs_cold_hv (LSB 0.454-0.467 mV at all four crossings), pm_cm 57.2 deg and dc_gain
62.6 dB at x_ss_bcs_hot_lv, settling 70.9 ns at x_ss_bcs_hot_lv; the R6 equaliser step at most
0.26 mV; offsets after calibration at most 0.153 mV. The stage-4 run (18:13, the same tree
with those blocks as schematics) gave the same least margins within 0.1 deg and 0.2 ns
(pm_cm 57.3 deg, settling 71.1 ns) and an equaliser step of at most 0.59 mV (other dies: the
extracted blocks draw their mismatch finger by finger). In the earlier run of 2026-12-25 12:22
(stage 2, flat DAC reference; its table is replaced by the one above) no block stopped working
and no row was missed, so nothing was mended and no case is added as a row. Its least
margins: trim_range 12.42 mV at x_ff_wcs_cold_hv (fast and cold sets the range, the passives do
not), pm_cm 61.3 deg and dc_gain 62.6 dB at x_ss_bcs_hot_lv, settling 70.5 ns at
x_ss_bcs_hot_lv; the plan's R6 equaliser step is at most 0.70 mV (ss_bcs hot). Two seeds only
for `cal`, nominal for the other benches; that run was on the schematic core, the one above on the extracted core.

**Failure met, cause and fix.** The first `make crossings` (12:05) gave no `loop` figure at any
crossing ("Transient op failed", "singular matrix: check node rp2"): the run read
benches/loop.sp from the working tree while that deck was being edited (an open-loop copy whose
nodes had no DC path yet). Fix: sweeps/crossings.py now copies the tree once at the start and
runs every bench on that snapshot; a run that gives no figure is still printed as "did not run"
and fails the target.

## The drawn core

`layout/ota_core.tcl` draws spice/ota_core.sp in Magic from the kit's generators
(sg13_lv_nmos/pmos, cap_cmim, rppd, rhigh), every wire a box computed from the devices'
positions; `make layout` runs it in batch and `layout/fix_gds.py` then adds EXTBlock (111/0)
over the rppd and rhigh bodies and nSD (7/0) over the rhigh ones, which Magic's GDS lacks.
`make layout-png` draws doc/layout_ota_core.png (layout/plot_layout.py, KLayout). The device
sizes are Tcl variables at the top of the script and must be kept equal to the schematic (LVS
says so when they are not). With the core drawn, the six estimated wire loads (`Xcw_*`,
cparasitic) left spice/ota_core.sp; the extracted wiring replaces them.

**Floorplan (bottom to top), mirror-symmetric about x = 0, P side left.**
Row A: composite-sink bottoms XM7PB | reference XMRB | XM7NB; row B: the tops XM7PT | XMRT |
XM7NT over them at the same x (22 fingers each; XM7N* flipped), so each x7p/x7n strap is a
straight M4 line. Row C: tail XM5, the pair bottoms as D A B B A D (A = XM1B, B = XM2B, 14 um
halves, D = dummies with gate, source and drain on the substrate rail), then XM10, XM8, XM9.
Row D: the pair tops as D A B B A B A A B D (2-finger units; common centroid for both, and the
row is its own mirror image with A and B exchanged, so d1p and d1n, x1 and x2, inp and inn have
equal wires). Row E, one n-well: XM6P | loads D 11 3 4 12 | 12 4 3 11 D | XM6N, each load split
into two halves about the centre (XM3/XM4 interdigitated, XM11/XM12 beside them). Row F: XCCP
and XCCN with XRZP/XRZN between them. Sides: XRSP/XRSN as ten 58 um rhigh pieces in series each,
with XCSP/XCSN below them; the cms track runs under the whole block. Substrate tap strips under
every NMOS row (joined in M1 at both ends), an n-well tap strip under row E. Wiring: M2 stripes
and gate jogs (the generator's), M3 tracks along the rows, M4 straps across them, M5/TopMetal1
at the MIM caps. In each pair-top unit the drain (d1p/d1n) is the shared middle stripe, so
neighbouring units face each other with x1/x2, and d1p, d1n run on the outer tracks of row D;
in row E the cmfb track runs between d1p and d1n. Ports are labelled on metal in the top cell,
and the inner nets tl, x1, x2 and cmfb too.

**Size:** 90.92 um x 100.23 um (Magic's bounding box, `make layout`), ota_core.area_um2 =
9112.9 (`signoff run signoff/ota_core.toml`). The sides of rows C and D are empty: the rows
of 22-finger sinks and the two 27 um Miller caps set the width.

**DRC and LVS** (`signoff run signoff/ota_core.toml`): DRC no violation (KLayout, the kit's
deck; density and antenna rules are not run by it); LVS: 28 devices and 12 ports match
(netgen, after the layout's fingers and halves are merged and the shorted dummies dropped).
The planted fault tests/faults/pair_drain_wrong_side.patch (XM1T's drains strapped to the d1n
track) is caught by LVS in the same run. core_ugbw passes at all five corners.

**core_ac, extracted against schematic** (`signoff sim signoff/ota_core.toml core_ac --corner C`,
and the same with `--schematic`; the locked row is ugbw >= 35 MHz):

| corner | gain_db ext / sch | ugbw_mhz ext / sch | pm_open_deg ext / sch |
|---|---|---|---|
| tt | 67.92 / 67.91 | 59.21 / 59.33 | 81.7 / 82.6 |
| ss_cold | 66.47 / 66.46 | 75.02 / 75.03 | 87.0 / 88.0 |
| ss_hot | 62.63 / 62.61 | 38.27 / 38.33 | 84.3 / 85.1 |
| ff_cold | 71.84 / 71.83 | 85.51 / 85.81 | 76.1 / 77.1 |
| ff_hot | 66.98 / 66.93 | 46.87 / 47.03 | 76.3 / 77.2 |

**What extraction adds** (signoff's pex item, capacitance only, no wire resistance since
parasitics is "c"): ota_core.wiring_fF = 637.7. Per net, summed from the pex netlist
build/signoff/ota_core/netlists/ota_core.spice by a scratch script: d1p 36.9 fF, d1n 37.7 fF
(d1p-d1n coupling under 0.3 fF), outp 67.2 fF, outn 67.3 fF (of which 27 fF to vdd along XM6
and 16 fF to x7p/x7n along the sinks), x1 40.2 fF, x2 39.6 fF (10.8 fF between them), cmfb
26.9 fF, ibn 141 fF (the gate lines of the 44-finger sinks). Against the schematic without its
wire loads, that costs 0.2% of UGB at ss_hot (0.1-0.4% elsewhere) and about 1 deg of open-loop
phase margin; the margin to the row at ss_hot stays 9%.

**Design failures met (cause, fix):**
- LVS: "the resistor has no EXTBlock, so it is no device". The first fix_gds.py drew EXTBlock
  from GatPoly (5/0) alone, which in Magic's rppd/rhigh is only the contact heads; the body is
  PolyRes (128/0). Fix: the mark covers both, grown by 0.18 um (the kit PCell's Rhi_c). Then
  DRC EXTB.b (space 0.31 um) between the ten rhigh pieces 0.48 um apart: the marks are merged
  by a 0.2 um closing, one mark over the whole array as the kit's PCell draws it.
- LVS: x7n shorted to ibn. After the sinks grew from 17 to 22 fingers, the last x7n strap (every
  fourth drain stripe) fell on the x of the ibn M4 trunk. Fix: the straps stop two stripes short
  of the centre, and the ibn trunk runs over the reference's gate.
- LVS: XM2T's drain and gate open. The row D tracks of the B units spanned only those units
  and ended before the d1n and inn straps. Fix: explicit track extensions to each strap; the
  d1p/d1n straps now sit over the outermost A/B unit's drain, computed from the placement.
- LVS: the Miller caps' top plates open, then DRC MIM.e/TM1.a/TM1.b. The TopMetal1 strip ran at
  the output trunk's x, outside the cap, then as an L along the MIM edge (0.15 um from MIM,
  0.6 needed). Fix: TopMetal1 leaves the plate straight down across its bottom edge, TopVia1
  below the plate, M5 across to the output trunk.
- DRC M2.d (area 0.144 um2): the generator's M2 on rhigh end contacts (0.133 um2) and on the
  gate contacts of the 0.7 um dummies. Fix: M2 patches on each.
- DRC M3.b: two via pads 0.17 um apart on the cmfb track (XM8's drain and the strap). Fix:
  strap 0.75 um from the stripe.
- d1p-d1n coupling 9.9-11.2 fF (first clean cut: adjacent M3 tracks over the pair tops and
  unit edges with d1p facing d1n; d1p 49.5 fF against d1n 46.5 fF, since A B B A A B B A gave
  the A units a longer track). Fix: the order and stripe assignment above; d1p 36.9, d1n
  37.7 fF, coupling under 0.3 fF.
- Limit found while testing re-sizes (scratch copies): the script stays DRC and LVS clean with
  XM6 at 12 x 12u/0.3u, sinks at 26 fingers, tails at 4 fingers, Cc 28 um and Rz 1.5u x 7u; with
  XM6 at l = 0.2 um or less the generator's gate contacts on adjacent fingers violate M1.b/M2.b
  (0.58 um pitch), so a shorter XM6 needs alternating top/bottom gate contacts first. The
  script stops with an error if a device whose finger count the rows C-E fix (pair, loads, CM
  pair, reference) changes in count.

## Calibration over the trim range (outside CI)

CI's calibrations see the kit's mismatch only (raw offsets under 0.7 mV, codes -2..+2), so the MSB
decisions and the ends of the range are never calibrated there. `make cal-range`
(sweeps/cal_range.py) copies the tree (tracked and untracked files as they stand, plus
build/rtl) into build/cal-range/pos and build/cal-range/neg, applies the deliberate test
offsets tests/cases/offset_skew_pos.patch and offset_skew_neg.patch (not the product), and runs
the `cal` bench of signoff/pegged_ota.toml on each copy at ss_cold and ss_hot, the two ends of
the LSB, with `--schematic` (the schematic even once the core is drawn) and `--samples 0`
(checked: the nominal run, models without mismatch, so the raw offset is the skew's alone).
Each patch sizes the bottom device of one composite input device (XM2B for +, XM1B for -) from
28u/1u to 34.8u/1.28u. A width skew alone gives an offset that grows with temperature, and so
does the longer L's shift of the opposite sign; together they hold it nearly flat. Trim bench's
code-zero offset on scratch copies (schematic, nominal; ss_cold / ss_hot, mV): width 35.4u
+12.10 / +17.25; 42u/1.5u (W/L kept) +18.19 / +20.40; 28u/1.2u -0.47 / -4.15; 35.2u/1.3u
+11.06 / +11.43; 34.8u/1.28u +10.59 / +10.97, kept. With the flat reference of stages 2 and 3,
ss_cold and ss_hot were the two ends of the LSB (0.40 / 0.69 mV): 10.97 mV at ss_hot was 15.83
LSB, across the 15-16 MSB step, and 10.59 mV at ss_cold 26.3 LSB. With trim_ref (stage 4) the LSB
is 0.465 mV at both corners, so the same offsets are 22.8 and 23.6 LSB: the MSB is decided and
kept and the code lands in the upper part of the range at both corners, but the run no longer
sits on the 15-16 step, which would now need about +-7.2 mV (not re-aimed in this stage).

<!-- begin: generated by sweeps/cal_range.py (make cal-range); do not edit by hand -->
Run: `make cal-range` (sweeps/cal_range.py), 2026-12-25 17:36 (machine time), tree 5cec711 with uncommitted changes (benches/drift.py, doc/datasheet.py, tests/test_drift.py). Schematic figures (`--schematic`), whole circuit with trim_sar co-simulated, nominal runs (`--samples 0`, no mismatch draw), on copies in build/cal-range/pos and build/cal-range/neg patched with the deliberate test offsets tests/cases/offset_skew_pos.patch and offset_skew_neg.patch (not the product). Commands, in each copy: `signoff sim signoff/pegged_ota.toml cal --corner C --schematic --samples 0` and `signoff sim signoff/pegged_ota.toml trim --corner C --schematic` (LSB). Pass: offset_after_mv <= 0.6 (offset_cal) and t_done_us <= 12 (done_time). The code is sign-magnitude (code_sign x code_mag); the nearest code is -offset_before / LSB by the sign line.

| test offset | corner | offset_before_mv (signed) | LSB mV (trim) | nearest code | code_sign | code_mag | code | offset_after_mv | after, sign | t_done_us | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pos (offset_skew_pos.patch) | ss_cold | +10.5927 | 0.4647 | -23 (-22.79) | -1 | 23 | -23 | 0.1724 | -1 | 8.602 | yes |
| pos (offset_skew_pos.patch) | ss_hot | +10.9745 | 0.4657 | -24 (-23.56) | -1 | 24 | -24 | 0.2809 | -1 | 8.602 | yes |
| neg (offset_skew_neg.patch) | ss_cold | -10.5926 | 0.4647 | +23 (+22.79) | +1 | 23 | +23 | 0.1293 | +1 | 8.602 | yes |
| neg (offset_skew_neg.patch) | ss_hot | -10.9746 | 0.4657 | +24 (+23.56) | +1 | 24 | +24 | 0.2449 | +1 | 8.602 | yes |

Misses and runs with no figure: 0.
<!-- end: generated by sweeps/cal_range.py -->

Earlier runs with the flat reference (stage 2, schematic): 2026-12-25 12:21, before the
half-unit cell was corrected, all four calibrations landed on the nearest code, offsets after
0.021 / 0.168 mV (+) and 0.074 / 0.148 mV (-) at ss_cold / ss_hot; 12:57, the half cell
corrected, codes +-26 (ss_cold) and +-16 (ss_hot, 15.86 LSB, the MSB step), offsets after
within 0.1 mV of offset_before + code x LSB. In the run above (stage 4, trim_ref), every code is
the one that -offset_before / LSB rounds to (+-23, +-24), and the offsets after are 0.129-0.281
mV, under the 0.3 mV stretch. They exceed what offset_before + code x LSB predicts (0.095-0.102
mV), because the shift per code reached at codes 23-24 is 0.466-0.469 mV against trim's mean step
of 0.4647 / 0.4657 mV over +-31. Spread evenly over the codes, those shifts put code 23 nearer at
ss_hot (0.19 / 0.22 mV left, against 0.28 / 0.24 mV at 24): the decisions sat 0.046 / 0.011 mV
past that boundary, inside the plan's 0.05 mV decision error. Not run here: the fast
corners, mismatch seeds on top of the test offset, and the extracted core (the run is on the
schematic by design, since a patch to spice/ota_core.sp is not simulated once the core is drawn).

## Benches and switch changes of stage 2

All figures here are schematic. The core was being re-sized during this work, so two versions
of `spice/ota_core.sp` appear: the **stage-1 core** (M6 130u/0.6u at 180 uA, Cc 0.9 pF, Rz
1.0 kOhm, wire loads) and the **V1 core** (the section "Stage 2, V1" above). "Project run" is
`signoff sim signoff/pegged_ota.toml BENCH --corner C` on the working tree (V1 core, cal_switch
as now). "Frozen copy" is the same command on a scratch copy of that configuration whose
[library] points at copies of the cells (one core version, one switch version each), so that a
before/after pair sees one core; scratch files are not part of the project.

**cmstep (new bench, row `cm_settle`).** `benches/cmstep.sp`: the step bench's feedback, loads,
neighbours and reset phase, the source's common mode stepped 0.6 -> 0.7 V at 100 ns and back at
600 ns (1 ns edges, 1 kOhm per side). `measure.py cmstep` reads V(outp)+V(outn): settling to
+-1 mV of its final value (1 mV of the sum is 0.5 mV of output CM, 0.5% of the 0.2 V source-sum
step; the record must be flat to 0.25 mV over its last 100 ns before each edge, or the run
fails), the peak deviation, and the lobes outside the band (one more at each change of sign).
Project runs:

| corner | t_settle_cm_ns (rise / fall) | cm_lobes | cm_peak_mv |
|---|---|---|---|
| tt | 144.0 (144.0 / 144.0) | 3 | 10.77 |
| ss_cold | 203.6 (203.6 / 203.0) | 3 | 10.71 |
| ss_hot | 179.8 (168.6 / 179.8) | 3 | 12.11 |
| ff_cold | 111.6 (110.8 / 111.6) | 3 | 9.63 |
| ff_hot | 113.4 (102.2 / 113.4) | 3 | 11.64 |

Stage-1 core (frozen copy, d1 switch NMOS 16u): 141.0 / 203.4 / 175.6 / 109.4 / 110.8 ns, 3 lobes
at every corner. The response is the edge's feedthrough spike (10-17 mV), one fast overshoot a few
ns later, and a slow hump of 3 mV (the CM sense network, rhigh against its bypass cap) that
returns inside 1 mV without ringing: no ringing, so the tail was left as it is. The row's limit
(3 lobes) was checked on frozen copies of the V1 core with a capacitor added on cmfb (scratch,
tt, `loop` and `cmstep`): pm_cm 71.6 / 67.5 / 58.2 / 46.8 / 42.1 deg gave 3 lobes (144 / 141 /
134 / 112 / 100 ns); 31.0 deg gave 5 lobes (191 ns); 8.7 deg had not settled when the source
stepped back (no figure: a failed run). The settling time does not tell a ringing loop from
the slow sense hump (ss_cold 204 ns well damped, 191 ns at 31 deg), so the row counts lobes.

**power (rewritten).** `benches/power.sp` holds three copies of the analog circuit, one for each
code (+31, -31, 0), each on its own supply, in the specified unity-gain capacitive feedback with
the step bench's reset phase, cal/eq/lclk low through the kit buffers; each supply current is
averaged over 1-2 us of a transient. `power_mw` is the largest of the three. Project run, tt:
power_mw 0.738, idd_pos_ua 615.1, idd_neg_ua 615.1, idd_zero_ua 613.1; the outputs sit at
0.619/0.635 V at +-31 and 0.603 V at 0 (scratch copy of the deck that saves them). Stage-1 core
(frozen copy, stage-1 switch): 0.610 mW, 508.1 / 508.1 / 506.5 uA, where the former deck (code
+31, no feedback, outputs at 0.07 and 1.18 V) read 0.536 mW, 446.8 uA.

**headroom (nets only).** `benches/headroom.sp` probes v(xdut.tl), v(xdut.x1), v(xdut.x2),
v(d1p), v(d1n) (and the pins gp, gn, icore) and reads each vdss from a replica in the bench
(XR1T, XR2T as XM1T/XM2T, XR5 as XM5: same kind, size and junctions; gate, source, bulk and drain
held by VCVS at the core device's node voltages). A test compares the replicas' lines with
the core's. Check on the V1 core, scratch copy of the deck with both probes (`--schematic`):
replica and by-name vdss and ids agree to 1e-10; ss_cold: vdss top device 88.33 mV, tail
152.45 mV, sat_margin_mv 73.41 (tail; pair 168.6); tt: 112.10 / 182.74 mV, sat_margin_mv 118.70
(tail; pair 246.3). Project runs with the by-name probes removed: 73.41 (ss_cold), 118.70 (tt).
The stage-1 core with the former deck: 74.90 (ss_cold), 118.81 (tt).

**cal_switch: equaliser step at ss_cold (R6, budget 3 mV).** `signoff sim ... cal --corner
ss_cold` (6 seeds), eq_step_mv over the seeds:

| core | change | eq_step_mv | offsets after, mV |
|---|---|---|---|
| stage-1 | stage-1 switch (d1 4u n + 4u p; outputs 26u + 26u) (project run and frozen copy) | 2.80-5.32 | 0.018-0.189, every code the nearest |
| stage-1 | d1 NMOS 12u (project run) | 1.28-2.25 | same |
| stage-1 | d1 NMOS 16u (frozen copy) | 0.91-1.86 | same |
| stage-1 | d1 NMOS 16u, output PMOS 52u (frozen copy) | 0.56-1.20 | same |
| V1 | stage-1 switch (frozen copy) | 4.60-10.07 | 0.023-0.232, seed 2 one LSB short |
| V1 | d1 NMOS 16u (frozen copy) | 1.76-3.85 | same |
| V1 | d1 NMOS 32u (frozen copy) | 0.98-3.07 | same |
| V1 | d1 NMOS 16u, output PMOS 52u, kept (frozen copy and project run) | 1.07-2.43 | same |
| V1 | d1 NMOS 16u, output PMOS 78u (frozen copy) | 0.77-1.77 | same |

Kept: d1 NMOS 16u (PMOS 4u), output PMOS 52u (NMOS 26u). d1 sits at 0.525 V at ss_cold (0.59-0.93
V elsewhere), where only the NMOS conducts; the outputs sit at vcm, where at ss_cold the PMOS
does. R_on (scratch, 1 uA, `cal_switch` alone): d1p-d1n at each corner's d1 level, ss_cold / tt
/ ss_hot / ff_cold / ff_hot: 2.86k / 1.66k / 2.44k / 1.12k / 1.17k -> 0.57k / 0.55k / 0.68k /
0.52k / 0.59k Ohm; outp-outn at 0.6 V: 872 / 143 / 360 / 65 / 90 -> 584 / 127 / 272 / 61 / 81
Ohm. Added capacitance, eq off, the other node held (scratch, 1 MHz): **d1p/d1n 6.7 -> 13.7 fF
each** (+7.0 fF), outputs 29.8 -> 43.2 fF each (78u: 56.6 fF). Cost on the non-dominant pole
(`ac` on frozen copies of the V1 core, p2_ratio): ff_cold 3.190 -> 3.169 (d1) -> 3.156 (kept;
3.142 with 78u), tt 4.163 -> 4.118. Project runs at the other corners (V1 core, kept switch):
eq_step 0.34-0.66 (tt), 0.49-1.06 (ss_hot), 0.23-0.43 (ff_cold), 0.11-0.39 mV (ff_hot); offsets
after at most 0.251 / 0.341 / 0.189 / 0.316 mV.

**The decision bias toward a smaller magnitude: the half-unit cell.** The half cell reads 0.449
LSB at ss_cold (0.487 at tt), both cores (scratch copy of `trim` with the DAC's cal driven
alone and the input switches closed: 0.1807 mV against an LSB of 0.4025 mV). Each magnitude
decision therefore keeps its bit only above (m - 0.449) LSB: at m = 1 the threshold is 0.2217
mV instead of 0.2013, a bias of 0.0205 mV toward dropping bits, for either sign of the code.
Read from the ramps (scratch script on each seed's cal.dat: the slope of V(outp)-V(outn) 150-450
ns after each release, scaled by the slopes of the larger trials), the last decision's residue
lies 0.015-0.019 mV below the residue that an exact half cell gives for negative codes and
0.024-0.040 mV above it for the positive one, on both cores. V1 core, seed 2: offset +0.2318 mV,
residue at the last trial +0.010 mV, the ramp at -1.73 mV when the latch fired, which the
latch (offset sigma 1.65 mV) read as positive: code 0 and 0.232 mV left, where code -1 would
leave 0.170 mV. The equaliser step does not bias: the part that follows the trial's residue has
the ramp's sign, the rest (the second stages' mismatch) is random in sign and under 2.5 mV,
0.01 mV at the input after the integration's gain of about 200. Not changed here (trim_dac is
not this work's block): a half cell of unit width with a source device twice as long (two unit
source devices in series) would track the unit, as the diode made of unit cells does.

**Design failures, cause and fix.**
- Equaliser step 4.6-10.1 mV at ss_cold with the V1 core, and still 1.8-3.9 mV (32u: 1.0-3.1)
  with the d1 switch strengthened alone: the V1 core's second stage (M6 at L 0.25 um, gm6 about
  3 mS, a larger mismatch) drives its own offset current through the output equaliser (872 Ohm
  at ss_cold, 0.6 V, against 1/gm6 of about 0.35 kOhm). Fix: output PMOS 26u -> 52u.
- A scratch capacitance deck read 1.2 nF on an off switch: its junction areas were written as
  W x 0.34 in m^2 (1.36 mm^2), not W x 0.34e-6. Fixed before any figure was used.
- The core file changed while a `cal` run was starting, so one d1 attempt (16u, project run)
  saw an unknown core: every before/after pair in the table was redone on frozen copies.

## Half-unit cell of the trim DAC

The half cell (spice/trim_dac.sp, `trim_dac_half`; the same cell is the half in the DAC's
diode) was 0.8u/48u under a 2u/1u cascode: narrow-width effect, 0.449 of a unit at ss_cold. It
is now the unit cell with each device doubled in length by a second copy in series (source
devices 1.6u/48u twice, then cascodes 4u/1u twice, on one gate), so it holds only the unit's own
W and L. Ratio half/unit, nominal (no mismatch), schematic: scratch deck scratch/dac/gen.py (not
committed; corner headers from the `trim` bench's run.sp), trim_dac with bias_mirror, cal high,
code +1, d1p and d1n held at the trim bench's code-0 level; I(d1p)/I(d1n). 2026-12-25 12:31.

| corner | d1 held, V | before | after | after, d1 held 0.5-1.0 V |
|---|---|---|---|---|
| tt | 0.729 | 0.4867 | 0.4961 | 0.4957-0.4979 |
| ss_cold | 0.534 | 0.4488 | 0.4920 | 0.4907-0.4926 |
| ss_hot | 0.619 | 0.4803 | 0.4962 | 0.4955-0.4972 |
| ff_cold | 0.870 | 0.5025 | 0.4976 | 0.4974-0.5013 |
| ff_hot | 0.962 | 0.5138 | 0.4987 | 0.4987-0.5058 |

Trim range, `signoff sim signoff/pegged_ota.toml trim --schematic` (12:33), tt / ss_cold /
ss_hot / ff_cold / ff_hot: 15.762 / 12.415 / 21.313 / 12.419 / 20.989 mV, +31 and -31 shifts
equal to 0.001 mV; before (the trim run of 12:12 left in build/, schematic core, old half
cell, cal_switch's output equaliser then 26u, off in this bench): 15.783 / 12.470 / 21.351 /
12.420 / 20.972 mV. The unit is idac / (10 + half), so the fuller half lowers it 0.4% at
ss_cold. A first run without `--schematic` (ota_core extracted)
read the same to 0.001 mV. `cal` at ss_cold, `signoff sim signoff/pegged_ota.toml cal --corner
ss_cold --schematic` (12:36, 6 mismatch samples), offset_after_mv (code): 0.137 (-2), 0.171
(-1), 0.075 (0), 0.023 (+1), 0.140 (-1), 0.052 (0); every code the nearest, t_done 8.60 us.
Sample 2, 0.232 mV left at code 0 before, now ends at code -1, 0.171 mV. Not run: the other
benches, other corners of `cal`, mismatch of the half cell alone.

**Design failures, cause and fix.**
- One 1.6u/96u source device under the unit's cascode read 0.526-0.592 (0.592 at ss_cold): the
  kit's NMOS Vth still falls about 10 mV per doubling of L at 24-96 um (0.182 / 0.172 / 0.162 V
  at tt, 1.6 um wide), so a 96 um device carries 9% more than two 48 um devices in series.
  Fix: series copies of the unit's devices.
- Two whole unit cells in series (source, cascode, source, cascode) read 0.502-0.514, outside
  +/-0.01 at ss_cold: a chain on one gate acts as one device whose threshold varies along the
  channel, and source-cascode-source-cascode is not the unit's profile stretched twice. Fix:
  both cascodes at the drain end (source, source, cascode, cascode), the unit's profile.

## Stage 3: the model and its bench

**The model** (`model/pegged_ota_model.sv`) is two real states: v1, the dominant pole with a
tanh-saturated drive (slope 2 pi GBW, limit the slew rate), and vo, one non-dominant pole;
swing clamps; eq zeroes both; cal shorts the input and turns on the half-unit cell; the trim
input shifts the offset by code x LSB (separate LSBs for the two signs, as the trim run reads
them). The `model` bench (`model/model_bench.py`, a command bench at every corner) runs the
`ac`, `trim` and `step` benches' own decks and `model/slew.sp` behind the corner's header and
netlist (extracted core, schematic bias, DAC, switch, latch; F5: its `cell` lists all five), takes
the parameters from them, runs `model/step_tb.sv` in Icarus (the same step, the feedback network
written in charge: CI, CF and the measured input capacitance per side) and compares 0.1%
settling edge by edge.

Results, `signoff sim signoff/pegged_ota.toml model` (all five corners, extracted core, 13:30):
settle_err_pct 8.24 (tt), 7.56 (ss_cold), 2.79 (ss_hot), 12.33 (ff_cold), 4.11 (ff_hot); the
model is faster at every corner (core 44.4-89.5 ns, model 38.9-87.0 ns). CI's figures are in
doc/datasheet.md.

**Design failures, cause and fix.**
- First cut: 22.4% at tt (model 47.6 ns, core 61.3 ns). The model's UGB was the unity crossing of
  the core's own transfer (61.6 MHz at tt), but above about 30 MHz Rz's zero lifts |A|: f |A| is
  55.7 MHz at 1 MHz and 55.9 at 10 MHz, 59.5 at 50 MHz. The specified feedback (factor about 1/3
  with the 0.96 pF per input behind the source) crosses near 19 MHz (`loop`: fc_diff 19.15 MHz),
  where the model's |A| was 13% high. Fix: the parameter is the gain-bandwidth product, read as
  f |A(f)| at a third of the unity crossing (`measure.py model_ac`, tested); the input
  capacitance read at the same frequency from the input network's own transfer (0.96 pF at tt;
  1 / (2 pi 1 kOhm f_in) gave 0.93); the drive saturates as tanh rather than at a hard clamp
  (the pair's own law; the core's 0.4 V step puts 0.14 V on the gates, past its linear range).
  8.2% at tt, 12.3% at ff_cold. What is left: the model's p2 (the core's -135 deg point, 200-294
  MHz) speeds the closed loop by about (1 + fc/p2), where the core's zero cancels its pole.
- The slew run first reused the `ac` bench's 1 GH / 1 F servo in a transient: ngspice stopped
  at its first time point ('Timestep too small', node gn). Fix: the `cal` bench's way, a bench
  loop through the 1 kOhm resistors that opens at 0.2 us, then a +-0.2 V source steers the pair
  fully (model/slew.sp).
- Slew read as the output's steepest slope in the 0.4 V step would have been 56 V/us at tt, the
  feedthrough of the source edge through the feedback caps, not a slew limit. Fix: a run of its
  own, rail to rail open loop, the mean slope over 20-80% of each swing, the slower of rise and
  fall (38.5 V/us at tt).
- `table` is a Verilog keyword (UDP tables): a variable of that name broke Icarus's parse of
  step_tb with 28 unrelated-looking errors. Fix: renamed.

**The circuit fault of F2** (`tests/faults/dac_diode_extra_cell.patch`, one unit cell more in
the DAC's diode). On a copy of the tree with the patch (`signoff sim signoff/pegged_ota.toml trim`
and `... model --corner ff_cold`, extracted core, 13:31-13:32): trim_range 14.40 / 11.35 / 19.48 /
11.34 / 19.18 mV (tt / ss_cold / ss_hot / ff_cold / ff_hot; 15.76 / 12.42 / 21.31 / 12.42 / 20.99
without), so `trim_range` fails at both cold corners; the model's LSB at ff_cold 0.3660 mV
(0.4006 without), and its settle_err_pct unchanged at 12.33%: the model follows the faulty
circuit, as the review expected, and only the row catches it.

## Stage 3: the calibration logic's bench, reset test and flow

**sar_tb** (`tb/sar_tb.sv`): trim_sar around the model (DT 1 ns) and the latch's behaviour
(`model/sa_latch_model.sv`) with a 2 mV offset: 407 calibrations (raw offsets near every code
from -34 to +34 LSB and beyond the range, every half-LSB boundary at +-(e_dec + 5 uV), clock
duty 40/50/60%, pg falls after done with the raw offset moved while pg is low (S2), pg dropped
at every clk rise of a calibration at both phases, 60 ns pg glitches), 58,988 checks. The
decision's own error e_dec = 1.05 |voff| / G, G = 2 pi GBW (T - 1/p2)(1 - exp(-p1 T))/(p1 T)
= 119.9 for the bench's parameters: 17.5 uV at 2 mV latch offset (a bisection of the flip points
found 16.67 uV at every boundary tried). `sh tb/run.sh sar_tb`: failures = 0. **sar_reset**
(`tb/sar_reset.sv`): 15,088 samples of every output at every clock edge and output change, 62
calibrations, 58 pg drops, cmp unknown except while read: unknown_outputs = 0. Seven mutants of
trim_sar (scratch) were each caught by one or the other; the planted one is
`tests/faults/sar_magnitude_wrong_compare.patch` (t3 kept on the wrong comparison): 399 failures.

**Flow** (`flow/run.sh`, ORFS ihp-sg13g2, CORNERS slow fast, derate 0.95/1.05, HOLD_SLACK_MARGIN
0.1 ns): 19 flops and 61 gates (1,560 um^2 after synthesis) in a 95.5 x 98.3 um die, about 50 s
on 2 cores. A 400 ns clock with a 50% waveform times every half-cycle path over 200 ns (the
shortest half period at 40-60% duty) and every full-cycle path over 400 ns. cmp arrives at most
20 ns after the falling edge; pg is asynchronous: its release is bounded at 20 ns to every reset
pin and its removal cut (the reasons are in flow/constraint.sdc). First run (`sh flow/run.sh`):
setup slack 18.75 ns (the pg bound; the worst clocked path, cmp to trim over a half cycle at
slow, 178.75 ns), hold slack 0.115 ns (an output at fast), 0 routing and antenna violations.

**Failures and traps, cause and fix.**
- Core area off the site grid: the floorplan moved it (IFP-0028). Fix: core corners on the
  0.48 x 3.78 um grid.
- `sta::worst_slack_corner` does not exist in this OpenROAD (26Q2, corners are "scenes"). Fix:
  `sta::worst_slack -corner C -max|-min`.
- pg_s1 -> pg_s2 had 0.086 ns of hold slack before repair, under the 0.1 ns margin: the
  post-CTS repair added one hold buffer.
- Reset race at time 0 in the benches: `logic pg = 1'b0` gives no negative edge, so the async
  reset never fires and the controls stay unknown while the clock is stopped. Fix: the benches
  drive pg from x to 0 (`initial pg <= 1'b0`).
- A check at pg's fall ran before the monitor that arms the hold check in the same time step
  (11 false failures). Fix: the bench reads its monitors 1 ps after the fall.
- Noted, not a fault: eq rises as lclk falls on the same clock rise; only the two flops'
  clock-to-output skew and the AND gates separate them. Harmless (the latch decided 250 ns
  earlier and its SR stage holds q), but "never high together" is a skew margin in silicon.

## Stage 3: the calibration yield on the model (outside CI)

`make yield` (sweeps/yield.py; results in doc/yield.md, generated, and the datasheet): 500
calibrations a corner and spread by trim_sar of the model (parameters from the `model` bench at
each corner), read through the latch's behaviour. Raw offsets: normal, sigma per corner from the
rms of CI's six `cal` mismatch draws at that corner (0.97-1.09 mV; signoff gives sample n the
same seed at every corner, correlation 0.997, so the 30 runs are six independent draws and the
sigma is known only to about 0.65-2.2x), and uniform over +-12 mV. The latch's offset: 20
fixed-seed mismatch draws of sa_latch a corner (sweeps/latch.toml, sweeps/latch_trip.sp, read to
0.2 mV): sigma 1.58-2.11 mV. Decision noise, estimates from `.noise` (ngspice's devices are silent
in transient): the latch's input pair over its integration, 130-216 uV rms; the amplifier in the
calibration configuration integrated over 500 ns, 14.8-26.4 uV at its input, 2.9-3.7 mV at its
output, the larger part; both in quadrature in the latch's VN_RMS. Referred to the input through
the 500 ns of open-loop integration (gain 110-249), both act in tens of microvolts.

Binding limit 500/500 at every corner and spread; the stretch (0.3 mV) 86-88% at the hot corners,
as nearest-code rounding predicts there (half an LSB 0.34 mV). The model reproduced 29 of the 30
codes of CI's `cal` runs on transistors; ss_cold seed 3 ended at -3 on transistors and -4 on the
model, with its raw offset 36 uV from a rounding boundary: the circuit's own decision sits that
far from the offset read in the bench's loop (0.201 mV after, met). Not modelled: the DAC's own
mismatch (MSB-step sigma 0.033 LSB, trim_dac above), the half-unit cell at its measured
0.492-0.499 (0.5 used).

**Traps, cause and fix.**
- `signoff sim --samples N` on a configuration without rows drew the samples at tt only. Fix:
  `--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.
- 3 of 100 latch mismatch runs stopped with 'Timestep too small' in the clock buffer at a 25 ns
  maximum step. Fix: 5 ns maximum step.
- `.noise` after a `save` list gave 'no data saved for Noise analysis'. Fix: no `save` line in
  the noise decks.
- numpy 2 has no `np.trapz`; Icarus strings have no `getc()`. Fix: `np.trapezoid`, `substr()`.

## Stage 4: trim_ref, the gm-tracking DAC reference

**Why.** With the DAC's unit a flat copy of the bench current, the shift of a code grew as T:
LSB 0.40 mV at -40 C, 0.515 mV at 27 C and 0.69 mV at 125 C (the `trim` bench, stage 3), while
the raw offsets move by at most 0.12 mV over the range; calibrated at -40 C and read at 125 C the
offset reached 1.49 mV at tt (review W1). `spice/trim_ref.sp` now makes the DAC's diode current
from a replica of the input pair at about the pair's current per square, driven by a fixed
V_R that is a ratio of vcm (review G1-G4): idac = I_T tanh(V_R / 2nU_T), about gm_rep x V_R.
Topology: NMOS composite replica MA (gate vcm) / MB (gate vb = vcm - V_R); a PMOS composite diode
P1 on MB's drain (I_B), its copy P2 onto MA's drain, a second PMOS composite diode P5 on MA's
drain that takes the difference I_A - I_B at about P1's current per square (so both replica
drains sit at vdd - Vsg: da - db -19 to +49 mV over -40..125 C at tt, ss_cold and ff_cold), and P6 copying the
difference into the DAC's diode. bias_mirror's 2 uA branch that fed the DAC's diode now feeds
the replica's tail (port `iref`). The DAC, its diode of 10.5 cells, its half cell and routing
are unchanged.

Figures below: scratch decks outside the project (the `trim` bench's DC loop with the extracted
core of stage 3 and the schematic blocks, codes +31 and -31, at -40, 27 and 125 C set by
`option temp` in one run; LSB = (Vos(+31) - Vos(-31)) / 62), read from ngspice's prints, not by
the project's tested code; then the project's own benches as named.

**Attempt 1** (V_R = vcm/19 = 31.6 mV from one of 19 rhigh units; replica bottoms 33.6u/8u, tops
33.6u/1.4u; the tail three composite cells copying a composite diode): LSB at tt 0.438 / 0.457 /
0.486 mV at -40 / 27 / 125 C, -4.2% / +6.3% against 27 C (the target is +-1.5%). Cause, read from
the operating points with the core as its schematic: the core's own tail current falls with T
(41.56 / 39.71 / 38.17 uA; a plain 12.5u/1.5u device copying a composite diode), while the
composite tail of the replica held its current flat (6.12 / 6.17 / 6.28 uA), so I_T / I_tail moved
-5.3% / +5.8%; the replica's gm/ID against the pair's stayed flat (0.879 / 0.885 / 0.887). A wider
or narrower replica (inversion level x4 either way) moved the LSB's ends by under 1%.

**Attempt 2** (the tail built as the core's: a composite 0.8u/1u + 1.6u/1u diode at 2 uA and a
plain 2.2u/1.5u copy, the core's cells at the core's current per width): I_T / I_tail 0.1516 /
0.1507 / 0.1499, flat. LSB +0.3% / +1.5% at tt, +0.4% / +1.8% at ss_cold, +0.2% / +1.6% at
ff_cold: a bow, both ends above 27 C. Lengthening the replica's top (1.4 -> 6 um) levelled the
ends at +0.7 / +1.0% (ss_cold), but over the six mismatch seeds the cold end reached +1.82%
(ff_cold, seed 1). Cause: the tail mirror's small devices (sigma(dVth) about 3 mV, a current
error near 5%, which scales with gm/ID and so moves about +-20% over the range): with the
mismatch of trim_ref's tail devices switched off (the kit's per-instance `mm_ok=0`, scratch
copy), seed 1 fell back onto the nominal curve. Quadrupling P1/P2's area did not change seed 1.

**Attempt 3, kept** (V_R = 2 vcm/19 = 63.2 mV from two of 19 units; replica bottoms and tops
23.4u/16u; the tail cells x4 in W and L, 6.4u/4u + 12.8u/4u diode and a plain 11.6u/6u copy,
I_T 4.75 uA at tt). The replica's compression, about 7-8% at 27 C at 63 mV, goes as (300/T)^2 and
is concave in T: it cancels most of attempt 2's convex bow (0.85% at 31.6 mV, under 0.2% here);
the replica's long L sets the linear part (top 1.4 -> 16 um, bottom 8 -> 16 um: -2.6 / +3.5% to
-0.3 / +1.1% at ff_cold), the tail current the LSB. Scratch runs, LSB at -40 / 27 / 125 C:

| corner | nominal (mV) | change vs 27 C | six seeds: LSB at 27 C | six seeds: worst change |
|---|---|---|---|---|
| tt | 0.4605 / 0.4588 / 0.4583 | +0.37% / -0.11% | 0.452-0.473 mV | +0.95% (seed 2, -40 C) |
| ss_cold (ss, 1.08 V) | 0.4638 / 0.4630 / 0.4628 | +0.17% / -0.04% | 0.456-0.477 mV | +0.69% (seed 2) |
| ff_cold (ff, 1.32 V) | 0.4539 / 0.4522 / 0.4546 | +0.38% / +0.53% | 0.446-0.467 mV | +0.96% (seed 2) |

Supply current of trim_ref alone (scratch deck, trim_ref on a supply source of its own, code 0,
nominal): from vdd 6.61 uA at tt (5.84-7.38 uA over the five corners: the replica's tail and
the output copy of idac), plus bias_mirror's 2.00-2.11 uA iref branch: 7.85-9.50 uA in all
(target <= 10 uA); idac 1.35-2.39 uA (it falls as the pair's gm does). From vcm the divider
draws 0.55 uA at tt, 0.38-0.92 uA over the corners (rhigh's sheet at bcs and its -2300 ppm/K:
0.65 MOhm at ff_hot against 1.0 MOhm typical; the plan's 0.6 uA was for a typical divider).

Project benches on this tree (`signoff sim signoff/pegged_ota.toml BENCH`, extracted core):
`trim` LSB 0.4588 (tt), 0.4638 (ss_cold), 0.4628 (ss_hot), 0.4539 (ff_cold), 0.4546 mV (ff_hot),
range 14.07-14.38 mV (13.2 mV targeted; 12.42-21.31 mV with the flat reference); `power` 0.745 mW
at tt (0.738 before; the replica's tail and idac add 6.4 uA, the DAC's units 0.9 uA less);
`ac`, `loop`, `step`, `cmstep`, `headroom` and `startup` at tt as in stage 3 (67.8 dB, 57.3 MHz,
pm 90.7 / 78.5 deg, 61.3 ns, 3 lobes; headroom 73.4 mV at ss_cold). The rows on the whole
range over temperature and over the seeds are CI's (`drift`, `trim_range_mismatch`): see the
datasheet.

**Design failures, cause and fix.**
- LSB -4% / +6% over -40..125 C (attempt 1): the replica's tail did not follow the core's tail,
  whose ratio to its diode moves with T. Fix: the same cells at the same current per width.
- LSB's temperature change spread over the seeds to +1.8% (attempt 2): the tail mirror's small
  devices. Fix: every W and L of the tail cells x4 (sigma(dVth) down 4x), same ratios.
- The tail copy drawn as two fingers (ng = 2, the same W) gave LSB -9% and -2.1% / +2.4% over
  temperature at ss_cold, against one finger: the kit's model reads narrow-finger effects from
  W / ng, so the copy no longer matched its one-finger diode cells. Fix: one finger, as swept;
  the layout (stage 5) must keep the tail copy and its diode cells one finger each.
- Divider on rppd (G1's alternative) sized out: 1 MOhm of rppd takes about 3800 um2, rhigh 740 um2;
  ratio matching (a scratch pair of units, 40 draws): rhigh 1u x 39u 0.82% a unit, 2u x 78u
  0.44%, rppd 1u x 200u 0.17%. rhigh 1u x 39u kept: V_R's sigma 0.6% from the two top units.

**The DAC-diode fault (G5).** With the range at 14.1 mV, the stage-3 fault (one cell more in the
DAC's diode, LSB x 0.913) leaves 12.886 mV at ff_hot, the worst corner (`signoff sim ... trim
--corner ff_hot` on a patched copy): every row passes. It is re-aimed at a slip in trim_ref: the
replica's low-side gates on the divider's first tap (r0) in place of vb
(`tests/faults/ref_divider_wrong_tap.patch`): V_R halves, trim range 7.67 mV at ss_cold on a
patched copy; the model's LSB moves with it.

## Stage 4: the drift bench and the datasheet's views

**`drift`** (benches/drift.py, a command bench at tt, ss_cold and ff_cold, nominal and six
seeds): the `trim` bench's DC unity-gain loop with a temperature-flat bench source in series
with the inp side. Each evaluation is a DC sweep of that source at one code and one temperature
(`option temp`, checked on a thermometer resistor in the deck), so one analysis gives the
sample's own raw offset and the +-5 and +-10 mV cases. At each of -40, 27 and 125 C: codes 0 and
+-31 give the LSB; from round(-vos0 / LSB) the search walks to the neighbour while the offset
falls; the chosen code is then read at all three temperatures. 51-56 evaluations in two or
three ngspice runs, 31-43 s a run.
Traps met, cause and fix:
- Newton could not move from one code's operating point to the next (no convergence in 400
  iterations): every code needs a fresh operating point. ngspice's gmin stepping took 700-900
  iterations (2-3 s each), source stepping about 190 (0.65 s), agreeing to 3e-11 V. Fix: source
  stepping alone.
- One operating point (ss_cold sample 2, -40 C, code -31) failed source stepping, and the
  10 us transient fallback then stopped on 'timestep too small' after 70 s. Fix: each sweep starts
  at a throwaway point (-15 mV), the only point where the transient fallback is accepted, with
  the fallback shortened to 100 ns; any evaluation with other trouble is rerun with gmin
  stepping first (matched the source-stepped results to 5 nV in a separate check).
- A transient from code 3 to 31 at tt was still 44 uV short of its DC value after 1 us, so the
  bench reads DC sweeps, not a transient.
- Each later ngspice run of a sample repeats code 0 at 27 C and must match the first run to 1 uV
  (the same mismatch draw).
The worst case in the bench's stage-4 runs (tt, seed 6, the -5 mV case: code +11 at -40 and 27 C, +12 at
125 C, read at -40 C: 0.436 mV) is set by the raw offset's own drift (0.19 mV over the range for
that seed) and half an LSB, not by the LSB's temperature change (0.87% there).

**`noise`, `rejection`, `swing`** (plain decks, the `ac` bench's circuit, loads and DC servo):
- noise: `.noise v(outp,outn)` from 1 Hz to 1 GHz, the 1 kOhm source resistors noiseless
  (`noisy=0`, checked on a divider), integrated from 1 Hz to the same run's UGB as a power law
  between points (exact for white and 1/f); an estimate from `.noise`.
- rejection: three `ac` runs on one operating point, each switching on one source (differential
  input, vdd, input common mode) with `alter @v[acmag]`; read at 1 Hz and 1 MHz. Nominally
  145 dB PSRR and 160 dB CMRR at DC at tt (a symmetric circuit), so the rows run over the six
  seeds at every corner.
- swing: a DC sweep of the differential input over +-1.6 mV (the gain's 6 dB points lie at
  0.37-0.51 mV of input), and model/slew.sp's +-0.2 V overdrive for the slew rate. First cut took
  58 s at tt (+-4 mV in 4001 points, 1 ns largest step); +-1.6 mV in 1601 points and a 2 ns step
  take 31-42 s and moved the slew by 0.005 V/us. The transient started from the source's dc
  value, not its PWL start ('dc value used for op'): the dc value is now the PWL's start.
- signoff's own table shows the first run's value for a row with no limit; the datasheet's
  generator picks the worst itself (the least rejection, slew and swing, the largest noise).

## Stage 4: what the reference changed, row by row

Worst figures over the rows' corners and seeds. Stage 3: the CI run of 60f85a7 (flat DAC
reference). Stage 4: `.ci/run` on a clean clone of 5e31348 (`trim_ref`). Both on the extracted
core with the other blocks schematic.

| row | stage 3 | stage 4 | why it moved |
|---|---|---|---|
| dc_gain, ugbw, pm_diff, pm_cm, settling, headroom, startup, nondominant_pole, cm_settle, model_settling | 62.61 dB, 37.47 MHz, 87.73 / 59.03 deg, 89.49 ns, 73.41 mV, 1.191 us, 3.152, 3 lobes, 12.33% | the same to the printed digits | the DAC's idle current into d1p/d1n changed by under 1 uA a side |
| power | 0.7381 mW | 0.7451 mW | the replica's tail (4.75 uA) and its output mirror, less 0.9 uA in the DAC's units |
| trim_range | 12.42 mV (ss_cold) | 14.07 mV (ff_cold) | LSB 0.454-0.464 mV at every corner, was 0.40 cold to 0.69 mV hot |
| trim_range_mismatch (new) | — | 13.73 mV (ff_cold, sample 5) | the replica, divider and tail mirror now set part of the LSB (G3) |
| offset_cal, function | 0.3325 mV (ss_hot, sample 1) | 0.2253 mV (ff_hot, sample 4) | half an LSB hot fell from 0.34 to 0.23 mV |
| function_tt | 0.2306 mV | 0.1748 mV | the same |
| offset_cal_stretch (0.3 mV) | missed in 2 of 30 | met in 30 of 30 | the same |
| done_time | 8.602 us | 8.602 us | — |
| offset_before (reported) | 1.925 mV | 2.309 mV | trim_ref's devices now draw mismatch too and come first in the netlist, so each seed's draws for the other blocks moved: the seeds are other dies |
| offset_drift, lsb_tempco (new) | 1.49 mV (W1, outside the project) | 0.436 mV, 0.996% | the reference |

## Stage 4: the calibration yield again (outside CI)

`make yield` on the tree of CI's stage-4 run (sweeps/yield.py; 1048 s; doc/yield.md): each die's
LSB is now a normal draw from the six `trim` mismatch runs of its corner (mean 0.4543-0.4641 mV,
sigma 0.0050-0.0074 mV), split between the signs as the model bench reads them. 500 draws a
corner and spread: <= 0.6 mV 500/500 everywhere; <= 0.3 mV 500/500 at tt, ss_cold and ff_cold,
499/500 at ss_hot (normal, 0.315 mV) and ff_hot (uniform, 0.317 mV), where the flat reference
gave 86-88% hot. Both misses sit at a rounding boundary with the latch's offset and noise
against them; half an LSB over the dies is 0.214-0.244 mV.

## Stage 5: the DAC, its reference and the latch drawn

Each block is a short Magic script in `layout/` (`make layout`), sharing the drawing primitives
of `layout/prims.tcl` with the core (`mos` passes extra generator keys, such as `viagate 0` or
`gate_to_polycont 0.30`, and reads a dog-bone finger's stripes from its box; the core's GDS came
out identical after that change, XOR empty on every layer). Each has its configuration
`signoff/CELL.toml` (kind analog; kit and corners from `signoff/include/blocks.toml`, which
`tests/test_configs.py` holds equal to the locked files), judged on the kit's KLayout DRC deck,
netgen LVS against its schematic, its LEF abstract and a row of its own on its extraction alone
at the five corners. Figures here are from `signoff run signoff/CELL.toml` on each block's
final script, run before the `mos` change above (which left every GDS identical); schematic
figures from `signoff sim signoff/CELL.toml BENCH --schematic`. The CI run's figures are in the
datasheet's "Drawn blocks" and in the table below.

**trim_dac** (`layout/trim_dac.tcl`, 275.2 × 120.0 um, area_um2 33034, wiring 1274 fF, most of
it on idac and vss). One array of 17 rows × 5 slots: three columns of 15 active slots in a ring
of dummy slots (gate, source and drain on vss). A slot is mu 1.6u/48u with mc 4u/1u beside it;
each row has one idac gate line. The weight-1 unit sits in the centre slot, the diode's ten
cells and its half cell around it; every weight, the half unit too, is point-symmetric about
the centre, each half cell taking two slots, one each side of it (table `MAP`). Each active
column has a channel of M4 lines up to M3 buses; above them the routing switches (L 0.5 um,
6.4 down to 0.2 um), the seven inverters in one n-well and XMcvb. Each weight's sign lines are
named once (table `STEER`). d1p and d1n carry 16.3 and 17.8 fF of the DAC's own wiring, with
0.34 fF between them. Row `dac_step` (benches/dac_step.sp, dac_step.py): an ideal 2 uA into
idac, d1p/d1n held at vdd − 0.47 V (the tt operating point of d1 in a `headroom` run; holding
each corner's own level, 0.53-0.96 V, moved the figure by 0.013 LSB at most), codes 15, 16 and
31 on both signs; the error of the 15 → 16 step against the mean unit (everything code 31 draws
from both sides, over 31), worst over the signs: 0.039-0.068 LSB worst over 6 seeds a corner
(30 values 0.0069-0.0676; limit 0.25). The unit is taken from both sides because with a sign
slip the read side carries only switch leakage, which scales with the switch widths: a
read-side unit then gave a step of about 1 and the slip passed; from both sides it reads 1 LSB.

**trim_ref** (`layout/trim_ref.tcl`, 170 × 64 um, area_um2 10885, wiring 684.5 fF). The replica
bottoms in one row as D A B B A D, each 4-finger device as two 2-finger units with a dummy
finger at each end, the tops in the row above in the same order; above them on the left the
tail devices XNDB, XNDT, XNT side by side in one orientation; in the middle the PMOS mirrors
P1T P2T | P5T P6T with each bottom over its top, one n-well; on the right the divider as one
rhigh bar of 21 pieces (bar 0), XRD0 and XRD1 at pieces 9 and 11 about the bar's centre, the
other 17 outwards, a dummy piece at each end on vss. MB's gates are strapped to the vb tap in
one place. Rows (benches/ref_vr.sp, ref_vr.py; the block alone at DC, vcm an ideal 0.6 V, 2 uA
into iref, idac into 0.35 V for the DAC's diode): `ref_vr_ratio`, V_R against 2 vcm / 19,
0.007-0.079% (limit 1%; a tap one unit off moves it 50%); `ref_drains`, |V(da) − V(db)|,
7.0 (tt), 14.2 (ss_cold), 48.5 (ss_hot), 20.7 (ff_cold), 42.4 mV (ff_hot) (limit 60 mV, the
schematic's own claim); `ref_vr_eff`, the effective V_R (idac over the replica's gm near
balance: vb forced 1 and 2 mV below vcm with da held at its operating value, gm from the
holding source's change), 60.6-63.6 mV, within ±2.5% while idac (reported) falls from 2.32 to
1.34 uA, cold to hot. Its bounds, 57.4-67.4 mV, are the plan's LSB window (0.426 mV for the
13.2 mV range, 0.5 mV for a 0.25 mV half LSB) taken to V_R through the chain's ratio at tt
(trim.lsb_mv 0.4588 mV with vr_eff 61.83 mV, stage-5 CI run); it is not held flat, since V_R's
compression in the replica moves it a few % against the rest of the chain's bow, and the chain
is held as a whole by `lsb_tempco`. The rows run nominal devices: over 6 seeds at tt V_R's error reached 1.011%, as the
divider's 0.6% sigma from its two top units gives (G3 holds the seeds' effect on the whole
circuit in `trim_range_mismatch`). Schematic and extracted agree to 3-4 digits (DC rows,
capacitance-only extraction).

**sa_latch** (`layout/sa_latch.tcl`, area_um2 980, wiring 77.6 fF). Six rows mirror-symmetric
about x = 0: A the tail XM7 on the axis; B the input pair as D A B B A B A A B D in 2-finger
units with the drain on the middle stripe; C XM3 | XM4; D XMr3 XMr1 XM5 | XM6 XMr2 XMr4 in the
n-well; E and F the an/ap inverters and the NOR pair beyond the cross-coupled pair. x1/x2,
an/ap, sset/sres and qb/q are M4 straps at −x and +x. Row `latch_decision` (benches/latch_time.sp,
latch_time.py): the latch on the logic's lclk (high 250 ns a decision, through the kit buffer
that drives it in the top netlist), −1, +1, −1 mV at 0.6 V common mode from 450 Ohm and 1 pF
(1/gm6 and the specified load), q into one kit logic input; clk rise to q at 50%, worse of the
polarities: 1.891 (tt), 2.212 (ss_cold), 3.322 (ss_hot), 1.170 (ff_cold), 1.726 ns (ff_hot),
against 1.787, 1.976, 3.122, 1.112, 1.730 ns on the schematic (limit 20 ns: the logic samples q
250 ns after the edge). Input capacitance in reset (reported, `latch_cin`): 59.4-62.5 fF,
47.3-48.5 fF on the schematic; the wiring adds about 14 fF (inp-inn 3.5 fF, inp-vss 3.4 fF).
Outside signoff, copies of the tt and ss_cold decks at ±0.25 mV decided right, and at
±0.05 mV the −0.05 mV decision read high: the drawn latch's systematic offset lies between 0.05
and 0.25 mV, toward q = 1 (an-inn 0.136 fF against ap-inp 0.011 fF is the imbalance left; its
source was not found).

**Faults.** `dac_sign_swapped` and `ref_divider_wrong_tap` patch the netlist and the layout
script alike (each with `build = "make layout"`), so LVS stays clean and the circuit is wrong:
the sign slip fails `dac_step` (all 30 values at 1 LSB) in `signoff/trim_dac.toml` and
`function_tt` in the whole circuit; the divider slip fails `ref_vr_ratio` (49.95-49.99%) in
`signoff/trim_ref.toml` and `trim_range` in the whole circuit. The divider slip is drawn as the
tap named vb moving one unit up (XRD0-XRD2 renamed in the netlist, the gate strap's via on the
r0 tap in the layout): the same circuit as MB's gates on r0, but with the gates' net still
called vb, as the label is. With MB's gates renamed to r0 instead, the faulty extraction had no
net vb, the bench's probe floated and the row failed only by accident. The new layout fault
`dac_unit_wrong_weight` (one unit of the 8-weight with its drain on the 4-weight's x line, in
the layout script only) fails LVS (x3 with 10 source/drain terminals against 7, x2 6 against 9).

**Design failures met while drawing** (each found by the check named, fixed before the run
above):
- trim_dac, the half cell's 0.2 um switches: the generator widens a finger this narrow into a
  dog-bone and puts the gate contact's M1 0.15 um from the stripes' M1 (DRC M1.b). Fix: gate
  contact 0.08 um further out (`gate_to_polycont 0.30`), the stripes read from the box.
- trim_dac, the inverters' 0.13 um devices: the generator's via1 on source and drain puts their
  M2 0.12 um from the gate contact's (M2.b), and their M1/M2 fall under minimum area. Fix: no
  source/drain via1; each output leaves sideways in M1 to a via1 0.5 um out. The 0.4 um switch
  stripes' M1 was 0.078 um² (M1.d): M1 pads below them.
- trim_dac, d1p and d1n on adjacent tracks coupled 6.7 fF (PEX). Fix: the vdd track between
  them, 0.34 fF now.
- trim_dac, first LVS: the inverters' outputs unmatched; the complement track stopped short of
  the PMOS output's via. Fix: the track runs to the jog. An M3.b space of 0.17 um between two
  via pads: the M4 jog moved 0.4 um out. Row pitch 6.4 → 5.6 um with DRC clean (36557 → 33034 um²).
- trim_ref: the rhigh guard ring's M1 (0.16 um wide) sits 0.38 um inside the box Magic reports
  for the cell, so a vss wire placed from that box missed it (DRC M1.b notch; in LVS the
  device reached its net only through the substrate). Fix: the ring's position taken as the
  box edge plus 0.46 um.
- trim_ref: the vcm label sat above the end of its M4 strap, so the vcm port floated in LVS.
  Fix: the label on the strap.
- trim_ref: the effective V_R read from idac's own slope near balance came out 10-40% low
  (110 mV at ff_hot): near balance da swings 4-9 mV per mV of drive and acts through the
  replica's and P2's gds. Fix: da held at its operating value, gm read from the holding source.
- sa_latch, drawn: +1 mV decided wrongly at tt. Cause: in row B the x1 track ran nearest the clk
  track and x2 nearest the gate tracks (clk-x1 1.54 fF against clk-x2 1.11 fF), and in row D the
  an crossing ran beside the clk track. Fix: x1 and x2 between two tl tracks, both straps the
  same length beside the clk straps, the row-D clk track between the an and ap crossings:
  clk-x1/x2 1.159/1.146 fF, clk-an/ap 0.405/0.393 fF.
- sa_latch, the 0.5 um devices at L 0.13 um: the generator's via1 on the gate contact comes
  0.1 um from the stripes' M2 (M2.b; M1.b and M2.d too). Fix: `viagate 0` and an M1 riser to a
  via1 clear of the stripes; source drops stop 0.25 um into the active area, and each dropped
  stripe gets an M2 tail for minimum area. M3.b notches where a strap's via pad sat between two
  source pads: those tracks drawn 0.38 um wide.

## Stage 5: what extraction moved, row by row

Stage 4: `.ci/run` on a clean clone of 5e31348 (the DAC, its reference and the latch as
schematics with junction areas). Stage 5: `.ci/run` on a clean clone of 28c5a6d with an empty
HOME (17 min 0 s, both README commands; SIGNOFF PASS for all five configurations): the same
benches on the extracted DAC, reference and latch (the README's table names this run; its tables,
generated anew from it, print the same figures as those from earlier runs of the same sources
that were never committed). The extracted
core is in both. Worst figures
over each row's corners and seeds, then the figures per corner for the rows that moved.

| row | stage 4 | stage 5 | why it moved |
|---|---|---|---|
| dc_gain, settling, power, headroom, trim_range, cm_settle, startup, done_time | 62.61 dB, 89.49 ns, 0.7451 mW, 73.41 mV, 14.07 mV, 3 lobes, 1.191 us, 8.602 us | the same to the printed digits | DC rows: the extraction is capacitance only; the added capacitance is on nodes that these rows' time scales do not see |
| ugbw | 37.47 MHz (ss_hot) | 37.44 MHz (ss_hot) | the DAC's wiring on d1p/d1n (16.3 and 17.8 fF) |
| nondominant_pole | 3.152 (ff_cold) | 3.063 (ff_cold) | p2 2.8-3.0% lower at every corner: the DAC's wiring on d1p/d1n and the latch's on the outputs (about 14 fF a side); the two were not separated by a run |
| pm_diff, pm_cm | 87.73, 59.03 deg (ff_hot) | 87.55, 58.98 deg (ff_hot) | the same loads |
| offset_cal, function, offset_cal_stretch | 0.2253 mV (ff_hot sample 4) | 0.2169 mV (ss_cold sample 2) | other dies: the extracted blocks have one instance a finger, each with its own mismatch draw, so each seed draws other numbers for every block (stage 2 saw the same for the core) |
| function_tt | 0.1748 mV | 0.0424 mV | the same |
| offset_before (reported) | 2.309 mV | 1.640 mV | the same |
| trim_range_mismatch | 13.73 mV (ff_cold sample 5) | 13.88 mV (ff_cold sample 6) | the same; LSB over the seeds 0.4482-0.4772 mV (0.4457-0.4729) |
| offset_drift, lsb_tempco | 0.436 mV, 0.996% | 0.496 mV (tt sample 2), 0.890% (ff_cold sample 2) | the same: the worst offset is that die's raw drift and half an LSB |
| model_settling | 12.33% (ff_cold) | 12.14% (ff_cold) | the model's parameters are read from the extracted blocks |
| psrr_dc, cmrr_dc (reported) | 58.71, 59.47 dB | 63.48, 64.64 dB | other dies (a symmetric circuit shows rejection only through mismatch) |
| noise, slew, swing (reported) | 237.4 nV/rtHz, 26.54 V/us, 1.165 V | 237.4 nV/rtHz, 26.44 V/us, 1.165 V | slew: the outputs' added wiring |

| corner | UGB MHz | p2 ratio | PM diff deg | PM CM deg | settling ns | LSB mV |
|---|---|---|---|---|---|---|
| tt | 57.30 → 57.25 | 4.093 → 3.974 | 90.66 → 90.47 | 78.48 → 78.43 | 61.34 → 61.13 | 0.4588 → 0.4588 |
| ss_cold | 68.09 → 68.07 | 3.663 → 3.557 | 93.40 → 93.21 | 88.40 → 88.35 | 56.57 → 56.57 | 0.4638 → 0.4638 |
| ss_hot | 37.47 → 37.44 | 5.248 → 5.100 | 89.90 → 89.75 | 72.54 → 72.49 | 89.49 → 89.49 | 0.4628 → 0.4628 |
| ff_cold | 80.13 → 80.06 | 3.152 → 3.063 | 90.93 → 90.70 | 79.86 → 79.79 | 44.36 → 44.15 | 0.4539 → 0.4539 |
| ff_hot | 46.88 → 46.82 | 4.021 → 3.901 | 87.73 → 87.55 | 59.03 → 58.98 | 68.30 → 68.12 | 0.4546 → 0.4545 |

The row nearest its limit is still `nondominant_pole` (3.063 against 3, ff_cold), now with 2%
of margin: the next block drawn or the top's wiring must not add load on d1p/d1n or the outputs
without a look at it. In the `trim` bench at ss_cold sample 2 the operating point converged only
through ngspice's transient fallback (gmin and source stepping met a singular matrix at two
unnamed nets of the extracted core); signoff notes it, and that run's figures lie among the
other seeds' (range 14.74 mV, LSB 0.4772 mV).

## Stage 5: the calibration yield on the drawn blocks (outside CI)

`make yield` on the tree of 28c5a6d with CI's run folders of that commit (sweeps/yield.py; 967 s;
doc/yield.md): the model's parameters, the LSB spread and the latch's offset and noise now come
from the extracted DAC, reference and latch. ≤ 0.6 mV: 500/500 at every corner and spread;
≤ 0.3 mV: 500/500 at tt, ss_cold, ff_cold and ff_hot, 499/500 at ss_hot (both spreads, 0.317
and 0.311 mV, each at a rounding boundary with the latch's offset against it); stage 4 missed
one draw at ss_hot and one at ff_hot. The extracted latch's nominal offset is +0.1 to +0.5 mV
(`latch_trip`, 0.1 mV steps; +0.1 mV on the schematic), its 20-seed sigma 1.40-1.69 mV
(1.58-2.11 mV on the schematic: the extraction has one instance a finger, each with its own
draw); over the gain of one integration (G_T 110-249) that is at most 15 uV at the amplifier's
input. The model on the `cal` bench's 30 raw offsets gives the codes the whole circuit kept in
30 of 30 (29 of 30 in stage 4).

## Stage 6B: the pins' input current (review Y1)

**Failure.** On a converter's floating summing nodes the IP's pins are not idle: in the landed
stage-5 tree each pin sourced 15.7 nA at ff_hot (both pins at 0.6 V, cal low), and the two pins
differed by up to 0.135 nA over the six seeds, which a converter integrates as an offset of
I T / Cs: 135 uV at 2 MHz and 0.5 pF, out of reach of any calibration (the gates are disconnected
from the pins while cal is high, and through the `cal` bench's 1 kOhm the same current is 0.1 uV).
Figures: the new `pinbias` bench (benches/pinbias.sp, the whole circuit, pg low so cal is low,
pins held at 0.6 V) run with `signoff sim signoff/pegged_ota.toml pinbias` at the five corners,
six seeds, on a scratch copy of this tree with the stage-5 cal_switch.

**Cause.** A scratch deck of cal_switch alone at ff_hot (seed 5, every terminal of the eight
devices at the pins through its own 0 V source) split the 15.7 nA into: 12.5 nA from the series
PMOS's n-well (at vdd) through its drain/source junctions, common to both pins and independent
of the draw; 3.6 nA of gate current in the series NMOS (gate at vdd, channel at 0.6 V), less
0.85 nA that leaves through the series PMOS's gate; 1.0 nA of the off shunt PMOS's junctions.
The difference between the pins (0.073 nA at that seed) was the NMOS gate currents' (3.637
against 3.565 nA): the only part that follows the mismatch draw. The core's gates draw 0.012 nA.

**Fix.** The series NMOS from 76u to 19u (ng 2), the PMOS kept at 76u: the worst on-resistance
is the PMOS's anyway (0.65 V at ss_cold, where the NMOS is nearly off): 490 Ohm there (288 with
76u + 76u), 137 Ohm at tt, 91 Ohm at ff_hot (scratch sweep, 1 uA through the gate, 0.4-0.8 V).
`pinbias` after the fix, five corners by six seeds: per pin 13.0 nA at ff_hot, 7.46 nA at
ss_hot, 0.026 nA at ff_cold, -0.09 nA at tt (it sinks), -0.026 nA at ss_cold; the difference
at most 0.046 nA (ff_hot; 0.135 before), 0.014 nA at ff_cold (0.043 before), as a converter's
offset at most 46 uV (135 before). The PMOS's junction current is common to both pins: it moves
a converter's summing nodes' common mode (by I T / Cs at most, 13 mV at ff_hot for 0.5 pF and
2 MHz, since every phase 1 returns the sampling capacitors' top plates to vcm), not its offset.
What it cost: nothing that a row sees in the scratch runs of `ac` (five corners: gain and p2
unchanged, UGB 37.61 MHz at ss_hot against 37.44, the input pole 191-215 MHz against 155-175,
since the smaller NMOS puts less capacitance on the pins), `loop` (ss_hot, ff_cold, tt: pm_diff
89.6-90.8 deg) and `step` (ss_hot 84.7 ns against 89.5, ss_cold 54.2 ns). The CI run of this
stage repeats every row.

## Stage 6B: the background trim's logic

`rtl/trim_sar.sv` gained the background mode (bgen, bgwin in; bgbusy out; off by default): one
foreground-style integrating decision in each of the converter's reset windows, on a trial code
half an LSB either side of the held code (the half-unit cell, on while cal, gives the half), the
code moving one LSB after BG_K agreeing votes of one edge. Choices, each with its reason:

- **K = 4**, from `make yield`'s decision error at ss_hot (noise 26.5 uV rms at the input, the
  latch's offset over G_T 45 uV at 3 sigma): a code whose nearer edge is 0.2 LSB away sees a wrong
  vote with p = 0.038, and 5000 tests of that edge in 10^4 windows a run of K wrong votes with a
  chance near 5000 p^K: 1.0e-2 for 4, 0.37 for 3. On the model (`bgtrack`, CI): 0 moves in 10^4
  windows at that margin at every process and seed; at 0.1 LSB (reported) up to 10 moves (the
  far code is then 0.6 LSB off, within the 0.3 mV row).
- **Which edge next: the one the last q pointed to.** The first version alternated strictly
  (up, down, up, ...). Its logic bench (`sar_tb`, written from the protocol) found the tracking
  slower than the plan's 2K - 1 windows per LSB: a window after a move tested the other edge, so
  every LSB of a walk after the first took 2K = 8 windows, and a first move down after done 8
  too (exact counts 8n - 1 up and 8n down for n LSB). Fix: the next window tests up after q = 1
  and down after q = 0. On the nearest code every test says stay, so the edges still alternate
  (both edges watched, the dead zone intact); a vote is followed by a test of its own edge, so K
  votes take K windows: n LSB in 4n windows, 4n + 1 when the first window tests the other edge,
  within 2K - 1 = 7 per LSB. The chance of a wrong move stays near p^K per start. `sar_tb`
  checks the exact counts (4n up, 4n + 1 down after done).
- **Window start on bgwin's rise, sampled at the clk fall**, so the window can start at the next
  clk rise (W0) and windows can follow every three clk cycles; a bgwin already high at done, or
  held high, gives at most one window. pg, bgen or bgwin low clears the window's flops at once
  (an asynchronous clear from bg_ok = pg & bgen & bgwin), so trim shows the held code again
  within a gate delay: the trial never stays on the DAC.
- **The planted fault** `tests/faults/bg_edges_swapped.patch` (each window runs the other edge's
  trial) makes a correct code step away and back every few windows; `sar_tb` counts 2534
  failures on a copy (scratch run on this tree).

The flow (`sh flow/run.sh` on this tree): 39 flops and 251 other cells (4,369 um^2 after
synthesis), a 96 x 90.72 um core; setup slack 16.95 ns (bgwin's rise to the held code's flops,
bgwin budgeted to arrive 20 ns before the clk rise), hold 0.100 ns (fast corner), no routing
violation.

## Stage 6B: the converter bench

`benches/converter.sp` runs the whole IP, logic co-simulated, as the integrator of a first-order
fully differential switched-capacitor modulator on the same 2 MHz clk: the pins are its floating
summing nodes, Ci = 1 pF (two 0.5 pF cap_cmim units, so Cs/Ci = 1/2 by construction), Cs = 0.5 pF,
bottom-plate sampling through 2u + 2u kit transmission gates, Vref = 0.3 V differential, a second
sa_latch as the comparator, and a reset T switch across each Ci (the middle held at vcm while
open, so the gate on the floating node's side sees only the summing node's common-mode drift).
The offset is read from the residue: the integrator's readings and the bits between give the
input the loop balanced per period, to uV in four periods, with the pins' current integrated
as it is in a converter. What the bench's building met:

- **The reading before phase 2 opened missed that opening's charge.** The first draft read the
  integrator just before phase 2 opened; the charge each opening injects (about 55 uV of output
  a phase, its sign following the bit) was then left out, an error of 116 uV in one conversion
  at tt. Fix: the integrator is read in the next phase 1, after phase 2 has opened and the
  comparator has fired (R + 450 ns).
- **The residue's pair of readings.** Cs/Ci's own error multiplies the references' sum: the
  measurement takes the pair of readings whose bits in between sum to zero, so the ratio drops
  out (a 0.1% ratio error would otherwise bring 150 uV).
- **CI's time.** The first form (one conversion before the step, 14 tracking windows, the edges
  strictly alternating) took 255-285 s a run at tt; 30 runs would have taken CI past 30 minutes.
  With the edge following q (stage 6B's logic note) a 1.5 LSB step needs at most 9 windows; the
  step now comes right after done, and 9 windows and one conversion take about 190 s a run (tt
  and ss_hot, two runs at once). The rows run at every corner over four of the six seeds (20
  runs), and `cal`'s largest time step went from 2 ns to 5 ns (the same figures to five digits
  at tt in 63% of the time).
- **The offset sits near its limit by construction.** A 1.5 LSB step leaves a die calibrated
  near zero residual half an LSB (0.23 mV) from its new nearest code; the modulator's idle
  pattern then adds the IP's finite gain at its swing, Vref Cs / (2 Ci A): 56 uV at ss_hot's
  62.5 dB, 30 uV at tt. Nominal runs read 0.265 mV (tt) and 0.291 mV (ss_hot); without the
  finite gain's share (printed apart, offset_zero_mv) 0.235 mV. The row judges the residue as a
  converter sees it, finite gain included.
- **The pins' current** shows in the residue at ff_hot (scratch runs, seeds 1 and 2: -53 and
  -83 uV a period from the pins' difference, I T / Cs), and its common part moves the summing
  nodes' common mode by 1 mV at tt, 8.5 mV at ss_hot and 13 mV at ff_hot (sum_cm_mv), as the
  `pinbias` figures predict.

## Stage 6B: bgtrack, the long behaviour on the model

`benches/bgtrack.py` reads each die's offset and LSBs at codes 0 and +-31 at -40, 27 and 125 C
on transistors (one ngspice run, `option temp=` as `drift` does), then runs
`model/bgtrack_tb.sv` (trim_sar in bg mode, the amplifier's model, the latch's model) through a
-40 -> 125 -> -40 C ramp at 50 K/s with one window per conversion at 1000 conversions a second
(6600 windows; the dead time between windows is skipped, the temperature stepped by 1 ms a
window), and the same ramp with bgen low. The decision's error is the `make yield` figures
referred to the input (the latch's offset at 3 sigma, its sign alternating with the seed, and
the noise per decision). The model runs at a 10 ns step: the decision's gain is 120.29 there
against 119.995 at 1 ns (+0.25%), checked within 1% in every run; a whole schedule at 1 ns gave
the same codes in all 33,200 windows at tt (sample 5) in 85 s against 9 s.

With each die's own offset the drift from -40 to 125 C stays within about 0.3 LSB, so the loop
rarely moves: bg on and off give the same figure on most dies. Where the residual sits near a
rounding edge the loop may take the far code for a while (tt sample 5 at -40 C: 25 uV inside the
edge with the latch's offset pushing toward it; 0.279 mV between windows with the edge rule of
this stage, 0.209 mV with the code held), still within half an LSB and the decision's error.
lag_windows counts windows where rounding at the present temperature names another code: near
an edge that is the dead zone's width, not the loop's response time.
