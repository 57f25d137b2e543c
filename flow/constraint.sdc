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
# at any phase. It drives only the flops' asynchronous resets (RESET_B). A release near a clock
# edge is harmless by design: pg_s1 (D = 1) may go metastable, with a whole cycle to settle before
# pg_s2 and the trim clear (pg_s1 && !pg_s2) sample it; every other flop has D equal to its reset
# value until pg_s2 rises, except ph_nf (D = !ph = 1), which only gates eq with ph, and ph stays
# 0 until E4. So removal (the hold side) is no real constraint and is cut, and recovery is replaced
# by a bound: the release must reach every reset pin within 20 ns (a tenth of the half period) of
# the port, clock latency aside, so that a slow reset net shows up here.
# The input delay only gives pg its clock (the bound below overrides the clocked check).
set_input_delay {*}$at_clk 0.0 [get_ports pg]
# pg's release is asynchronous: a bound on its spread to the reset pins instead of recovery.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports pg]
# pg's release is asynchronous: removal (the hold side of its checks) cannot be met by phase, and
# need not be (see above).
set_false_path -hold -from [get_ports pg]

# The outputs drive the analog blocks' buffers (trim DAC switches, cal switches, equalize, latch
# clock), which have no setup or hold of their own: the outputs must settle within 20 ns before
# the next edge and may move right at the launching edge. trim, done and cal move at the rising
# edge; eq and lclk at both (their fall-launched half paths get 200 - 20 ns).
set_output_delay {*}$at_clk -max 20.0 [all_outputs]
set_output_delay {*}$at_clk -min 0.0 [all_outputs]
