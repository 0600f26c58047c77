// =============================================================================
// tsense_model.sv  Real-number model of the core and oscillator
// =============================================================================

`timescale 1ns / 1fs

// Every coefficient is a polynomial in dt = T - 300.15 K. The defaults are
// the fit of the model bench at tt (signoff sim signoff/tsense.toml model
// --corner tt), which replaces all but T_START at its own corner. T_START
// is the start-up time of the startup bench at tt, rounded up.
module tsense_model #(
    // Core: I = VT ln(N) / R(T)
    parameter real LN_N      = 2.10493,
    parameter real R0        = 26870.4,
    parameter real R1        = 12.4002,
    parameter real R2        = 0.0297997,

    // Legs as ratios of the core current
    parameter real K_CHG0    = 0.50005,
    parameter real K_CHG1    = 1.05378e-05,
    parameter real K_CHG2    = 3.2347e-08,
    parameter real K_DIS0    = 0.500017,
    parameter real K_DIS1    = 1.06126e-05,
    parameter real K_DIS2    = 3.16832e-08,
    parameter real K_TILT0   = 0.500022,
    parameter real K_TILT1   = 1.06071e-05,
    parameter real K_TILT2   = 3.17696e-08,

    // Threshold gap: vrefh - vrefl, less the tilt drop on R_t and its source
    parameter real V_REF     = 0.5,
    parameter real R_T0      = 85054.4,
    parameter real R_T1      = 38.3333,
    parameter real R_T2      = 0.0922896,

    // Timing capacitor
    parameter real C0        = 4.9465e-12,
    parameter real C1        = 2.0344e-17,

    // Comparator delays and the charge that each edge leaves on vcap
    parameter real T_RISE0   = 1.56906e-08,
    parameter real T_RISE1   = -6.86851e-12,
    parameter real T_RISE2   = 1.64028e-13,
    parameter real T_FALL0   = 8.01648e-09,
    parameter real T_FALL1   = 1.71108e-11,
    parameter real T_FALL2   = 8.57721e-14,
    parameter real Q_RISE0   = -1.61673e-14,
    parameter real Q_RISE1   = -4.13316e-18,
    parameter real Q_RISE2   = -4.93473e-20,
    parameter real Q_FALL0   = 3.2204e-15,
    parameter real Q_FALL1   = 1.73135e-17,
    parameter real Q_FALL2   = 2.71704e-20,

    // Start-up after the rise of the analog rail
    parameter real T_START   = 15.0e-6
) (
    input  real  temp_c,
    input  logic power,
    output logic osc,
    output real  freq_hz
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real T0        = 300.15;

    function automatic real poly(input real a0, input real a1, input real a2, input real x);
        return a0 + a1 * x + a2 * x * x;
    endfunction

    real kelvin, dt, vt;
    real r_core, i_core;
    real i_chg, i_dis, i_tilt;
    real r_tilt, gap, cap;
    real slope_chg, slope_dis;
    real t_rise, t_fall, q_rise, q_fall;
    real t_charge, t_discharge, period;

    // Core, legs and thresholds
    always @* begin
        kelvin = temp_c + 273.15;
        dt     = kelvin - T0;
        vt     = BOLTZMANN * kelvin / CHARGE;

        r_core = poly(R0, R1, R2, dt);
        i_core = vt * LN_N / r_core;

        i_chg  = poly(K_CHG0, K_CHG1, K_CHG2, dt) * i_core;
        i_dis  = poly(K_DIS0, K_DIS1, K_DIS2, dt) * i_core;
        i_tilt = poly(K_TILT0, K_TILT1, K_TILT2, dt) * i_core;

        r_tilt = poly(R_T0, R_T1, R_T2, dt);
        gap    = V_REF - i_tilt * r_tilt;

        cap       = C0 + C1 * dt;
        slope_chg = i_chg / cap;
        slope_dis = i_dis / cap;

        t_rise = poly(T_RISE0, T_RISE1, T_RISE2, dt);
        t_fall = poly(T_FALL0, T_FALL1, T_FALL2, dt);
        q_rise = poly(Q_RISE0, Q_RISE1, Q_RISE2, dt);
        q_fall = poly(Q_FALL0, Q_FALL1, Q_FALL2, dt);

        // Each ramp runs past its threshold for one comparator delay, and
        // the edge then leaves its charge on vcap, so the next ramp starts
        // that far beyond the other threshold.
        t_charge    = (gap + slope_dis * t_fall - q_fall / cap) / slope_chg + t_rise;
        t_discharge = (gap + slope_chg * t_rise + q_rise / cap) / slope_dis + t_fall;
        period      = t_charge + t_discharge;
        freq_hz     = 1.0 / period;
    end

    // Oscillator
    // osc is high while the capacitor charges, since the level shifter
    // inverts sel. It stops low as soon as power falls, and starts T_START
    // after power rises.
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
