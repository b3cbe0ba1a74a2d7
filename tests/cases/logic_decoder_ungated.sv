// Switch decoder with leg b0 left ungated by EN, a test input of the logic bench
//
// The three MSBs D[9:7] become seven thermometer lines for the unary legs u1 to u7, and
// D[6:0] pass straight to the binary legs b6 to b0. A leg whose line is 1 is steered to
// DUMP. Every select is ANDed with EN, so with EN low both halves of every gate pair are
// released and the outputs are known even while D floats or is unknown.

module decoder (
    input  logic [9:0]  d,
    input  logic        en,
    output logic [13:0] dump_select,
    output logic [13:0] sum_select,
    output logic        enable
);

    logic [6:0]  thermometer;
    logic [13:0] to_dump;

    // Unary legs: u_k dumps once D[9:7] reaches k
    for (genvar k = 1; k <= 7; k++) begin : unary
        assign thermometer[k - 1] = d[9:7] >= 3'(k);
    end

    // Bits 13:7 are u7 to u1, bits 6:0 are b6 to b0
    assign to_dump = {thermometer, d[6:0]};

    assign dump_select = {{13{en}}, 1'b1} & to_dump;
    assign sum_select  = {14{en}} & ~to_dump;
    assign enable      = en;

endmodule
