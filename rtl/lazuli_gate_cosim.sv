// Co-simulation wrapper of the logic
`timescale 1ns/10ps

module lazuli_gate_cosim (
    input  logic [8:0]  in_bits,
    output logic [20:0] out_bits
);

    lazuli_gate_logic logic_core (
        .clk2x (in_bits[0]),
        .rst_n (in_bits[1]),
        .ph    (in_bits[8:2]),
        .dac   (out_bits[6:0]),
        .code  (out_bits[9:7]),
        .trim  (out_bits[15:10]),
        .run   (out_bits[16]),
        .clk   (out_bits[17]),
        .clkq  (out_bits[18]),
        .swap  (out_bits[19]),
        .ready (out_bits[20])
    );

endmodule
