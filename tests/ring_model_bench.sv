// Ring model bench
`timescale 1ns/1fs

module ring_model_bench;

    logic       gate = 1'b0;
    logic       run  = 1'b0;
    logic [5:0] trim = 6'd0;
    logic [6:0] ph;
    logic [6:0] last;
    integer     transitions = 0;
    integer     order_errors = 0;
    integer     expected_stage = 0;

    lazuli_gate_ring_model #(.F0_MHZ(30.0), .START_LOSS_PS(100.0)) ring (.gate, .run, .trim, .ph);

    // Count transitions and check that the stages take turns
    initial last = 7'b0101010;
    always @(ph) begin
        for (int i = 0; i < 7; i++) begin
            if (ph[i] !== last[i]) begin
                transitions = transitions + 1;
                if (i != expected_stage) order_errors = order_errors + 1;
                expected_stage = (i + 1) % 7;
            end
        end
        last = ph;
    end

    // Print each case as "name = value" for the test script
    initial begin
        #10 run = 1'b1;
        #1000 run = 1'b0;
        $display("free_trim0 = %0d", transitions);

        transitions = 0;
        trim = 6'd20;
        run = 1'b1;
        #1000 run = 1'b0;
        $display("free_trim20 = %0d", transitions);

        transitions = 0;
        repeat (100) begin
            #2.5 gate = 1'b1;
            #5 gate = 1'b0;
            #2.5;
        end
        $display("gated_5ns = %0d", transitions);

        transitions = 0;
        repeat (100) begin
            #4.95 gate = 1'b1;
            #0.05 gate = 1'b0;
            #5;
        end
        $display("gated_50ps = %0d", transitions);

        transitions = 0;
        #100;
        $display("stopped = %0d", transitions);
        $display("order_errors = %0d", order_errors);
        $finish;
    end

endmodule
