// lna_ctrl self-checking testbench

`timescale 1ns / 1ps

module lna_ctrl_tb;

    // Outputs are checked SETTLE ns after each vector is applied, and the next vector
    // follows PERIOD ns after it. The RTL has no delays, and a gate netlist can set
    // both with -P.
    parameter int SETTLE = 1;
    parameter int PERIOD = 4;
    parameter int SHOWN = 10;

    localparam int VECTORS = 2048;

    logic [1:0] mode;
    logic [2:0] cap1, cap2, cap3;
    logic       in_byp, in_pad, max_cap;
    logic [2:0] en1, en2, en3;
    logic       load_onb, out_byp, out_pad, out_cx;

    lna_ctrl dut (
        .MODE(mode), .CAP1(cap1), .CAP2(cap2), .CAP3(cap3),
        .IN_BYP(in_byp), .IN_PAD(in_pad), .MAX_CAP(max_cap),
        .EN1(en1), .EN2(en2), .EN3(en3),
        .LOAD_ONB(load_onb), .OUT_BYP(out_byp), .OUT_PAD(out_pad), .OUT_CX(out_cx)
    );

    // pack outputs, most significant first
    logic [15:0] actual;
    assign actual = {in_byp, in_pad, max_cap, en1, en2, en3,
                     load_onb, out_byp, out_pad, out_cx};

    // Mode table: IN_BYP, IN_PAD, MAX_CAP, LOAD_ONB, OUT_BYP, OUT_PAD, OUT_CX
    function automatic logic [6:0] levels(input logic [1:0] m);
        case (m)
            2'd0: return 7'b1_0_1_1_1_0_0;
            2'd1: return 7'b0_1_0_1_1_0_0;
            2'd2: return 7'b0_1_0_0_1_0_1;
            2'd3: return 7'b0_1_0_0_0_1_1;
        endcase
    endfunction

    // A bank carries its code in its own mode only
    function automatic logic [2:0] bank(input logic [1:0] m, input int index, input logic [2:0] code);
        return (m == index) ? code : 3'b000;
    endfunction

    function automatic logic [15:0] reference(input logic [1:0] m, input logic [2:0] c1,
                                              input logic [2:0] c2, input logic [2:0] c3);
        logic [6:0] table_row;
        table_row = levels(m);
        return {table_row[6:4], bank(m, 1, c1), bank(m, 2, c2), bank(m, 3, c3), table_row[3:0]};
    endfunction

    // name the bits that differ
    function automatic string differing(input logic [15:0] got, input logic [15:0] want);
        string names [16] = '{"OUT_CX", "OUT_PAD", "OUT_BYP", "LOAD_ONB",
                              "EN3[0]", "EN3[1]", "EN3[2]", "EN2[0]", "EN2[1]", "EN2[2]",
                              "EN1[0]", "EN1[1]", "EN1[2]", "MAX_CAP", "IN_PAD", "IN_BYP"};
        string text = "";
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            if (got[bit_index] !== want[bit_index])
                text = {text, " ", names[bit_index]};
        return text;
    endfunction

    // A failing vector is counted once, under unknown when any output bit is X or Z
    // and under mismatches otherwise.
    int mismatches = 0;
    int unknown = 0;
    int applied = 0;
    bit reset_pass = 1'b1;

    initial begin
        logic [15:0] want;

        for (int code = 0; code < VECTORS; code++) begin
            {mode, cap1, cap2, cap3} = code[10:0];
            applied++;
            #(SETTLE);
            want = reference(mode, cap1, cap2, cap3);

            // reset test on the vector applied at time zero
            if (code == 0 && $isunknown(actual)) begin
                reset_pass = 1'b0;
                $display("RESET outputs %b at %0t ns, %0d ns after the first vector", actual, $time, SETTLE);
            end

            // compare with the reference
            if ($isunknown(actual) || actual !== want) begin
                if ($isunknown(actual))
                    unknown++;
                else
                    mismatches++;
                if (mismatches + unknown <= SHOWN)
                    $display("MISMATCH mode=%0d cap1=%0d cap2=%0d cap3=%0d got %b want %b:%s",
                             mode, cap1, cap2, cap3, actual, want, differing(actual, want));
            end
            #(PERIOD - SETTLE);
        end

        // report
        $display("SUMMARY lna_ctrl_tb mismatches=%0d unknown=%0d vectors=%0d reset=%s",
                 mismatches, unknown, applied, reset_pass ? "pass" : "fail");
        $finish;
    end

endmodule
