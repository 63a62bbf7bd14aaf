// Frequency-to-digital converter, clocks and ring calibration

module lazuli_gate_logic (
    input  logic       clk2x,
    input  logic       rst_n,
    input  logic [6:0] ph,
    output logic [6:0] dac,
    output logic [2:0] code,
    output logic [5:0] trim,
    output logic       run,
    output logic       clk,
    output logic       clkq,
    output logic       swap,
    output logic       ready
);

    // Calibration: 50 transitions in 8 clocks is 44.6 MHz, the ring's base is 20 units
    // A count of 50 or 51 can come from 43.75 to 46.4 MHz, which keeps the stop inside 42.9 to 46.9 MHz.
    localparam int unsigned TARGET   = 50;
    localparam int unsigned BASE     = 20;
    localparam int unsigned WINDOW   = 8;
    localparam int unsigned SETTLE   = 2;
    localparam int unsigned MAX_STEP = 2;

    typedef enum logic [2:0] {
        START,
        SETTLING,
        COUNTING,
        DECIDING,
        CONVERTING
    } state_t;

    logic       clk_div;
    logic       clk_root;
    logic       clk_copy;
    logic       clkq_div;
    logic [1:0] reset_sync;
    logic       reset_done;
    logic [6:0] sample;
    logic [6:0] middle;
    logic [6:0] middle_held;
    logic [6:0] previous;
    logic [1:0] valid;
    logic [6:0] transitions;
    logic [3:0] new_transitions;
    state_t     state;
    logic [1:0] wait_count;
    logic [2:0] window_count;
    logic [6:0] tally;
    logic [6:0] next_tally;
    logic [1:0] steps;
    logic       first_window;
    logic       rising;
    logic       in_band;
    logic [6:0] distance;
    logic [2:0] factor;
    logic [7:0] step;
    logic [7:0] nudge;
    logic [8:0] raised;

    // Divide clk2x by two
    // rst_n clears the divider, its copies and swap, because the gate netlist has
    // no power-up state, so the clocks stand still in reset. The release needs no
    // synchroniser, because any phase of the divider is valid and each copy follows
    // it within one clk2x edge.
    always_ff @(posedge clk2x or negedge rst_n) begin
        if (!rst_n) clk_div <= 1'b0;
        else        clk_div <= ~clk_div;
    end

    // Copy the divider for the clk output
    // The clk and clkq outputs each come from a register that drives nothing
    // else, so both follow clk2x through matched paths. The copy takes the
    // divider's next state, so it never runs out of phase with the logic's
    // clock, and it is a kit cell because synthesis would merge it with the divider.
`ifdef SYNTHESIS
    sg13g2_dfrbpq_1 clock_copy (.CLK(clk2x), .D(~clk_div), .RESET_B(rst_n), .Q(clk_copy));
`else
    always_ff @(posedge clk2x or negedge rst_n) begin
        if (!rst_n) clk_copy <= 1'b0;
        else        clk_copy <= ~clk_div;
    end
`endif

    // Quadrature phase, half a clk2x period later
    always_ff @(negedge clk2x or negedge rst_n) begin
        if (!rst_n) clkq_div <= 1'b0;
        else        clkq_div <= clk_div;
    end

    assign clk  = clk_copy;
    assign clkq = clkq_div;

    // Buffer the divided clock into its tree
    // The flow's generated clock sits on this buffer's output, because
    // OpenROAD's tree builder stops on one at the divider register's own output.
`ifdef SYNTHESIS
    sg13g2_buf_1 clock_root (.A(clk_div), .X(clk_root));
