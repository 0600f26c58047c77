// =============================================================================
// model_tb.sv  Model frequency at the agreement temperatures
// =============================================================================

`timescale 1ns / 1fs

module model_tb;

    // Agreement temperatures
    parameter real TEMP_COLD = -40.0;
    parameter real TEMP_ROOM = 27.0;
    parameter real TEMP_HOT  = 85.0;
    parameter int  PERIODS   = 8;

    real  temp_c;
    logic power;
    logic osc;
    real  freq_hz;

    tsense_model model (
        .temp_c  (temp_c),
        .power   (power),
        .osc     (osc),
        .freq_hz (freq_hz)
    );

    // Fitted parameters, written by the model bench
`ifdef MODEL_PARAMETERS
    `include "parameters.vh"
`endif

    // Frequency from the osc edges, over whole periods after the start-up
    real     temps[3];
    realtime first;

    initial begin
        temps = '{TEMP_COLD, TEMP_ROOM, TEMP_HOT};
        power = 1'b0;
        foreach (temps[index]) begin
            temp_c = temps[index];
            power  = 1'b1;
            @(posedge osc);
            @(posedge osc);
            first = $realtime;
            repeat (PERIODS) @(posedge osc);
            $display("model %0.4f %0.9e %0.9e", temp_c,
                     PERIODS / (($realtime - first) * 1.0e-9), freq_hz);
            power = 1'b0;
            #1000;
        end
        $finish;
    end

endmodule
