`timescale 1ns / 1ps

// Stand-in for trim_sampler in the trim loop bench, where the kit's flip-flop samples OUT at
// transistor level and its Q enters here
module trim_sampler (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    assign q = d;

endmodule
