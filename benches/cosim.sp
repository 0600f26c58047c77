Cosimulation of tsense_counter with ideal stimulus
* =============================================================================
* cosim.sp  Counter in Icarus through d_cosim, ideal stimulus
* =============================================================================

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.param vlogic = 1.8
.param fclk   = 10meg
.param fosc   = 250k
.param window = 400
.param trst   = 1u
.param tstop  = {trst + 4.05*window/fclk}

vclk   clk_src 0 pulse(0 {vlogic} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk   clk_src clk_in 50
vrst   rst_in  0 pwl(0 0 {trst} 0 {trst + 1n} {vlogic})
vosc   osc_src 0 pulse(0 {vlogic} 0.3u 20n 20n {0.5/fosc - 20n} {1/fosc})
rosc   osc_src osc_in 50

* -----------------------------------------------------------------------------
* Counter
* -----------------------------------------------------------------------------

* Both thresholds sit at mid-rail, so a slow edge never reaches the counter
* as X. An X sampled from osc spreads through edge_count into count.
ain    [clk_in rst_in osc_in] [clk rst_n osc] to_logic
.model to_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2}

acount [clk rst_n osc]
+      [count15 count14 count13 count12 count11 count10 count9 count8
+       count7 count6 count5 count4 count3 count2 count1 count0 valid stall] counter
.model counter d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/rtl/tsense_counter_short.vvp"]

aout   [count15 count14 count13 count12 count11 count10 count9 count8
+       count7 count6 count5 count4 count3 count2 count1 count0 valid stall]
+      [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_out stall_out] to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}

.save v(valid_out) v(stall_out)
+     v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8)
+     v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

.tran 10n {tstop}

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.csparam expected = {fosc*window/fclk}

.control
set num_threads=1
run

* Read the code half a clock cycle into the last strobe, where it is settled.
meas tran valid_time when v(valid_out)=0.9 rise=last
let sample_time = valid_time + 50n
let code = (v(c0) gt 0.9) + 2*(v(c1) gt 0.9) + 4*(v(c2) gt 0.9) + 8*(v(c3) gt 0.9)
+        + 16*(v(c4) gt 0.9) + 32*(v(c5) gt 0.9) + 64*(v(c6) gt 0.9)
+        + 128*(v(c7) gt 0.9) + 256*(v(c8) gt 0.9) + 512*(v(c9) gt 0.9)
+        + 1024*(v(c10) gt 0.9) + 2048*(v(c11) gt 0.9) + 4096*(v(c12) gt 0.9)
+        + 8192*(v(c13) gt 0.9) + 16384*(v(c14) gt 0.9) + 32768*(v(c15) gt 0.9)
meas tran count find code at=$&sample_time
let count_error_lsb = abs(count - expected)

echo "count = $&count"
echo "expected = $&expected"
echo "count_error_lsb = $&count_error_lsb"
.endc

.end
