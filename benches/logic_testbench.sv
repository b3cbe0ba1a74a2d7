// Self-checking testbench of the switch decoder, for the RTL and the routed netlist
`timescale 1ns / 10ps

module logic_testbench;

    logic [9:0]  d;
    logic        en;
    wire  [13:0] dump_select;
    wire  [13:0] sum_select;
    wire         enable;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    decoder dut (
        .d(d),
        .en(en),
        .dump_select(dump_select),
        .sum_select(sum_select),
        .enable(enable)
    );

    // Reference model
    // Works from the code's value: unary leg k carries 128 LSB and dumps from code 128 k
    // upwards, and binary leg i dumps when the code's remainder modulo 2^(i+1) reaches 2^i.
    function automatic logic [13:0] dump_legs(input integer code);
        logic [13:0] legs;
        for (integer k = 1; k <= 7; k++)
            legs[6 + k] = code >= 128 * k;
        for (integer i = 0; i <= 6; i++)
            legs[i] = code % (2 << i) >= (1 << i);
        return legs;
    endfunction

    // Weight of the legs steered to DUMP, which must equal the code
    function automatic integer dumped_weight(input logic [13:0] legs);
        integer weight = 0;
        for (integer k = 1; k <= 7; k++)
            if (legs[6 + k]) weight += 128;
        for (integer i = 0; i <= 6; i++)
            if (legs[i]) weight += 1 << i;
        return weight;
    endfunction

    task automatic count_unknown;
        for (integer bit_index = 0; bit_index < 14; bit_index++) begin
            if ($isunknown(dump_select[bit_index])) unknown_outputs++;
            if ($isunknown(sum_select[bit_index])) unknown_outputs++;
        end
        if ($isunknown(enable)) unknown_outputs++;
    endtask

    task automatic expect_outputs(input logic [13:0] dump, input logic [13:0] sum, input logic on, input string what);
        checks++;
        if (dump_select !== dump || sum_select !== sum || enable !== on) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s: dump_select %b sum_select %b enable %b, expected %b %b %b",
                         what, dump_select, sum_select, enable, dump, sum, on);
        end
    endtask

    task automatic check_code(input integer code, input logic enabled);
        logic [13:0] legs;
        legs = dump_legs(code);
        d = code[9:0];
        en = enabled;
        #5;
        if (enabled) begin
            if (dumped_weight(dump_select) != code) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL code %0d: legs on DUMP weigh %0d", code, dumped_weight(dump_select));
            end
            expect_outputs(legs, ~legs, 1'b1, $sformatf("code %0d, EN high", code));
        end else begin
            expect_outputs(14'b0, 14'b0, 1'b0, $sformatf("code %0d, EN low", code));
        end
    endtask

    // Power-down with the code pins undriven or unknown
    task automatic check_released(input logic [9:0] pins, input string what);
        d = pins;
        en = 1'b0;
        #5;
        count_unknown();
        expect_outputs(14'b0, 14'b0, 1'b0, what);
    endtask

    initial begin
        for (integer code = 0; code < 1024; code++)
            check_code(code, 1'b1);
        for (integer code = 0; code < 1024; code++)
            check_code(code, 1'b0);

        // Reset test: the decoder has no state, so the pins float or go unknown instead
        check_released(10'bx, "D unknown, EN low");
        check_released(10'bz, "D floating, EN low");
        check_released(10'b10x0z1xz01, "D partly unknown, EN low");
        d = 10'd512;
        #5;
        en = 1'b1;
        #5;
        count_unknown();
        expect_outputs(dump_legs(512), ~dump_legs(512), 1'b1, "EN raised at code 512");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
