// Reset test of sb_trim_reg: q must be known and at the reset value whatever clk, we and d do

`timescale 1ns / 1ps

module sb_trim_reg_reset;

    localparam logic [8:0] RESET_VALUE = 9'b100_100000;

    logic       clk;
    logic       rst_n;
    logic       we;
    logic [8:0] d;
    wire  [8:0] q;

    integer checks = 0;
    integer unknown_outputs = 0;
    integer reset_mismatches = 0;

    sb_trim_reg dut (
        .clk  (clk),
        .rst_n(rst_n),
        .we   (we),
        .d    (d),
        .q    (q)
    );

    // count unknown and wrong bits of q, keeping the worst of every check
    task automatic check(input string step);
        integer unknown;
        integer wrong;
        unknown = 0;
        wrong = 0;
        for (int index = 0; index < 9; index++) begin
            if (q[index] === 1'bx || q[index] === 1'bz)
                unknown++;
            else if (q[index] !== RESET_VALUE[index])
                wrong++;
        end
        checks++;
        if (unknown > unknown_outputs)
            unknown_outputs = unknown;
        if (wrong > reset_mismatches)
            reset_mismatches = wrong;
        if (unknown != 0 || wrong != 0)
            $display("reset test: %s: q = %b, %0d unknown, %0d wrong", step, q, unknown, wrong);
    endtask

    initial begin
        // power-up: every input unknown, then reset
        clk = 1'bx;
        we = 1'bx;
        d = 'x;
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #5 check("reset from power-up, inputs unknown");

        // clock edges and writes while reset is held
        clk = 1'b0;
        we = 1'b1;
        d = 9'h1ff;
        #5 clk = 1'b1;
        #5 check("write of all ones during reset");
        clk = 1'b0;
        d = 9'h000;
        #5 clk = 1'b1;
        #5 check("write of all zeros during reset");
        clk = 1'bx;
        we = 1'bx;
        d = 'x;
        #5 clk = 1'b0;
        #5 clk = 1'b1;
        #5 check("unknown clock, enable and data during reset");

        // release with the write disabled: the reset value stays
        clk = 1'b0;
        we = 1'b0;
        d = 9'h0a5;
        #5 rst_n = 1'b1;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        #5 check("after release with we low");

        // load the complement, then reset again with unknown inputs
        we = 1'b1;
        d = ~RESET_VALUE;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        if (q !== ~RESET_VALUE)
            $display("reset test: the write before the second reset gave q = %b", q);
        clk = 1'bx;
        we = 1'bx;
        d = 'x;
        #5 rst_n = 1'b0;
        #5 check("reset from a written state, inputs unknown");

        // reset asserted on the same instant as a rising clock with a write
        rst_n = 1'b1;
        clk = 1'b0;
        we = 1'b1;
        d = ~RESET_VALUE;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        we = 1'b1;
        d = 9'h1ff;
        #5;
        clk = 1'b1;
        rst_n = 1'b0;
        #5 check("reset on a rising clock");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_mismatches = %0d", reset_mismatches);
        if (unknown_outputs != 0 || reset_mismatches != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
