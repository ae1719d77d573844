`timescale 1ns / 1ps

// Reset test of trim_search: no unknown output after reset or through one search
module reset_test #(
    parameter real PERIOD_NS = 20.0,
    parameter int SETTLE_CYCLES = 10,
    parameter int RESET_EDGES = 8,
    parameter int SPARE_EDGES = 4
);

    localparam int SEARCH_CYCLES = 5 * (SETTLE_CYCLES + 2) + SETTLE_CYCLES + 1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       out;
    logic [4:0] trim;
    logic       done;
    logic [7:0] pattern = 8'hb5;

    int unknown_outputs = 0;
    int checks = 0;
    bit checking = 0;
    bit finished = 0;

    trim_search #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .out  (out),
        .trim (trim),
        .done (done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // fixed pseudo-random bits for the toggling inputs
    function automatic logic [7:0] next(input logic [7:0] state);
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    // every output bit, half a period after each edge
    always @(negedge clk) begin
        if (checking) begin
            for (int i = 0; i < 5; i++) begin
                checks++;
                if (trim[i] === 1'bx || trim[i] === 1'bz) unknown_outputs++;
            end
            checks++;
            if (done === 1'bx || done === 1'bz) unknown_outputs++;
            if (done === 1'b1) finished = 1;
        end
    end

    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        out = 1'bx;
        #1 rst_n = 1'b0;
        checking = 1;

        // held in reset, inputs unknown and then toggling
        repeat (RESET_EDGES / 2) @(posedge clk);
        repeat (RESET_EDGES / 2) begin
            @(posedge clk);
            #1;
            pattern = next(pattern);
            start = pattern[0];
            out = pattern[1];
        end

        // release between edges, then one whole search with OUT still toggling
        @(negedge clk);
        #1 rst_n = 1'b1;
        start = 1'b0;
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (SEARCH_CYCLES + SPARE_EDGES) begin
            @(posedge clk);
            #1;
            pattern = next(pattern);
            out = pattern[1];
        end
        @(negedge clk);

        if (!finished) $fatal(1, "reset_test: done never rose, so the test did not cover a whole search");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
