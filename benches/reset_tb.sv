// =============================================================================
// reset_tb.sv  Unknown outputs of the counter during and after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int WINDOW  = 400;
    localparam int RELEASE = 2000;
    localparam int SAMPLES = 2800;
    localparam int LISTED  = 5;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // In the running case clk and osc toggle from time zero. In the still case
    // both stay low through reset, and only clk starts after the release.
    logic clk_running = 1'b0;
    logic osc_running = 1'b0;
    logic clk_still   = 1'b0;
    logic osc_still   = 1'b0;
    logic still_clock = 1'b0;
    logic rst_n;

    always #50   clk_running = ~clk_running;
    always #2000 osc_running = ~osc_running;
    always #50   if (still_clock) clk_still = ~clk_still;

    // rst_n falls from x in the nonblocking region of time zero, after every
    // flop waits on its edge, so the reset does not hang on the order in
    // which the simulator starts its processes.
    initial begin
        rst_n <= 1'b0;
        #(RELEASE + 25) rst_n = 1'b1;
        #500 still_clock = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Counters
    // -------------------------------------------------------------------------

    logic [15:0] count_running;
    logic        valid_running;
    logic        stall_running;
    logic [15:0] count_still;
    logic        valid_still;
    logic        stall_still;

    tsense_counter #(.WINDOW(WINDOW)) running (
        .clk   (clk_running),
        .rst_n (rst_n),
        .osc   (osc_running),
        .count (count_running),
        .valid (valid_running),
        .stall (stall_running)
    );

    tsense_counter #(.WINDOW(WINDOW)) still (
        .clk   (clk_still),
        .rst_n (rst_n),
        .osc   (osc_still),
        .count (count_still),
        .valid (valid_still),
        .stall (stall_still)
    );

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------

    // Every output bit is sampled each 50 ns from 75 ns, after the first clk
    // edge and midway between clk edges, through three windows after the
    // release.
    int unknowns = 0;
    int samples  = 0;

    task automatic sample(input string name, input logic [17:0] outputs);
        int bits;

        bits = $countbits(outputs, 1'bx, 1'bz);
        samples++;
        if (bits != 0) begin
            if (unknowns < LISTED)
                $display("UNKNOWN %s at %0d ns: count %b valid %b stall %b", name, $time,
                         outputs[17:2], outputs[1], outputs[0]);
            unknowns += bits;
        end
    endtask

    initial begin
        #75;
        repeat (SAMPLES) begin
            sample(rst_n ? "running after release" : "running in reset",
                   {count_running, valid_running, stall_running});
            sample(rst_n ? "still after release" : "still in reset",
                   {count_still, valid_still, stall_still});
            #50;
        end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
