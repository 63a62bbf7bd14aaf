// Frequency-to-digital converter and clocks

module lazuli_gate_logic #(
    parameter logic [3:0] TRIM_RESET = 4'd6
) (
    input  logic       clk2x,
    input  logic       rst_n,
    input  logic [6:0] ph,
    output logic [6:0] dac,
    output logic [2:0] code,
    output logic [3:0] trim,
    output logic       run,
    output logic       clk,
    output logic       clkq,
    output logic       swap,
    output logic       ready
);

    logic       clk_div;
    logic       clkq_div;
    logic [1:0] reset_sync;
    logic       reset_done;
    logic [6:0] sample;
    logic [6:0] previous;
    logic [1:0] valid;
    logic [6:0] transitions;

    // The divider and swap have no reset, so the clocks, the carrier and the
    // DAC's 4/3 alternation run while rst_n is low. Any power-up state of
    // these toggles is valid; simulation starts them at zero.
`ifndef SYNTHESIS
    initial begin
        clk_div  = 1'b0;
        clkq_div = 1'b0;
        swap     = 1'b0;
    end
`endif

    // Divide clk2x by two
    always_ff @(posedge clk2x) clk_div <= ~clk_div;

    // Quadrature phase, half a clk2x period later
    always_ff @(negedge clk2x) clkq_div <= clk_div;

    assign clk  = clk_div;
    assign clkq = clkq_div;

    // Synchronise reset release to clk
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_done = reset_sync[1];

    // Sample the ring phases
    always_ff @(posedge clk_div or negedge reset_done) begin
        if (!reset_done) begin
            sample   <= '0;
            previous <= '0;
            valid    <= '0;
        end else begin
            sample   <= ph;
            previous <= sample;
            valid    <= {valid[0], 1'b1};
        end
    end

    // Exchange the RZ half-cells every clock
    always_ff @(posedge clk_div) swap <= ~swap;

    assign ready       = valid[1];
    assign transitions = sample ^ previous;

    // Hold mid-code (4 and 3 alternately) until both samples are ring data
    assign dac = ready ? transitions : (swap ? 7'b0001111 : 7'b0000111);

    // Count the transitions
    always_ff @(posedge clk_div or negedge reset_done) begin
        if (!reset_done) code <= 3'd0;
        else             code <= 3'(dac[0] + dac[1] + dac[2] + dac[3] + dac[4] + dac[5] + dac[6]);
    end

    // Fixed trim until the calibration is built
    assign trim = TRIM_RESET;
    assign run  = 1'b0;

endmodule
