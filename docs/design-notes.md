# PeggedOffsetOTA — design notes

Sizing basis of each block and every design failure met on the way, each with its cause and
fix. Figures name the run that made them (`signoff sim signoff/pegged_ota.toml BENCH --corner C`
unless another command is named); all are schematic figures (no block is drawn yet).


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
