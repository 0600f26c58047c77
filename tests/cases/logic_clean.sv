// =============================================================================
// logic_clean.sv  Bench that prints one result and ends
// =============================================================================

module logic_clean;
    initial begin
        $display("samples = 3");
        $display("reset_unknowns = 2");
        $finish;
    end
endmodule
