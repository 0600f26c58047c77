// =============================================================================
// counter_tb.sv  Self-checking counter bench around the model
// =============================================================================

`timescale 1ns / 1fs

module counter_tb;

    localparam int  WINDOW     = 150000;
    localparam int  SHORT      = 400;
    localparam int  PERIOD     = 20;
    localparam int  LATE       = 256;
    localparam real TRIM_LIMIT = 2.0;
    localparam real ODD_CLOCK  = 9.973e6;

    real temps [9] = '{-40.0, -24.375, -8.75, 6.875, 22.5, 38.125, 53.75, 69.375, 85.0};

    // -------------------------------------------------------------------------
    // Clock, model and counters
    // -------------------------------------------------------------------------

    real  half_period = 50.0;
    logic clk         = 1'b0;

    always #(half_period) clk = ~clk;

    real         temp_c = 27.0;
    logic        power  = 1'b1;
    logic        osc;
    real         freq_hz;
    logic        rst_n  = 1'b0;
    logic [15:0] count;
    logic        valid;
    logic        stall;

    tsense_model model (
        .temp_c  (temp_c),
        .power   (power),
        .osc     (osc),
        .freq_hz (freq_hz)
    );

    tsense_counter #(.WINDOW(WINDOW)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .osc   (osc),
        .count (count),
        .valid (valid),
        .stall (stall)
    );

    // The boundary case needs edges placed to the clk cycle, so this counter
    // runs on a square wave from the bench and a short window.
    int          bench_cycle    = 0;
    logic        bench_osc      = 1'b0;
    logic        boundary_rst_n = 1'b0;
    logic [15:0] boundary_count;
    logic        boundary_valid;
    logic        boundary_stall;

    always @(posedge clk) begin
        bench_osc <= #1 (bench_cycle % PERIOD) < PERIOD / 2;
        bench_cycle++;
    end

    tsense_counter #(.WINDOW(SHORT)) boundary (
        .clk   (clk),
        .rst_n (boundary_rst_n),
        .osc   (bench_osc),
        .count (boundary_count),
        .valid (boundary_valid),
        .stall (boundary_stall)
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int    failures  = 0;
    int    checks    = 0;
    string case_name = "start";

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    function automatic real clk_hz();
        return 1.0e9 / (2.0 * half_period);
    endfunction

    // -------------------------------------------------------------------------
    // Window bookkeeping
    // -------------------------------------------------------------------------

    // Window k holds the clk edges k*WINDOW to k*WINDOW + WINDOW - 1 after the
    // release of rst_n. It is clean when the model's oscillator runs at every
    // one of them. The synchroniser shifts a window three cycles back in osc
    // time, so every rail event of the cases lies well clear of a boundary.
    real power_rise = 0.0;
    int  cycle;
    bit  clean;
    int  window_index[$];
    bit  window_clean[$];
    real window_expected[$];
    int  window_last[$];
    int  verdicts;
    int  last_count;
    real last_expected;
    int  shown_count;

    function automatic bit running();
        return power === 1'b1 && $realtime - power_rise >= model.T_START * 1.0e9;
    endfunction

    task automatic drop_window;
        void'(window_index.pop_front());
        void'(window_clean.pop_front());
        void'(window_expected.pop_front());
        void'(window_last.pop_front());
    endtask

    always @(posedge clk)
        if (!rst_n) begin
            cycle = 0;
            window_index.delete();
            window_clean.delete();
            window_expected.delete();
            window_last.delete();
        end else begin
            if (cycle % WINDOW == 0)
                clean = 1'b1;
            clean &= running();
            if (cycle % WINDOW == WINDOW - 1) begin
                window_index.push_back(cycle / WINDOW);
                window_clean.push_back(clean);
                window_expected.push_back(freq_hz * WINDOW / clk_hz());
                window_last.push_back(cycle);
            end
            if (window_last.size() > 0 && cycle - window_last[0] > LATE) begin
                check(1'b0, $sformatf("window %0d got neither valid nor stall", window_index[0]));
                drop_window();
            end
            cycle++;
        end

    // Every valid or stall strobe judges the oldest window that has ended.
    task automatic judge;
        int  index;
        bit  was_clean;
        real expected;

        verdicts++;
        if ($countbits({count, valid, stall}, 1'bx, 1'bz) != 0) begin
            check(1'b0, "count, valid or stall unknown at a strobe");
            return;
        end
        check(!(valid && stall), "valid and stall asserted together");
        if (window_index.size() == 0) begin
            check(1'b0, "a strobe with no window ended");
            return;
        end

        index     = window_index[0];
        was_clean = window_clean[0];
        expected  = window_expected[0];
        drop_window();

        if (valid) begin
            check(was_clean, $sformatf("window %0d marked valid with count %0d, though the oscillator stopped in it",
                                       index, count));
            if (was_clean)
                check(count >= expected - 1.0 && count <= expected + 1.0,
                      $sformatf("window %0d count %0d, expected %.3f", index, count, expected));
            last_count    = count;
            last_expected = expected;
            shown_count   = count;
        end else begin
            check(!was_clean, $sformatf("window %0d marked stalled, though the oscillator ran through it", index));
            check(count == shown_count, $sformatf("window %0d stalled and changed count from %0d to %0d", index,
                                                   shown_count, count));
        end
    endtask

    always @(negedge clk)
        if (rst_n === 1'b1 && (valid !== 1'b0 || stall !== 1'b0))
            judge();

    // -------------------------------------------------------------------------
    // Sequencing
    // -------------------------------------------------------------------------

    task automatic release_reset;
        @(negedge clk) rst_n = 1'b0;
        repeat (4) @(negedge clk);
        verdicts    = 0;
        shown_count = 0;
        rst_n       = 1'b1;
    endtask

    task automatic hold_reset;
        @(negedge clk) rst_n = 1'b0;
    endtask

    // Waits for target strobes since the release, at most windows windows.
    task automatic wait_strobes(input int target, input int windows);
        int limit;

        limit = windows * WINDOW + LATE;
        while (verdicts < target && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        @(negedge clk);
        check(verdicts == target, $sformatf("%0d strobes after %0d windows, %0d expected", verdicts, windows, target));
    endtask

    task automatic set_power(input logic level);
        if (level === 1'b1 && power !== 1'b1)
            power_rise = $realtime;
        power = level;
    endtask

    // Time in ns from now to clk edge number edge after the release, which
    // lies half a clk period after it.
    function automatic real until_edge(input int edge_number, input real release_time);
        return release_time + half_period + edge_number * 2.0 * half_period - $realtime;
    endfunction

    // -------------------------------------------------------------------------
    // Temperature sweep and trim
    // -------------------------------------------------------------------------

    int  counts [9];
    real ideal  [9];
    bit  have_count [9];

    task automatic sweep;
        for (int i = 0; i < 9; i++) begin
            case_name = $sformatf("temperature %.3f C", temps[i]);
            temp_c    = temps[i];
            #20000;
            release_reset();
            last_count = -1;
            wait_strobes(1, 1);
            have_count[i] = last_count >= 0;
            counts[i]     = last_count;
            ideal[i]      = last_expected;
            $display("%-26s count %6d  expected %10.3f", case_name, counts[i], ideal[i]);
        end
        hold_reset();
    endtask

    task automatic trim;
        real gain;
        real offset;
        real reading;
        real model_reading;
        real lsb;

        case_name = "two-point trim";
        foreach (have_count[i])
            if (!have_count[i]) begin
                check(1'b0, $sformatf("no count at %.3f C", temps[i]));
                return;
            end
        if (counts[8] == counts[0]) begin
            check(1'b0, "equal counts at both trim points");
            return;
        end

        gain   = (temps[8] - temps[0]) / (counts[8] - counts[0]);
        offset = temps[0] - gain * counts[0];
        lsb    = gain < 0.0 ? -gain : gain;
        for (int i = 1; i < 8; i++) begin
            reading       = offset + gain * counts[i];
            model_reading = offset + gain * ideal[i];
            $display("%-26s reading %8.3f C  model %8.3f C", $sformatf("trim at %.3f C", temps[i]),
                     reading, model_reading);
            check(reading - model_reading <= lsb && model_reading - reading <= lsb,
                  $sformatf("reading %.3f C against the model's %.3f C at %.3f C", reading, model_reading, temps[i]));
            check(reading - temps[i] <= TRIM_LIMIT && temps[i] - reading <= TRIM_LIMIT,
                  $sformatf("reading %.3f C at %.3f C", reading, temps[i]));
        end
    endtask

    // -------------------------------------------------------------------------
    // Clock that is no multiple of the oscillator
    // -------------------------------------------------------------------------

    task automatic odd_clock;
        hold_reset();
        half_period = 1.0e9 / (2.0 * ODD_CLOCK);
        foreach (temps[i])
            if (i == 0 || i == 4 || i == 8) begin
                case_name = $sformatf("clock %.3f MHz at %.3f C", ODD_CLOCK * 1.0e-6, temps[i]);
                temp_c    = temps[i];
                #20000;
                release_reset();
                wait_strobes(2, 2);
            end
        hold_reset();
        half_period = 50.0;
        temp_c      = 27.0;
    endtask

    // -------------------------------------------------------------------------
    // Boundary case
    // -------------------------------------------------------------------------

    // The bench oscillator gives exactly SHORT / PERIOD rising edges in every
    // window, wherever the boundary falls. The release is stepped through
    // every phase, so one of them puts an edge on the last cycle of a window
    // and another on the first. The first window can miss one edge, because
    // the synchroniser resets to ones.
    task automatic boundary_case;
        int limit;

        for (int phase = 0; phase < PERIOD; phase++) begin
            case_name = $sformatf("edge on a window boundary, phase %0d", phase);
            @(negedge clk) boundary_rst_n = 1'b0;
            do @(negedge clk); while (bench_cycle % PERIOD != phase);
            boundary_rst_n = 1'b1;

            for (int window = 0; window < 3; window++) begin
                limit = SHORT + LATE;
                do begin
                    @(negedge clk);
                    limit--;
                end while (boundary_valid !== 1'b1 && boundary_stall !== 1'b1 && limit > 0);
                check(boundary_valid === 1'b1 && boundary_stall === 1'b0,
                      $sformatf("window %0d: valid %b, stall %b", window, boundary_valid, boundary_stall));
                if (window == 0)
                    check(boundary_count == SHORT / PERIOD || boundary_count == SHORT / PERIOD - 1,
                          $sformatf("window 0 count %0d, expected %0d or one less", boundary_count, SHORT / PERIOD));
                else
                    check(boundary_count == SHORT / PERIOD,
                          $sformatf("window %0d count %0d, expected %0d", window, boundary_count, SHORT / PERIOD));
            end
        end
        @(negedge clk) boundary_rst_n = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Rail sequences
    // -------------------------------------------------------------------------

    // rst_n is released while the rail is off, and the oscillator starts at
    // a given clk edge after the release.
    task automatic rail_late(input string name, input int start_edge, input int strobes, input int windows);
        real release_time;

        case_name = name;
        hold_reset();
        set_power(1'b0);
        #1000;
        release_reset();
        release_time = $realtime;
        #(until_edge(start_edge, release_time) - model.T_START * 1.0e9);
        set_power(1'b1);
        wait_strobes(strobes, windows);
        hold_reset();
    endtask

    // The rail falls at a given clk edge after the release, while the counter
    // runs, and returns after off ns. rst_n stays high throughout.
    task automatic rail_cycled(input string name, input int fall_edge, input real off, input int strobes,
                               input int windows);
        real release_time;

        case_name = name;
        hold_reset();
        set_power(1'b1);
        #20000;
        release_reset();
        release_time = $realtime;
        #(until_edge(fall_edge, release_time));
        set_power(1'b0);
        #(off);
        set_power(1'b1);
        wait_strobes(strobes, windows);
        hold_reset();
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        sweep();
        trim();
        boundary_case();
        odd_clock();

        rail_late("oscillator up in the first window", WINDOW / 2, 3, 3);
        rail_late("oscillator up 30 cycles before the first window ends", WINDOW - 30, 2, 2);
        rail_late("oscillator up 30 cycles after the first window ends", WINDOW + 30, 3, 3);

        rail_cycled("rail off for 1 ms in the second window", WINDOW + WINDOW / 2, 1.0e6, 3, 3);
        rail_cycled("rail off 30 cycles before the second window ends", 2 * WINDOW - 30, 200.0e3, 4, 4);
        rail_cycled("rail off through the third window", 2 * WINDOW - WINDOW / 10, 17.0e6, 5, 5);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
