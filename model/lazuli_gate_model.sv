// Timed real-number model of the modulator loop
`timescale 1ns/1fs
`include "lazuli_gate_ring_model.sv"

module lazuli_gate_model #(
    // stimulus and record
    parameter real    TONE_DBFS       = -3.0,
    parameter integer TONE_BIN        = 65,
    parameter real    DC_FRACTION     = 0.0,
    parameter integer RECORD          = 32768,
    parameter integer SETTLE          = 256,
    parameter real    CLK2X_DUTY      = 0.5,

    // integrator at the comparator inputs (cp - cn), from the lag run
    parameter real    INPUT_SLOPE     = 0.0769,
    parameter real    UNIT_STEP_V     = -0.0385,
    parameter real    NRZ_UNIT_V      = -0.005,
    parameter real    LAG_NS          = 0.0,
    parameter real    DAC_DELAY_NS    = 0.0,
    parameter real    BIT_DELAY_NS    = 0.5,
    parameter real    WINDOW_OFFSET_NS = 0.0,

    // carrier and comparator, from the carrier run
    parameter real    CARRIER_PP_V    = 0.49,
    parameter real    CARRIER_MEAN_V  = 0.0,
    parameter real    APEX_NS         = 0.0,
    parameter real    RISE_10 = 0.5, RISE_30 = 0.5, RISE_50 = 0.5, RISE_70 = 0.5, RISE_90 = 0.5,
    parameter real    FALL_10 = 0.5, FALL_30 = 0.5, FALL_50 = 0.5, FALL_70 = 0.5, FALL_90 = 0.5,

    // ring, from the ring run
    parameter real    F0_MHZ          = 30.0,
    parameter real    TRIM_EXPONENT   = 0.852,
    parameter real    GATED_GAIN      = 1.0,
    parameter real    START_LOSS_PS   = 0.0,
    parameter real    JITTER_PS       = 0.0,
    parameter real    RESIDUAL_10 = 0.0, RESIDUAL_30 = 0.0, RESIDUAL_50 = 0.0,
    parameter real    RESIDUAL_70 = 0.0, RESIDUAL_90 = 0.0,
    parameter integer SEED            = 1
);

    localparam real PERIOD    = 10.0;
    localparam real HALF      = 5.0;
    localparam real FULL_PEAK = 0.2;
    localparam real PI        = 3.14159265358979;

    logic       clk2x;
    logic       rst_n;
    logic [6:0] ph;
    logic [6:0] dac;
    logic [2:0] code;
    logic [5:0] trim;
    logic       run;
    logic       clk;
    logic       clkq;
    logic       swap;
    logic       ready;
    logic       gate;

    lazuli_gate_logic logic_core (.*);

    lazuli_gate_ring_model #(
        .F0_MHZ        (F0_MHZ),
        .TRIM_EXPONENT (TRIM_EXPONENT),
        .JITTER_PS     (JITTER_PS),
        .SEED          (SEED),
        .GATED_GAIN    (GATED_GAIN),
        .START_LOSS_PS (START_LOSS_PS)
    ) ring (.gate, .run, .trim, .ph);

    // Bench clock and reset
    initial begin
        clk2x = 1'b0;
        rst_n = 1'b0;
        gate  = 1'b0;
        #(40.0 * PERIOD) rst_n = 1'b1;
    end

    always begin
        #(PERIOD / 2.0 * (1.0 - CLK2X_DUTY)) clk2x = 1'b1;
        #(PERIOD / 2.0 * CLK2X_DUTY) clk2x = 1'b0;
    end

    // Window edges as the logic makes them
    real clk_edge;
    real window_open;
    real window_close;

    initial begin
        window_open  = PERIOD / 4.0;
        window_close = 3.0 * PERIOD / 4.0;
    end

    always @(posedge clk) clk_edge = $realtime;
    always @(posedge clkq) window_open = $realtime - clk_edge;
    always @(negedge clkq) window_close = $realtime - clk_edge;

    // Input sample of each period
    // The input is averaged over the period, which is exact for its integral. It is
    // applied once ready rises, as the transistor bench applies its levels after the
    // calibration, so the integrator never winds up while the DAC holds mid-code.
    // Noise comes from a file of per-period samples made from the .noise spectrum.
    integer noise_file;
    real    noise_sample;
    real    amplitude;
    real    frequency;

    initial begin
        string path;
        noise_file = 0;
        if ($value$plusargs("noise=%s", path)) begin
            noise_file = $fopen(path, "r");
            if (noise_file == 0) begin
                $display("model: cannot open noise file %s", path);
                $finish(1);
            end
        end
        amplitude = FULL_PEAK * 10.0 ** (TONE_DBFS / 20.0);
        frequency = real'(TONE_BIN) / (real'(RECORD) * PERIOD);
    end

    function automatic real input_mean(input real from, input real to);
        real omega;
        omega = 2.0 * PI * frequency;
        if (TONE_DBFS < -200.0) return DC_FRACTION * FULL_PEAK;
        return DC_FRACTION * FULL_PEAK
             + amplitude * ($cos(omega * from) - $cos(omega * to)) / (omega * (to - from));
    endfunction

    // Carrier against the comparator reference, a triangle with its apex near T/2
    function automatic real carrier(input real t);
        real phase;
        phase = (t - HALF - APEX_NS) / PERIOD;
        phase = phase - $floor(phase + 0.5);
        return CARRIER_MEAN_V - CARRIER_PP_V / 2.0 + 2.0 * CARRIER_PP_V * (phase < 0.0 ? -phase : phase);
    endfunction

    // Comparator delay at a crossing level, from the table at 10 to 90 % duty
    function automatic real table_at(input real duty, input real v10, input real v30,
                                     input real v50, input real v70, input real v90);
        real x;
        x = (duty - 0.1) / 0.2;
        if (x < 0.0) x = 0.0;
        if (x > 4.0) x = 4.0;
        if (x < 1.0) return v10 + (v30 - v10) * x;
        if (x < 2.0) return v30 + (v50 - v30) * (x - 1.0);
        if (x < 3.0) return v50 + (v70 - v50) * (x - 2.0);
        return v70 + (v90 - v70) * (x - 3.0);
    endfunction

    function automatic real level_duty(input real t);
        return (carrier(t) - CARRIER_MEAN_V + CARRIER_PP_V / 2.0) / CARRIER_PP_V;
    endfunction

    // Loop state at the start of each period
    real    state;
    real    state_start;
    integer units;
    integer previous_units;
    real    slope;
    real    rz_from;
    real    rz_to;
    real    points [0:9];
    integer count;
    real    ring_rate;

    initial begin
        state          = CARRIER_MEAN_V;
        previous_units = 0;
    end

    // Signal at the comparator inputs, t ns into the period
    function automatic real signal_at(input real t);
        real rz;
        rz = 0.0;
        if (t > rz_to) rz = 1.0;
        else if (t > rz_from) rz = (t - rz_from) / (rz_to - rz_from);
        return state_start + slope * t + UNIT_STEP_V * real'(units) * rz
             + NRZ_UNIT_V * real'(t < BIT_DELAY_NS ? previous_units : units);
    endfunction

    function automatic real difference(input real t);
        return signal_at(t) - carrier(t);
    endfunction

    // Sort the breakpoints of the period
    task automatic add_point(input real t);
        if (t > 0.0 && t < PERIOD) begin
            points[count] = t;
            count = count + 1;
        end
    endtask

    task automatic sort_points();
        real held;
        for (int i = 1; i < count; i++)
            for (int j = i; j > 0 && points[j - 1] > points[j]; j--) begin
                held          = points[j];
                points[j]     = points[j - 1];
                points[j - 1] = held;
            end
    endtask

    // Ring transitions per ns at the present trim, gated
    function automatic real gated_rate();
        return 14.0e-3 * F0_MHZ * GATED_GAIN * ((20.0 + real'(trim)) / 20.0) ** TRIM_EXPONENT;
    endfunction

    // Pulse edges of one period, solved on the piecewise-linear signal and carrier
    // The pulse end moves by the ring's residual at that width, so the ring's
    // bend against duty reaches the loop as phase.
    real  pulse_start;
    logic above;

    task automatic edge_at(input real crossing);
        real duty;
        real at;
        real stretch;

        duty = level_duty(crossing);
        if (!above) begin
            pulse_start = clk_edge + crossing + table_at(duty, RISE_10, RISE_30, RISE_50, RISE_70, RISE_90);
            if (pulse_start < $realtime) pulse_start = $realtime;
            gate <= #(pulse_start - $realtime) 1'b1;
        end else begin
            at = clk_edge + crossing + table_at(duty, FALL_10, FALL_30, FALL_50, FALL_70, FALL_90);
            ring_rate = gated_rate();
            stretch = table_at((at - pulse_start) / PERIOD, RESIDUAL_10, RESIDUAL_30, RESIDUAL_50,
                               RESIDUAL_70, RESIDUAL_90) / ring_rate;
            at = at + stretch;
            if (at < pulse_start) at = pulse_start;
            if (at < $realtime) at = $realtime;
            gate <= #(at - $realtime) 1'b0;
        end
        above = !above;
    endtask

    task automatic solve_period();
        real d0;
        real d1;
        real t0;
        real t1;

        points[0] = 0.0;
        count = 1;
        add_point(BIT_DELAY_NS);
        add_point(rz_from);
        add_point(rz_to);
        add_point(HALF + APEX_NS);
        add_point(APEX_NS);
        add_point(PERIOD + APEX_NS);
        points[count] = PERIOD;
        count = count + 1;
        sort_points();

        for (int k = 0; k + 1 < count; k++) begin
            t0 = points[k];
            t1 = points[k + 1];
            if (t1 <= t0) continue;
            d0 = difference(t0 + 1.0e-9);
            if ((d0 > 0.0) != above) edge_at(t0);
            d1 = difference(t1 - 1.0e-9);
            if ((d1 > 0.0) != above) edge_at(t0 + (t1 - t0) * d0 / (d0 - d1));
        end
    endtask

    // Step the loop once a clock, just after the logic updates its bits
    // Each recorded line holds the code of the bits that this clock sends to the DAC
    // (the logic's code output one clock later) and the integrator state after their
    // charge, in codes, so that a DC run can correct its mean for the state's change.
    integer clocks;
    integer since_ready;
    integer written;
    integer code_file;

    initial begin
        string path;
        clocks      = 0;
        since_ready = 0;
        written     = 0;
        above       = 1'b0;
        if (!$value$plusargs("codes=%s", path)) path = "codes.txt";
        code_file = $fopen(path, "w");
        if (code_file == 0) begin
            $display("model: cannot write %s", path);
            $finish(1);
        end
    end

    always @(posedge clk) begin
        #(1.0e-3);
        units = 0;
        for (int i = 0; i < 7; i++) units = units + (dac[i] ? 1 : -1);
        noise_sample = 0.0;
        if (noise_file != 0) begin
            if ($fscanf(noise_file, "%f", noise_sample) != 1) begin
                $display("model: noise file ends at clock %0d", clocks);
                $finish(1);
            end
        end
        slope = INPUT_SLOPE * ((ready === 1'b1 ? input_mean(clk_edge, clk_edge + PERIOD) : 0.0) + noise_sample);
        rz_from = window_open + DAC_DELAY_NS + LAG_NS + WINDOW_OFFSET_NS;
        rz_to   = window_close + DAC_DELAY_NS + LAG_NS + WINDOW_OFFSET_NS;
        state_start = state;
        solve_period();
        state = state_start + slope * PERIOD + UNIT_STEP_V * real'(units);
        previous_units = units;
        clocks = clocks + 1;

        // record once the loop has settled
        if (ready === 1'b1) since_ready = since_ready + 1;
        if (since_ready > SETTLE) begin
            $fdisplay(code_file, "%0d %.6f", (units + 7) / 2, -state / (2.0 * UNIT_STEP_V));
            written = written + 1;
            if (written == RECORD) begin
                $fclose(code_file);
                $display("model: %0d codes written after %0d clocks, trim %0d", written, clocks, trim);
                $finish;
            end
        end
        if (clocks > 1000 && ready !== 1'b1) begin
            $display("model: ready never rose");
            $finish(1);
        end
    end

endmodule
