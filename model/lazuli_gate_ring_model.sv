// Gated ring oscillator, real-number model
`timescale 1ns/1fs

module lazuli_gate_ring_model #(
    parameter real    F0_MHZ        = 30.0,
    parameter real    TRIM_EXPONENT = 0.852,
    parameter integer KNEE_TRIM     = 63,
    parameter real    KNEE_EXPONENT = 0.852,
    parameter real    JITTER_PS     = 0.0,
    parameter integer SEED          = 1,
    parameter real    GATED_GAIN    = 1.0,
    parameter real    FALL_DELAY_NS = 0.0,
    parameter real    START_LOSS_PS = 0.0
) (
    input  logic       gate,
    input  logic       run,
    input  logic [5:0] trim,
    output logic [6:0] ph
);

    localparam integer STAGES = 7;
    localparam real    BASE   = 20.0;

    logic   enabled;
    integer seed;
    integer stage;
    real    progress;
    real    interval;
    real    started;
    real    floor_progress;
    logic   fired;
    logic [6:0] node;

    assign enabled = (gate === 1'b1) || (run === 1'b1);

    // Pass each stage node to its phase, the falling edges FALL_DELAY_NS late
    // Each bit has its own delay, because a delayed vector waits for all its bits to settle.
    for (genvar bit_index = 0; bit_index < STAGES; bit_index++) begin : phases
        assign #(0.0, FALL_DELAY_NS) ph[bit_index] = node[bit_index];
    end

    // Transitions per ns at a trim code, free running or gated
    // Above KNEE_TRIM the rate follows the units to KNEE_EXPONENT instead.
    function automatic real rate(input logic [5:0] code, input logic gated);
        real free;
        real lower;
        real upper;
        lower = (code > KNEE_TRIM) ? real'(KNEE_TRIM) : real'(code);
        upper = (code > KNEE_TRIM) ? real'(code) : real'(KNEE_TRIM);
        free  = 14.0e-3 * F0_MHZ * ((BASE + lower) / BASE) ** TRIM_EXPONENT
              * ((BASE + upper) / (BASE + real'(KNEE_TRIM))) ** KNEE_EXPONENT;
        return gated ? free * GATED_GAIN : free;
    endfunction

    // Time to the next transition, with the jitter of this one
    // The jitter is drawn per transition, so the phase error walks at random.
    function automatic real next_interval();
        real jitter;
        jitter = 1.0e-9 * JITTER_PS * real'($dist_normal(seed, 0, 1000000));
        return 1.0 / rate(trim, run !== 1'b1) + jitter;
    endfunction

    // Move on to the next stage
    task automatic advance();
        node[stage] = ~node[stage];
        stage     = (stage + 1) % STAGES;
        progress  = progress - 1.0;
        interval  = next_interval();
    endtask

    // Run while gate or run is high, freeze otherwise
    // A new start loses START_LOSS_PS of the pulse, but never more than the pulse,
    // so a pulse narrower than the loss leaves the ring where it stood.
    initial begin
        seed     = SEED;
        stage    = 0;
        progress = 0.0;
        node     = 7'b0101010;
        interval = 1.0 / rate(6'd0, 1'b0);
        forever begin
            wait (enabled === 1'b1);
            interval       = next_interval();
            floor_progress = progress;
            progress       = progress - 1.0e-3 * START_LOSS_PS / interval;
            while (progress >= 1.0) advance();
            while (enabled === 1'b1) begin
                started = $realtime;
                fork : running
                    begin
                        #((1.0 - progress) * interval);
                        fired = 1'b1;
                        disable running;
                    end
                    begin
                        @(negedge enabled or trim or run);
                        fired = 1'b0;
                        disable running;
                    end
                join
                if (fired) begin
                    progress = 1.0;
                    advance();
                    floor_progress = -1.0;
                end else begin
                    progress = progress + ($realtime - started) / interval;
                    if (progress >= 1.0) advance();
                    interval = next_interval();
                end
            end
            if (progress < floor_progress) progress = floor_progress;
        end
    end

endmodule
