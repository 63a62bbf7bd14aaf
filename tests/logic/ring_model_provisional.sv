// Gated ring, provisional model
`timescale 1ns/1ps

module lazuli_gate_ring_model #(
    parameter real    F0_MHZ        = 30.0,
    parameter real    TRIM_EXPONENT = 0.852,
    parameter real    JITTER_PS     = 0.0,
    parameter integer SEED          = 1
) (
    input  logic       gate,
    input  logic       run,
    input  logic [5:0] trim,
    output logic [6:0] ph
);

    // Count progress in transition intervals
    // A trim or gate change in the middle of an interval then keeps the ring's phase.
    real    progress;
    real    interval_length;
    real    rate_per_ns;
    real    wait_ns;
    real    started_ns;
    integer stage;
    integer seed_state;
    logic   expired;

    function automatic real rate_at(input logic [5:0] code);
        return 14.0 * F0_MHZ * 1.0e-3 * ((20.0 + code) / 20.0) ** TRIM_EXPONENT;
    endfunction

    // Draw the length of the next interval
    function automatic real next_length();
        integer jitter_fs;
        if (JITTER_PS <= 0.0) return 1.0;
        jitter_fs = $dist_normal(seed_state, 0, $rtoi(JITTER_PS * 1000.0));
        return 1.0 + jitter_fs * 1.0e-6 * rate_at(trim);
    endfunction

    initial begin
        ph              = '0;
        stage           = 0;
        progress        = 0.0;
        seed_state      = SEED;
        interval_length = next_length();
    end

    // Advance one transition at a time while gate or run is high
    always begin
        if (!(gate || run)) begin
            @(posedge gate or posedge run);
        end else begin
            rate_per_ns = rate_at(trim);
            wait_ns     = (interval_length - progress) / rate_per_ns;
            expired     = 1'b0;
            started_ns  = $realtime;
            fork : wait_for_edge
                begin
                    #(wait_ns);
                    expired = 1'b1;
                end
                @(gate or run or trim);
            join_any
            disable wait_for_edge;
            if (expired) begin
                ph[stage]       = ~ph[stage];
                stage           = (stage + 1) % 7;
                progress        = 0.0;
                interval_length = next_length();
            end else begin
                progress = progress + ($realtime - started_ns) * rate_per_ns;
            end
        end
    end

endmodule