`else
    assign clk_root = clk_div;
`endif

    // Synchronise reset release to clk
    always_ff @(posedge clk_root or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_done = reset_sync[1];

    // Sample the ring phases every clock
    always_ff @(posedge clk_root or negedge reset_done) begin
        if (!reset_done) begin
            sample      <= '0;
            previous    <= '0;
            middle_held <= '0;
        end else begin
            sample      <= ph;
            previous    <= sample;
            middle_held <= middle;
        end
    end

    // Sample the phases again at the falling clk for the count
    // The phase buffers keep a phase high about 2 ns longer than low, so near 48 MHz a low
    // phase can fall and rise between two rising clks and the count misses both edges.
    always_ff @(negedge clk_root or negedge reset_done) begin
        if (!reset_done) middle <= '0;
        else             middle <= ph;
    end

    // Count the phases that moved in each half of the last clock
    // Only registered samples enter the count, so an edge near a clock edge is counted once.
    function automatic logic [2:0] moved(input logic [6:0] earlier, input logic [6:0] later);
        logic [6:0] changed;
        changed = earlier ^ later;
        return 3'(changed[0]) + 3'(changed[1]) + 3'(changed[2]) + 3'(changed[3])
             + 3'(changed[4]) + 3'(changed[5]) + 3'(changed[6]);
    endfunction

    assign new_transitions = 4'(moved(middle_held, sample)) + 4'(moved(sample, middle));
    assign next_tally      = tally + 7'(new_transitions);

    // Start code from the trim-0 count
    // Each entry is one code below the code at which a ring in the middle of
    // that count reaches 49 (one to two below 50), with the rate taken as units to the power 0.852
    // (measured from 14 to 26 units at tt and on fast silicon). The drawn ring at slow_hot runs
    // 15.5 MHz at trim 0 (a count of 17 or 18), so the table starts at a count of 16. A ring faster
    // than the table starts from code 0 and steps up.
    function automatic logic [5:0] start_code(input logic [6:0] count);
        logic [4:0] index;
        logic [5:0] table_code [24];
        table_code = '{6'd50, 6'd45, 6'd41, 6'd37, 6'd34, 6'd31, 6'd28, 6'd26,
                       6'd24, 6'd22, 6'd20, 6'd18, 6'd16, 6'd15, 6'd13, 6'd12,
                       6'd11, 6'd10, 6'd9,  6'd8,  6'd7,  6'd6,  6'd5,  6'd0};
        if (count < 7'd16)      index = 5'd0;
        else if (count > 7'd38) index = 5'd23;
        else                    index = 5'(count - 7'd16);
        return table_code[index];
    endfunction

    // Step by the codes that the count's distance from the target asks for
    // A step up is rounded to the nearest code and a step down toward zero, one code at least,
    // because no count follows the last step. One code moves the rate by about 0.852 / (BASE + trim), and 3/128 stands in for
    // 1 / (0.852 x 50). Above trim 44 the drawn ring's rate follows the units to only about 0.64
    // (0.65 from trim 40 to 48 and 0.5 from 48 to 55 at slow_hot), so a step up from there takes
    // 4/128. A count of 50 or 51 is in the band whatever the sampling phase, and a count over 51
    // steps down, because a ring that follows the units more closely than the table overshoots.
    assign rising   = tally < 7'(TARGET);
    assign in_band  = tally >= 7'(TARGET) && tally <= 7'(TARGET + 1);
    assign distance = rising ? 7'(TARGET) - tally : tally - 7'(TARGET);
    assign factor   = (rising && trim >= 6'd44) ? 3'd4 : 3'd3;
    assign step     = 8'((16'(BASE + trim) * 16'(distance) * 16'(factor) + (rising ? 16'd64 : 16'd0)) >> 7);
    assign nudge    = (step == 8'd0) ? 8'd1 : step;
    assign raised   = 9'(trim) + 9'(nudge);

    // Calibrate the ring, then convert
    always_ff @(posedge clk_root or negedge reset_done) begin
        if (!reset_done) begin
            state        <= START;
            run          <= 1'b0;
            trim         <= '0;
            wait_count   <= '0;
            window_count <= '0;
            tally        <= '0;
            steps        <= '0;
            first_window <= 1'b1;
            valid        <= '0;
        end else begin
            case (state)
                START: begin
                    run        <= 1'b1;
                    wait_count <= 2'd1;
                    state      <= SETTLING;
                end

                // The last edge waited for takes the reference sample
                SETTLING: begin
                    wait_count <= wait_count - 2'd1;
                    if (wait_count == 2'd1) begin
                        tally        <= '0;
                        window_count <= '0;
                        state        <= COUNTING;
                    end
                end

                COUNTING: begin
                    tally        <= next_tally;
                    window_count <= window_count + 3'd1;
                    if (window_count == 3'(WINDOW - 1)) begin
                        state <= DECIDING;
                    end
                end

                // The whole count is in tally, so the step is taken from a register
                DECIDING: begin
                    first_window <= 1'b0;
                    if (in_band || (first_window && !rising)) begin
                        run   <= 1'b0;
                        state <= CONVERTING;
                    end else if (first_window) begin
                        trim       <= start_code(tally);
                        wait_count <= 2'(SETTLE);
                        state      <= SETTLING;
                    end else if (steps < 2'(MAX_STEP) && trim != (rising ? 6'd63 : 6'd0)) begin
                        if (rising)
                            trim <= (raised > 9'd63) ? 6'd63 : raised[5:0];
                        else
                            trim <= (nudge > 8'(trim)) ? 6'd0 : trim - nudge[5:0];
                        steps      <= steps + 2'd1;
                        wait_count <= 2'(SETTLE);
                        state      <= SETTLING;
                    end else begin
                        run   <= 1'b0;
                        state <= CONVERTING;
                    end
                end

                CONVERTING: valid <= {valid[0], 1'b1};

                default: state <= START;
            endcase
        end
    end

    // Exchange the RZ half-cells every clock
    always_ff @(posedge clk_root or negedge rst_n) begin
        if (!rst_n) swap <= 1'b0;
        else        swap <= ~swap;
    end

    assign ready       = valid[1];
    assign transitions = sample ^ previous;

    // Hold mid-code (4 and 3 alternately) until both samples are ring data
    assign dac = ready ? transitions : (swap ? 7'b0001111 : 7'b0000111);

    // Count the transitions
    always_ff @(posedge clk_root or negedge reset_done) begin
        if (!reset_done) code <= 3'd0;
        else             code <= 3'(dac[0] + dac[1] + dac[2] + dac[3] + dac[4] + dac[5] + dac[6]);
    end

endmodule
