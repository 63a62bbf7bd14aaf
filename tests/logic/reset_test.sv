// Reset test of the gate netlist
`timescale 1ns/1ps

module lazuli_gate_reset_test;

    localparam real    HALF_PERIOD_NS = 2.5;
    localparam real    RELEASE_NS     = 101.25;
    localparam integer SETTLE_CLOCKS  = 4;
    localparam integer CHECK_CLOCKS   = 60;

    logic       clk2x = 1'b0;
    logic       rst_n = 1'b0;
    logic       gate  = 1'b0;
    logic [6:0] ph;
    logic [6:0] dac;
    logic [2:0] code;
    logic [5:0] trim;
    logic       run;
    logic       clk;
    logic       clkq;
    logic       swap;
    logic       ready;
    logic [20:0] outputs;
    logic [20:0] unknown = '0;
    integer      count;

    lazuli_gate_logic logic_gates (
        .clk2x (clk2x),
        .rst_n (rst_n),
        .ph    (ph),
        .dac   (dac),
        .code  (code),
        .trim  (trim),
        .run   (run),
        .clk   (clk),
        .clkq  (clkq),
        .swap  (swap),
        .ready (ready)
    );

    lazuli_gate_ring_model #(.F0_MHZ(30.0)) ring (
        .gate (gate),
        .run  (run),
        .trim (trim),
        .ph   (ph)
    );

    assign outputs = {ready, swap, clkq, clk, run, trim, code, dac};

    // Name an output bit
    function automatic string bit_name(input integer index);
        if (index < 7)  return $sformatf("dac[%0d]", index);
        if (index < 10) return $sformatf("code[%0d]", index - 7);
        if (index < 16) return $sformatf("trim[%0d]", index - 10);
        case (index)
            16: return "run";
            17: return "clk";
            18: return "clkq";
            19: return "swap";
            default: return "ready";
        endcase
    endfunction

    always #(HALF_PERIOD_NS) clk2x = ~clk2x;

    initial begin
        // Release reset between clk2x edges
        #(RELEASE_NS);
        rst_n = 1'b1;
        $display("reset test: rst_n released at %0.2f ns", $realtime);

        // Skip the reset synchroniser, then look between every pair of clk2x edges
        #(SETTLE_CLOCKS * 4 * HALF_PERIOD_NS);
        repeat (CHECK_CLOCKS * 4) begin
            for (int index = 0; index < 21; index++)
                if ($isunknown(outputs[index])) unknown[index] = 1'b1;
            #(HALF_PERIOD_NS);
        end

        // Report every bit that was unknown at least once
        count = 0;
        for (int index = 0; index < 21; index++) begin
            if (unknown[index]) begin
                count++;
                $display("reset test: %s unknown", bit_name(index));
            end
        end
        $display("reset test: ready %b, trim %0d after %0d clocks", ready, trim, SETTLE_CLOCKS + CHECK_CLOCKS);
        $display("reset test: %0d unknown output bits", count);
        $finish;
    end

endmodule
