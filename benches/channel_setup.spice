* ------------------------------------------------------------------
* channel_setup.spice    clock, reset, channel and loads
* ------------------------------------------------------------------
* Each channel deck adds its own supply, which ramps from 0 V in 20 us,
* and its sensor steps. rst_n rises 1 us after VDD passes 1.62 V, the low
* end of its range; the sensor steps are placed for the latest release,
* at slow_cold. The decks take a 50 ns step ceiling, because the
* excitation, clock and logic edges set the time steps. The ripple deck
* sets its own ceiling.
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice
.model sam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sam_ctrl.vvp"]

.param ramp    = 20u
.param release = {ramp * 1.62 / vdd + 1u}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
rrst    rst_src rst_n 1k

* ------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------
xdut    vdd 0 clk rst_n exp exn sens out vcm cal_done samsync
cout    out 0 10p
cvcm    vcm 0 10p
