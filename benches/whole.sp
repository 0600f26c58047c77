* tsense whole: macro with the counter in Icarus, three short windows
* =============================================================================
* whole.sp  Macro and counter, three short windows
* =============================================================================

* Reset is released halfway between clock edges, and early enough that the
* second and third windows, which are judged, start after the oscillator
* has settled. The run ends just after the third window's strobe.
.param tramp        = 1u
.param fclk         = 10meg
.param window       = 400
.param stall_cycles = 64
.param trst         = 4.05u
.param tstop        = {trst + (3*window + stall_cycles + 4)/fclk}

.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       pwl(0 0 {tramp} {vdd})

* Chip clock and reset, 1.8 V logic with real edges
vclk    clk_s   0       pulse(0 {vddl} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk    clk_s   clk_a   50
vrst    rst_a   0       pwl(0 0 {trst} 0 {trst + 2n} {vddl})

* Counter, with every bridge at mid-rail so that a slow edge is never X
ain     [clk_a rst_a osc] [clk rst_n osc_d] to_logic
.model  to_logic adc_bridge in_low={vddl/2} in_high={vddl/2}

acount  [clk rst_n osc_d]
+       [count15 count14 count13 count12 count11 count10 count9 count8
+        count7 count6 count5 count4 count3 count2 count1 count0 valid stall] counter
.model  counter d_cosim simulation="ivlng"
+       sim_args=["$ROOT/build/rtl/tsense_counter_short.vvp"]

aout    [count15 count14 count13 count12 count11 count10 count9 count8
+        count7 count6 count5 count4 count3 count2 count1 count0 valid stall]
+       [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_a stall_a] to_analog
.model  to_analog dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}

.csparam tstop = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc xdut.xcore.r8 xdut.xcore.e8 xdut.xcore.vgn clk_a rst_a valid_a c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 2n $&tstop
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata whole.txt osc proxy legs clk_a rst_a valid_a c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
