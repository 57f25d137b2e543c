* latch_trip: sa_latch's trip point, one mismatch draw (outside CI: `make yield`, sweeps/latch.toml)
* A slow differential ramp at 0.6 V common mode (where the amplifier's outputs sit when the
* latch fires), clocked at 2 MHz, a decision every clock rise: up from -10 mV to +10 mV over 80
* decisions (0.25 mV apart), then back down. The clock reaches the latch through a kit buffer, as
* in the top netlist (sg13g2_buf_2 on lclkb); 3 fF of wire on q, as there, and a logic input.
* Writes trip.dat: time, vid = V(inp) - V(inn), clk, q. sweeps/yield_post.py trip reads each
* decision (vid at clk's mid-rise, q before the next rise) and prints the trip point of each
* ramp, their mean and difference, and the latch's offset as sa_latch_model adds it (minus
* the trip point: q = 1 when vid + voff > 0).

Vdd vdd 0 {vdd}
Vclks clks 0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
Xbclk clk clks vdd 0 sg13g2_buf_2

* ramp: decisions at 0.25 us + k 0.5 us; -10 mV at the first, +10 mV at 25.25 us, +9.8 mV at
* 25.75 us, -9.8 mV at the last (50.25 us); each side carries half of vid
Vinp inp 0 pwl(0 0.595 0.25u 0.595 25.25u 0.605 25.75u 0.6049 50.25u 0.5951 50.8u 0.5951)
Vinn inn 0 pwl(0 0.605 0.25u 0.605 25.25u 0.595 25.75u 0.5951 50.25u 0.6049 50.8u 0.6049)

Xlat vdd 0 inp inn clk q sa_latch
Cq q 0 8f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save inp inn clk q
* max step 5 ns: at 25 ns, 3 of 100 mismatch runs stopped at a clock edge (timestep too small
* in the clock buffer)
tran 0.2n 50.8u 0 5n
let vid = v(inp) - v(inn)
let vclk = v(clk)
let vq = v(q)
wrdata trip.dat vid vclk vq
.endc
.end
