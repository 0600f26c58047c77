// =============================================================================
// tsense_counter.sv  Oscillator edge counter over a clock window
// =============================================================================

`timescale 1ns / 1ps

module tsense_counter #(
    parameter int WINDOW = 150000,
    parameter int STALL  = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    output logic [15:0] count,
    output logic        valid,
    output logic        stall
);

    localparam int QUIET_BITS = $clog2(STALL + 1);

    logic [2:0]            osc_sync;
    logic                  osc_rise;
    logic                  osc_toggle;
    logic [QUIET_BITS-1:0] quiet;
    logic                  stalled;
    logic [17:0]           window_count;
    logic                  window_end;
    logic [15:0]           edge_count;
    logic                  spoiled;
    logic [15:0]           held_count;
    logic                  held_spoiled;
    logic                  pending;
    logic                  verdict;
    logic                  bad;

    // Synchroniser and edge detector
    // The chain resets to ones, so the release of rst_n can never look like
    // a rising edge, whatever level osc has at that moment.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            osc_sync <= '1;
        else
            osc_sync <= {osc_sync[1:0], osc};

    assign osc_rise   = osc_sync[1] & ~osc_sync[2];
    assign osc_toggle = osc_sync[1] ^ osc_sync[2];

    // Stall detector
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            quiet <= '0;
        else if (osc_toggle)
            quiet <= '0;
        else if (!stalled)
            quiet <= quiet + 1'b1;

    assign stalled = (quiet == QUIET_BITS'(STALL));

    // Window and edge counters
    // An edge seen on the last cycle of a window closes that window, and the
    // next window starts from zero, so it is counted exactly once.
    assign window_end = (window_count == 18'(WINDOW - 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_count <= '0;
            edge_count   <= '0;
            spoiled      <= 1'b0;
        end else if (window_end) begin
            window_count <= '0;
            edge_count   <= '0;
            spoiled      <= 1'b0;
        end else begin
            window_count <= window_count + 18'd1;
            edge_count   <= edge_count + 16'(osc_rise);
            spoiled      <= spoiled | stalled;
        end

    // Held result and verdict
    // The verdict waits STALL cycles into the next window, because a stop in
    // the last STALL cycles of a window is seen only that late.
    assign verdict = pending && (window_count == 18'(STALL));
    assign bad     = held_spoiled | spoiled | stalled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held_count   <= '0;
            held_spoiled <= 1'b0;
            pending      <= 1'b0;
        end else if (window_end) begin
            held_count   <= edge_count + 16'(osc_rise);
            held_spoiled <= spoiled | stalled;
            pending      <= 1'b1;
        end else if (verdict) begin
            pending      <= 1'b0;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            valid <= 1'b0;
            stall <= 1'b0;
        end else begin
            if (verdict && !bad)
                count <= held_count;
            valid <= verdict & ~bad;
            stall <= verdict & bad;
        end

endmodule
