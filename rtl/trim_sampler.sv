// Sampling flip-flop of the trim search, kept apart so that a bench can put the kit's cell in its place
module trim_sampler (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= 1'b0;
        else        q <= d;
    end

endmodule
