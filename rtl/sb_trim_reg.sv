// Trim register of screenbias: the DAC code on q[5:0] and the range setting on q[8:6]

`timescale 1ns / 1ps

module sb_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [8:0] d,
    output logic [8:0] q
);

    // code 32 in range setting 4, the untrimmed state
    localparam logic [8:0] RESET_VALUE = 9'b100_100000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= RESET_VALUE;
        else if (we)
            q <= d;
    end

endmodule
