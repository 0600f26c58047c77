// =============================================================================
// model_tb.sv  Model frequency at the agreement temperatures
// =============================================================================

`timescale 1ns / 1fs

module model_tb;

    parameter real LN_N    = 2.10493;
    parameter real R0      = 26870.4;
    parameter real R1      = 12.4002;
    parameter real R2      = 0.0297997;
    parameter real K_CHG0  = 0.50005;
    parameter real K_CHG1  = 1.05378e-05;
    parameter real K_CHG2  = 3.2347e-08;
    parameter real K_DIS0  = 0.500017;
    parameter real K_DIS1  = 1.06126e-05;
    parameter real K_DIS2  = 3.16832e-08;
    parameter real K_TILT0 = 0.500022;
    parameter real K_TILT1 = 1.06071e-05;
    parameter real K_TILT2 = 3.17696e-08;
    parameter real V_REF   = 0.5;
    parameter real R_T0    = 85054.4;
    parameter real R_T1    = 38.3333;
    parameter real R_T2    = 0.0922896;
    parameter real C0      = 4.9465e-12;
    parameter real C1      = 2.0344e-17;
    parameter real T_RISE0 = 1.56906e-08;
    parameter real T_RISE1 = -6.86851e-12;
    parameter real T_RISE2 = 1.64028e-13;
    parameter real T_FALL0 = 8.01648e-09;
    parameter real T_FALL1 = 1.71108e-11;
    parameter real T_FALL2 = 8.57721e-14;
    parameter real Q_RISE0 = -1.61673e-14;
    parameter real Q_RISE1 = -4.13316e-18;
    parameter real Q_RISE2 = -4.93473e-20;
    parameter real Q_FALL0 = 3.2204e-15;
    parameter real Q_FALL1 = 1.73135e-17;
    parameter real Q_FALL2 = 2.71704e-20;

    // Agreement temperatures
    parameter real TEMP_COLD = -40.0;
    parameter real TEMP_ROOM = 27.0;
    parameter real TEMP_HOT  = 85.0;
    parameter int  PERIODS   = 8;

    real  temp_c;
    logic power;
    logic osc;
    real  freq_hz;

    tsense_model #(
        .LN_N(LN_N), .R0(R0), .R1(R1), .R2(R2),
        .K_CHG0(K_CHG0), .K_CHG1(K_CHG1), .K_CHG2(K_CHG2),
        .K_DIS0(K_DIS0), .K_DIS1(K_DIS1), .K_DIS2(K_DIS2),
        .K_TILT0(K_TILT0), .K_TILT1(K_TILT1), .K_TILT2(K_TILT2),
        .V_REF(V_REF), .R_T0(R_T0), .R_T1(R_T1), .R_T2(R_T2),
        .C0(C0), .C1(C1),
        .T_RISE0(T_RISE0), .T_RISE1(T_RISE1), .T_RISE2(T_RISE2),
        .T_FALL0(T_FALL0), .T_FALL1(T_FALL1), .T_FALL2(T_FALL2),
        .Q_RISE0(Q_RISE0), .Q_RISE1(Q_RISE1), .Q_RISE2(Q_RISE2),
        .Q_FALL0(Q_FALL0), .Q_FALL1(Q_FALL1), .Q_FALL2(Q_FALL2)
    ) model (
        .temp_c  (temp_c),
        .power   (power),
        .osc     (osc),
        .freq_hz (freq_hz)
    );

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
