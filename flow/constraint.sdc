# trim_sar: constraints for the stock OpenROAD flow (flow/run.sh). Units: ns, pF (the kit's Liberty).
#
# Read twice: at floorplan (ideal clock) and again after the clock tree is built (flow/post_cts.tcl
# sets ::clock_tree_built 1), so that the port budgets below count from the registers' mean clock
# arrival, as sign-off counts them ('signoff help timing'), and not from the ideal clock edge.

current_design trim_sar

# clk is 2 MHz (500 ns) with a duty cycle anywhere from 40% to 60%, and both edges are used: the
# half-cycle paths rise->fall (ph -> ph_nf, intg -> intg_f) and fall->rise (ph_nf, intg_f ->
# the eq and lclk gates, cmp -> trim) get as little as the shortest half period, 0.4 x 500 = 200 ns.
# One 400 ns clock with a 50% waveform covers both cases at once: its half period is that 200 ns
# and its full period (400 ns) is shorter than the real 500 ns, so every full-cycle path is timed
# 100 ns tighter than it needs, and every half-cycle path over the worst duty cycle.
# (The platform takes ABC's target period from this 'set clk_period' line.)
set clk_period 400
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Jitter and margin on top of the derate: 0.2 ns for setup, 0.05 ns for hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cell and net delays, data and clock paths alike.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# After the tree (this file read again from flow/post_cts.tcl) the clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Every input, the clock too, is driven by a kit buffer (the neighbouring analog blocks' drivers);
# every output drives a kit buffer's input (sg13g2_buf_8's A is 8 fF) plus its wire: 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets from the registers' mean clock arrival once the tree is built ('-clock clk' before).
# /opt/signoff/sdc.tcl is sign-off's own helper for that; the flow stops if it is missing.
source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]

# cmp is the StrongARM latch's SR output: it moves only after lclk rises, and lclk rises just
# after a falling clock edge (intg_f). The latch decides 1 mV in about 2 ns at the slow corner
# (spice/sa_latch.sp); 20 ns after the falling edge covers the decision, the SR stage and the
# wire with room. Earliest: at the falling edge itself (0 ns), as lclk cannot rise before it.
# It is sampled at the next rising edge, a half-cycle path: 200 - 20 ns are left for the logic.
set_input_delay {*}$at_clk -clock_fall -max 20.0 [get_ports cmp]
set_input_delay {*}$at_clk -clock_fall -min 0.0 [get_ports cmp]

# pg (power good) is asynchronous to clk: its fall resets the flops at once, and its rise can come
# at any phase. It drives the flops' asynchronous resets (RESET_B): directly, and through
# bg_ok = pg & bgen & bgwin those of the background window's sequencer (wbusy, wph, wint); through
# bg_ok it also reaches D pins (the window's start, its verdict and the code's move). A release
# near a clock edge is harmless by design: pg_s1 (D = 1) may go metastable, with a whole cycle to
# settle before pg_s2 and the code's clear (pg_s1 && !pg_s2) sample it; ph_nf and wph_nf (D = !ph,
# !wph = 1) only gate eq with ph and wph, which stay 0 until E4 and until a window after done; bw_f
# (D = bgwin) is read only after done, 17 cycles later; every other flop, and every D pin that bg_ok
# reaches, has D equal to its reset value or to its own Q until done (no window starts before done,
# and the counts are held clear). So removal (the hold side) is no real constraint and is cut, and
# recovery is replaced by a bound: the release must reach every reset pin within 20 ns (a tenth of
# the half period) of the port, clock latency aside, so that a slow reset net shows up here.
# The input delay only gives pg its clock (the bound below overrides the clocked check).
set_input_delay {*}$at_clk 0.0 [get_ports pg]
# pg's release is asynchronous: a bound on its spread to the reset pins instead of recovery.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports pg]
# pg's release is asynchronous: removal (the hold side of its checks) cannot be met by phase, and
# need not be (see above).
set_false_path -hold -from [get_ports pg]

# bgen (background trim enable) is a static level, changed by the converter only between windows,
# at any phase of clk: asynchronous like pg. It reaches the window sequencer's resets through
# bg_ok, and the D pins of the counts and of the edge to test (its low level clears them at each
# clk rise after done). Between windows bgwin is either low (bg_ok stays low whatever bgen does) or
# high since its window's start (bw_f high: no window can start, so the sequencer's D pins equal
# its reset values); and no verdict or code move can happen outside a window. Its rise meets counts
# already cleared (D equal to Q); its fall may catch a count flop mid-change, which has a whole
# cycle to settle before a window reads it, and is cleared at the next rise if bgen stays low. So,
# as for pg: no removal or hold check, and a 20 ns bound on its spread instead of recovery and
# setup.
set_input_delay {*}$at_clk 0.0 [get_ports bgen]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports bgen]
set_false_path -hold -from [get_ports bgen]

# bgwin (the converter's reset window) is synchronous to clk by the protocol (rtl/trim_sar.sv): it
# rises while clk is low, and falls after bgbusy falls, in the clk-high half. Budget: either edge
# comes 20 ns before the next clk edge at the latest (half a period less 20 ns after the edge that
# opens its half), and at the earliest right at that opening edge.
# Its rise is read at the next rising edge (W0): through bg_ok at the D pins of the trial and the
# edge, and through bg_ok's release of the window sequencer's resets, which starts the window: a
# real recovery check (20 ns before that rise at the latest) and a real removal check (against the
# rise before it), both timed from these delays; and at the falling edge after that (bw_f). At its
# earliest, right at a falling edge, the rise must miss that edge's bw_f (else the request is
# lost): the min delay times that hold.
# Its fall is read at the next falling edge (bw_f, 20 ns before it at the latest: a window every 3
# cycles needs it) and asserts the sequencer's resets. An assertion has no check of its own, and
# the flow's STA does not time through a reset pin to Q (OpenSTA's preset/clear arcs are off by
# default), so the way from bgwin's fall (or bgen's, or pg's) through bg_ok and the sequencer's
# reset to trim, cal, eq, lclk and bgbusy (a window cut short) is not timed here: a few gates
# (bg_ok's, the flop's reset to Q, the output's gate or mux and buffer). At its earliest, right at
# the rising edge that ends the window (W2), the fall must not reach the verdict's and the code's
# D pins within their hold time: the min delay times that hold too.
set bgwin_max [expr {$clk_period / 2 - 20.0}]
set_input_delay {*}$at_clk -clock_fall -rise -max $bgwin_max [get_ports bgwin]
set_input_delay {*}$at_clk -clock_fall -rise -min 0.0 [get_ports bgwin]
set_input_delay {*}$at_clk -fall -max $bgwin_max -add_delay [get_ports bgwin]
set_input_delay {*}$at_clk -fall -min 0.0 -add_delay [get_ports bgwin]

# The outputs drive the analog blocks' buffers (trim DAC switches, cal switches, equalize, latch
# clock) and the converter's (bgbusy), which have no setup or hold of their own: the outputs must
# settle within 20 ns before the next edge and may move right at the launching edge. trim, done, cal
# and bgbusy move at the rising edge (and trim, cal, eq, lclk and bgbusy asynchronously when bg_ok
# falls inside a window, not timed: see bgwin above); eq and lclk at both edges (their
# fall-launched half paths get 200 - 20 ns).
set_output_delay {*}$at_clk -max 20.0 [all_outputs]
set_output_delay {*}$at_clk -min 0.0 [all_outputs]
