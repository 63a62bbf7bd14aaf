// Self-checking logic bench
`timescale 1ns/1fs

// Check one calibration case
module lazuli_gate_logic_case #(
    parameter integer INDEX         = 0,
    parameter real    F0_MHZ        = 30.0,
    parameter real    TRIM_EXPONENT = 0.852,
    parameter integer KNEE_TRIM     = 63,
    parameter real    KNEE_EXPONENT = 0.852,
    parameter real    JITTER_PS     = 0.0,
    parameter real    FALL_DELAY_NS = 0.0,
    parameter integer SEED          = 1,
    parameter integer PRESET        = 0
) (
    input  logic   clk2x,
    input  logic   rst_n,
    input  logic   finish,
    output integer failures
);

    localparam real BAND_LOW_MHZ    = 42.9;
    localparam real BAND_HIGH_MHZ   = 46.9;
    localparam real SEARCH_MAX_MHZ  = 50.0;
    localparam integer READY_CLOCKS = 48;
    localparam real TOLERANCE_NS    = 0.001;

    logic       gate = 1'b0;
    logic [6:0] ph;
    logic [6:0] ph_seen;
    logic [6:0] dac;
    logic [2:0] code;
    logic [5:0] trim;
    logic       run;
    logic       clk;
    logic       clkq;
    logic       swap;
    logic       ready;

    integer     messages = 0;
    integer     clocks = 0;
    integer     ready_clock = -1;
    logic       released = 1'b0;
    logic [6:0] reference_sample = '0;
    logic [6:0] reference_previous = '0;
    logic [6:0] last_dac = '0;
    logic       last_swap = 1'b0;
    logic       last_ready = 1'b0;
    real        last_clk_edge = -1.0;
    integer     clk_edges = 0;
    real        width_ns;

    // Track the ring's rate at each trim
    real        segment_first = 0.0;
    real        segment_last = 0.0;
    integer     segment_edges = 0;
    real        search_max_mhz = 0.0;
    real        final_mhz = 0.0;

    lazuli_gate_logic logic_core (
        .clk2x (clk2x),
        .rst_n (rst_n),
        .ph    (ph_seen),
        .dac   (dac),
        .code  (code),
        .trim  (trim),
        .run   (run),
        .clk   (clk),
        .clkq  (clkq),
        .swap  (swap),
        .ready (ready)
    );

    lazuli_gate_ring_model #(
        .F0_MHZ        (F0_MHZ),
        .TRIM_EXPONENT (TRIM_EXPONENT),
        .KNEE_TRIM     (KNEE_TRIM),
        .KNEE_EXPONENT (KNEE_EXPONENT),
        .JITTER_PS     (JITTER_PS),
        .FALL_DELAY_NS (FALL_DELAY_NS),
        .SEED          (SEED)
    ) ring (
        .gate (gate),
        .run  (run),
        .trim (trim),
        .ph   (ph)
    );

    // Delay the phases by a quarter picosecond
    // The ring model's edges fall on whole or half picoseconds and the clocks on
    // half picoseconds, so the delay keeps every phase edge off a clock edge, and
    // the logic and the reference always sample the same value.
    assign #0.00025 ph_seen = ph;

    function automatic integer ones(input logic [6:0] bits);
        return bits[0] + bits[1] + bits[2] + bits[3] + bits[4] + bits[5] + bits[6];
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        messages = messages + 1;
        if (messages <= 4)
            $display("case %0d: FAIL at %0.3f ns: %s", INDEX, $realtime, message);
    endtask

    initial failures = 0;

    // Stop the ring with PRESET phases moved while reset is low
    initial begin
        #10.0;
        if (PRESET > 0) begin
            gate = 1'b1;
            #((PRESET + 0.5) * 1.0e3 / (14.0 * F0_MHZ));
            gate = 1'b0;
        end
    end

    always @(posedge rst_n) released = 1'b1;

    // Sample the ring like the logic, on the rising clk
    always @(posedge clk) begin
        reference_previous = reference_sample;
        reference_sample   = ph_seen;
        if (released) clocks = clocks + 1;
    end

    // Gate the ring with a pulse centred on the falling clk, its width from 10 to 90 %
    always @(posedge clk) begin
        width_ns = 1.0 + 0.5 * ((clocks * 7 + INDEX) % 17);
        #(5.0 - width_ns / 2.0);
        gate = 1'b1;
        #(width_ns);
        gate = 1'b0;
    end

    // Check the outputs in the middle of each clock
    always @(negedge clk) begin
        if (released && clocks >= 1) begin
            if (ready) begin
                if (dac !== (reference_sample ^ reference_previous))
                    fail($sformatf("dac %b, expected %b ^ %b", dac, reference_sample, reference_previous));
            end else if (clocks >= 2) begin
                if ((ones(dac) != 3 && ones(dac) != 4) || (last_ready == 1'b0 && ones(dac) == ones(last_dac)))
                    fail($sformatf("dac %b before ready after %b", dac, last_dac));
            end
            if (clocks >= 3 && code !== 3'(ones(last_dac)))
                fail($sformatf("code %0d, expected %0d", code, ones(last_dac)));
            if (clocks >= 2 && swap === last_swap)
                fail($sformatf("swap stayed %b", swap));
            if (last_ready && !ready)
                fail("ready fell");
            if (ready && !last_ready) ready_clock = clocks;
        end
        last_dac   = dac;
        last_swap  = swap;
        last_ready = ready;
    end

    // Hold clk at 50 % duty
    always @(clk) begin
        if (released) begin
            if (clk_edges > 0 && ($realtime - last_clk_edge - 5.0 > TOLERANCE_NS
                                  || $realtime - last_clk_edge - 5.0 < -TOLERANCE_NS))
                fail($sformatf("clk edge %0.4f ns after the last", $realtime - last_clk_edge));
            clk_edges = clk_edges + 1;
        end
        last_clk_edge = $realtime;
    end

    // Hold clkq a quarter period after clk, on the same edge
    always @(clkq) begin
        if (released) begin
            if (clk_edges == 0 || $realtime - last_clk_edge - 2.5 > TOLERANCE_NS
                || $realtime - last_clk_edge - 2.5 < -TOLERANCE_NS)
                fail($sformatf("clkq edge %0.4f ns after clk", $realtime - last_clk_edge));
            if (clkq !== clk)
                fail($sformatf("clkq went %b with clk at %b", clkq, clk));
        end
    end

    // Measure the ring's free-running rate at each trim setting of the search
    task automatic close_segment();
        real rate_mhz;
        if (segment_edges >= 2) begin
            rate_mhz = (segment_edges - 1) * 1.0e3 / (14.0 * (segment_last - segment_first));
            if (rate_mhz > search_max_mhz) search_max_mhz = rate_mhz;
            final_mhz = rate_mhz;
        end
        segment_edges = 0;
    endtask

    always @(ph) begin
        if (run) begin
            if (segment_edges == 0) segment_first = $realtime;
            segment_last  = $realtime;
            segment_edges = segment_edges + 1;
        end
    end

    always @(trim) close_segment();
    always @(negedge run) close_segment();

    // Judge the search and report the case
    always @(posedge finish) begin
        if (ready_clock < 0 || ready_clock > READY_CLOCKS)
            fail($sformatf("ready after %0d clocks", ready_clock));
        if (final_mhz < BAND_LOW_MHZ || final_mhz > BAND_HIGH_MHZ)
            fail($sformatf("ring calibrated to %0.2f MHz", final_mhz));
        if (search_max_mhz > SEARCH_MAX_MHZ)
            fail($sformatf("ring ran at %0.2f MHz in the search", search_max_mhz));
        $display("case %0d: %0.1f MHz at trim 0, exponent %0.3f (%0.3f above trim %0d), jitter %0.1f ps, falls %0.2f ns late, %0d phases preset: trim %0d, %0.2f MHz, at most %0.2f MHz in the search, ready after %0d clocks, %0d failures",
                 INDEX, F0_MHZ, TRIM_EXPONENT, KNEE_EXPONENT, KNEE_TRIM, JITTER_PS, FALL_DELAY_NS, PRESET, trim, final_mhz, search_max_mhz,
                 ready_clock, failures);
    end

endmodule

module lazuli_gate_logic_bench;

    localparam integer SWEEP_RATES  = 27;
    localparam integer SWEEP_CASES  = 3 * SWEEP_RATES;
    localparam integer SLOW_CASES   = 12;
    localparam integer KNEE_CASES   = 6;
    localparam integer STEEP_CASES  = 8;
    localparam integer SKEW_CASES   = 8;
    localparam integer CASES        = SWEEP_CASES + 6 + SLOW_CASES + KNEE_CASES + STEEP_CASES
                                    + SKEW_CASES;
    localparam real    RELEASE_NS   = 101.2505;
    localparam real    RUN_NS       = 900.0;

    logic   clk2x = 1'b0;
    logic   rst_n;
    logic   finish = 1'b0;
    integer case_failures [CASES];
    integer total;

    // Pick a trim exponent, typical first
    function automatic real exponent_of(input integer group);
        return (group == 0) ? 0.852 : (group == 1) ? 0.80 : 0.90;
    endfunction

    // Pick a skewed ring's trim-0 rate
    function automatic real rate_of_skewed(input integer index);
        case (index)
            0: return 22.0;
            1: return 23.0;
            2: return 26.0;
            3: return 27.0;
            4: return 28.0;
            5: return 29.0;
            6: return 32.0;
            default: return 40.0;
        endcase
    endfunction

    // Sweep the trim-0 rate from 21 to 47 MHz at each exponent
    for (genvar index = 0; index < SWEEP_CASES; index++) begin : sweep
        lazuli_gate_logic_case #(
            .INDEX         (index),
            .F0_MHZ        (21.0 + index % SWEEP_RATES),
            .TRIM_EXPONENT (exponent_of(index / SWEEP_RATES)),
            .PRESET        (index % 7)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[index])
        );
    end

    // Start a 46 MHz ring at trim 0 with four phases high
    for (genvar group = 0; group < 3; group++) begin : stopped
        lazuli_gate_logic_case #(
            .INDEX         (SWEEP_CASES + group),
            .F0_MHZ        (46.0),
            .TRIM_EXPONENT (exponent_of(group)),
            .PRESET        (4)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[SWEEP_CASES + group])
        );
    end

    // Add ring jitter at the ends and the middle of the sweep
    for (genvar group = 0; group < 3; group++) begin : jittered
        lazuli_gate_logic_case #(
            .INDEX         (SWEEP_CASES + 3 + group),
            .F0_MHZ        (21.0 + 13.0 * group),
            .TRIM_EXPONENT (0.852),
            .JITTER_PS     (5.0),
            .SEED          (group + 1),
            .PRESET        (group + 1)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[SWEEP_CASES + 3 + group])
        );
    end

    // Run slow rings, 15 to 20 MHz at trim 0, as the drawn ring at slow_hot
    // Their rate follows the trim units to a lower power (0.77 on the drawn ring at slow_hot).
    for (genvar index = 0; index < SLOW_CASES; index++) begin : slow
        lazuli_gate_logic_case #(
            .INDEX         (SWEEP_CASES + 6 + index),
            .F0_MHZ        (15.0 + index % 6),
            .TRIM_EXPONENT ((index < 6) ? 0.77 : 0.852),
            .PRESET        (index % 7)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[SWEEP_CASES + 6 + index])
        );
    end

    // Run slow rings whose rate bends over at trim 40, as the drawn ring at slow_hot
    // That ring follows the units to 0.65 from trim 40 to 48 and to 0.5 from 48 to 55.
    for (genvar index = 0; index < KNEE_CASES; index++) begin : knee
        localparam integer FIRST = SWEEP_CASES + 6 + SLOW_CASES;
        lazuli_gate_logic_case #(
            .INDEX         (FIRST + index),
            .F0_MHZ        (15.5 + 0.5 * (index / 2)),
            .TRIM_EXPONENT ((index < 2) ? 0.80 : 0.77),
            .KNEE_TRIM     (40),
            .KNEE_EXPONENT ((index % 2 == 0) ? 0.50 : 0.55),
            .PRESET        (index % 7)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[FIRST + index])
        );
    end

    // Run slow rings whose rate is proportional to their current
    // No ring follows its units more closely, and the start table overshoots for these.
    for (genvar index = 0; index < STEEP_CASES; index++) begin : steep
        localparam integer FIRST = SWEEP_CASES + 6 + SLOW_CASES + KNEE_CASES;
        lazuli_gate_logic_case #(
            .INDEX         (FIRST + index),
            .F0_MHZ        (15.0 + index),
            .TRIM_EXPONENT (1.0),
            .PRESET        (index % 7)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[FIRST + index])
        );
    end

    // Run rings whose phases stay high 3 ns longer than low
    // The drawn ring's phase buffers keep a phase high 1.9 ns longer than low at tt, and 2.5 ns
    // in one mismatch sample, so a low phase can pass between two rising clks near 48 MHz.
    for (genvar index = 0; index < SKEW_CASES; index++) begin : skewed
        localparam integer FIRST = SWEEP_CASES + 6 + SLOW_CASES + KNEE_CASES + STEEP_CASES;
        lazuli_gate_logic_case #(
            .INDEX         (FIRST + index),
            .F0_MHZ        (rate_of_skewed(index)),
            .TRIM_EXPONENT (0.852),
            .FALL_DELAY_NS (1.5),
            .PRESET        (index % 7)
        ) check (
            .clk2x    (clk2x),
            .rst_n    (rst_n),
            .finish   (finish),
            .failures (case_failures[FIRST + index])
        );
    end

    // Run clk2x at 200 MHz, half a picosecond off the grid
    initial begin
        #0.0005;
        forever #2.5 clk2x = ~clk2x;
    end

    // Hold reset from power-up, release it between clk2x edges
    initial begin
        $display("logic bench: %0d cases, rst_n released at %0.2f ns", CASES, RELEASE_NS);
        #1.0 rst_n = 1'b0;
        #(RELEASE_NS - 1.0) rst_n = 1'b1;
        #(RUN_NS - RELEASE_NS) finish = 1'b1;
        #1.0;
        total = 0;
        for (int index = 0; index < CASES; index++) total = total + case_failures[index];
        $display("logic bench: %0d failures in %0d cases", total, CASES);
        $finish;
    end

endmodule
