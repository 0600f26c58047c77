// =============================================================================
// transfer_tb.sv  Model and counter across the temperature range
// =============================================================================

`timescale 1ns / 1fs

module transfer_tb;

    parameter real TEMP_LOW  = -40.0;
    parameter real TEMP_HIGH = 85.0;
    parameter real TEMP_STEP = 1.0;
    parameter int  WINDOW    = 150000;

    // 10 MHz chip clock
    localparam real CLOCK_NS = 100.0;

    real         temp_c;
    logic        power;
    logic        osc;
    real         freq_hz;
    logic        clk;
    logic        rst_n;
    logic [15:0] count;
    logic        valid;

    tsense_model model (
        .temp_c  (temp_c),
        .power   (power),
        .osc     (osc),
        .freq_hz (freq_hz)
    );

`ifdef MODEL_PARAMETERS
    `include "parameters.vh"
`endif

    tsense_counter #(.WINDOW(WINDOW)) counter (
        .clk   (clk),
        .rst_n (rst_n),
        .osc   (osc),
        .count (count),
        .valid (valid)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // One window at each temperature
    // The temperature moves on each valid strobe, so every window after the
    // first runs at one temperature, apart from the osc half period in flight.
    real freq_low, freq_high, slope;

    initial begin
        power  = 1'b1;
        rst_n  = 1'b0;
        temp_c = TEMP_LOW;
        #30000;
        @(negedge clk) rst_n = 1'b1;
        @(posedge valid);

        for (real temp = TEMP_LOW; temp <= TEMP_HIGH + 1.0e-9; temp += TEMP_STEP) begin
            // local slope of the frequency, for the resolution
            temp_c = temp + 0.5;
            #1 freq_high = freq_hz;
            temp_c = temp - 0.5;
            #1 freq_low = freq_hz;
            temp_c = temp;
            slope = freq_high - freq_low;

            @(posedge valid);
            @(negedge clk);
            $display("transfer %0.3f %0d %0.9e %0.9e", temp, count, freq_hz, slope);
        end
        $finish;
    end

endmodule
