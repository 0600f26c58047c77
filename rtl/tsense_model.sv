// =============================================================================
// tsense_model.sv  Real-number model of the core and oscillator
// =============================================================================

`timescale 1ns / 1fs

module tsense_model #(
    // Core resistor R(T) about T0
    parameter real R0      = 26.9e3,
    parameter real R_TC1   = 1.6e-3,
    parameter real R_TC2   = 2.0e-6,

    // Legs as ratios of the core current, linear in T
    parameter real K_CHG   = 0.5,
    parameter real K_DIS   = 0.5,
    parameter real K_TILT  = 0.5,
    parameter real K_TC    = 0.0,

    // Threshold gap: vrefh - vrefl, less the tilt drop on R_t and its source
    parameter real V_REF   = 0.5,
    parameter real R_T0    = 85.1e3,
    parameter real R_T_TC1 = 1.6e-3,
    parameter real R_T_TC2 = 2.0e-6,

    // Timing capacitor and the charge each edge leaves on it
    parameter real C_RAMP  = 4.90e-12,
    parameter real Q_RISE  = 0.0,
    parameter real Q_FALL  = 0.0,

    // Comparator edge delays, quadratic in T
    parameter real T_RISE  = 5.0e-9,
    parameter real T_FALL  = 5.0e-9,
    parameter real T_D_TC1 = 0.0,
    parameter real T_D_TC2 = 0.0,

    // Start-up from the rise of the supply
    parameter real T_START = 15.0e-6
) (
    input  real  temp_c,
    input  logic power,
    output logic osc,
    output real  freq_hz
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real T0        = 300.15;
    localparam real LN8       = 2.0794415416798357;

    real kelvin, dt, vt;
    real r_core, i_core;
    real i_chg, i_dis, i_tilt;
    real r_tilt, gap;
    real slope_chg, slope_dis;
    real delay_scale, t_rise, t_fall;
    real t_charge, t_discharge, period;

    // Core and legs
    always @* begin
        kelvin = temp_c + 273.15;
        dt     = kelvin - T0;
        vt     = BOLTZMANN * kelvin / CHARGE;

        r_core = R0 * (1.0 + R_TC1 * dt + R_TC2 * dt * dt);
        i_core = vt * LN8 / r_core;

        i_chg  = K_CHG  * (1.0 + K_TC * dt) * i_core;
        i_dis  = K_DIS  * (1.0 + K_TC * dt) * i_core;
        i_tilt = K_TILT * (1.0 + K_TC * dt) * i_core;

        r_tilt = R_T0 * (1.0 + R_T_TC1 * dt + R_T_TC2 * dt * dt);
        gap    = V_REF - i_tilt * r_tilt;

        slope_chg = i_chg / C_RAMP;
        slope_dis = i_dis / C_RAMP;

        delay_scale = 1.0 + T_D_TC1 * dt + T_D_TC2 * dt * dt;
        t_rise = T_RISE * delay_scale;
        t_fall = T_FALL * delay_scale;

        // Each ramp runs past its threshold for one comparator delay, so the
        // next ramp starts that far beyond the other threshold. The charge
        // that each edge leaves on the capacitor moves the start the same way.
        t_charge    = (gap + slope_dis * t_fall - Q_FALL / C_RAMP) / slope_chg + t_rise;
        t_discharge = (gap + slope_chg * t_rise + Q_RISE / C_RAMP) / slope_dis + t_fall;
        period      = t_charge + t_discharge;
        freq_hz     = 1.0 / period;
    end

    // Oscillator
    // osc is high while the capacitor charges, as the level shifter inverts
    // sel. It stops low as soon as power falls, and starts T_START after
    // power rises.
    always begin : run
        osc = 1'b0;
        wait (power === 1'b1);
        #(T_START * 1.0e9);
        while (power === 1'b1) begin
            osc = 1'b1;
            #(t_charge * 1.0e9);
            osc = 1'b0;
            #(t_discharge * 1.0e9);
        end
    end

    always @(negedge power)
        disable run;

endmodule
