// Successive-approximation trim search for the delay generator.
// The clock is the tester's reference edge, placed after each TRIG rise, so every clock edge
// samples the macro's OUT once. After each TRIM write the search skips SETTLE_CYCLES edges, then
// one sample decides the bit under test: OUT already high means the delay is short, so the bit is
// cleared. Five decisions, MSB first, land on the highest code whose delay still reaches the edge.
// The last write settles for SETTLE_CYCLES more edges before done rises, so the macro is ready at done.
module trim_search #(
    parameter int SETTLE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       out,
    output logic [4:0] trim,
    output logic       done
);

    // one bit takes SETTLE_CYCLES + 2 triggers and the last write SETTLE_CYCLES + 1 more
    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 2);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        DECIDE,
        FINISH
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             bit_index;
    logic                   early;

    trim_sampler sampler (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (out),
        .q    (early)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= 5'b10000;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        count     <= '0;
                        bit_index <= 3'd4;
                        trim      <= 5'b10000;
                        done      <= 1'b0;
                    end
                end

                // the edge after the last skipped one samples OUT at the code under test
                SETTLE: begin
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES)) state <= DECIDE;
                    else count <= count + 1'b1;
                end

                DECIDE: begin
                    if (early) trim[bit_index] <= 1'b0;
                    count <= '0;
                    if (bit_index == 3'd0) begin
                        state <= FINISH;
                    end else begin
                        trim[bit_index - 1'b1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state     <= SETTLE;
                    end
                end

                FINISH: begin
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES)) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
