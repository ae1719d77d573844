`timescale 1ns / 1fs

// Self-checking bench of trim_search around the macro model, every corner's table
module logic_bench #(
    // The reference edge is placed so that the landed delays are centred in the window. It
    // moves with the sampler paths and the delay tables.
    parameter real T_REF_NS = 4.945,
    parameter real PERIOD_NS = 20.0,

    // Sampler paths at the slow and the fast library, from flow/run.sh on the routed trim_search
    // (OpenSTA on 6_final with SPEF, OUT rising, without the derate)
    parameter real SLOW_T_INS_NS = 0.4453,
    parameter real SLOW_T_DATA_NS = 0.3130,
    parameter real SLOW_T_SU_NS = 0.1203,
    parameter real FAST_T_INS_NS = 0.1650,
    parameter real FAST_T_DATA_NS = 0.1005,
    parameter real FAST_T_SU_NS = 0.0327,

    parameter real LOW_NS = 4.9,
    parameter real HIGH_NS = 5.1,
    parameter int SETTLE_CYCLES = 10,
    parameter int SPARE_EDGES = 3
);

    localparam int SEARCH_CYCLES = 5 * (SETTLE_CYCLES + 2) + SETTLE_CYCLES + 1;

    logic       trig = 1'b0;
    logic       ref_clk = 1'b0;
    logic       clk_flop = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       out;
    logic       out_at_d = 1'b0;
    logic       out_setup = 1'b0;
    logic [4:0] trim;
    logic       done;

    real t_ins = SLOW_T_INS_NS;
    real t_data = SLOW_T_DATA_NS;
    real t_su = SLOW_T_SU_NS;

    string tables;
    int    failures = 0;
    int    cases = 0;
    int    unsettled = 0;
    real   landed_min = 1.0e9;
    real   landed_max = -1.0e9;
    real   done_at = 0.0;

    macro_model model (
        .trig(trig),
        .trim(trim),
        .out (out)
    );

    trim_search #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk  (clk_flop),
        .rst_n(rst_n),
        .start(start),
        .out  (out_setup),
        .trim (trim),
        .done (done)
    );

    // trigger and the tester's reference edge
    always begin
        trig = 1'b1;
        #(PERIOD_NS / 2.0);
        trig = 1'b0;
        #(PERIOD_NS / 2.0);
    end

    always @(posedge trig) begin
        #(T_REF_NS);
        ref_clk = 1'b1;
        #(PERIOD_NS / 2.0);
        ref_clk = 1'b0;
    end

    // Sampler paths as transport delays. OUT reaches D after t_data, and D is delayed once more
    // by t_su before the flop, so an edge catches it high only when it arrived t_su ahead.
    always @(ref_clk) clk_flop <= #(t_ins) ref_clk;
    always @(out) out_at_d <= #(t_data) out;
    always @(out_at_d) out_setup <= #(t_su) out_at_d;

    // done must find the last TRIM write settled
    always @(posedge done) done_at = $realtime;

    // every decision must use a settled sample
    always @(negedge clk_flop)
        if (rst_n && dut.state == dut.DECIDE && $isunknown(dut.early)) unsettled++;

    function automatic bit seen_high(input logic [4:0] code);
        return model.delay_ns(code) + t_data <= T_REF_NS + t_ins - t_su;
    endfunction

    // highest code still seen low at the edge, 0 if none
    function automatic logic [4:0] boundary_code();
        logic [4:0] found;
        found = 5'd0;
        for (int code = 0; code < 32; code++)
            if (!seen_high(5'(code))) found = 5'(code);
        return found;
    endfunction

    task automatic run_case(input string corner, input string sampler, input real gain, input real shift);
        string      name;
        string      verdict;
        logic [4:0] expected;
        real        expected_ns;
        real        found_ns;
        int         edges = 0;
        int         misses = 0;

        // set up the macro and the sampler while the search is held in reset
        rst_n = 1'b0;
        start = 1'b0;
        unsettled = 0;
        if (sampler == "slow") begin
            t_ins = SLOW_T_INS_NS;
            t_data = SLOW_T_DATA_NS;
            t_su = SLOW_T_SU_NS;
        end else begin
            t_ins = FAST_T_INS_NS;
            t_data = FAST_T_DATA_NS;
            t_su = FAST_T_SU_NS;
        end
        model.load(tables, corner);
        model.gain = gain;
        model.shift_ns = shift;
        expected = boundary_code();
        expected_ns = model.delay_ns(expected);
        name = $sformatf("%s table, %s sampler, gain %+.2f, shift %+.2f ns", corner, sampler, gain, shift);

        repeat (2) @(posedge clk_flop);
        #1 rst_n = 1'b1;
        @(posedge clk_flop);
        #1 start = 1'b1;
        @(posedge clk_flop);
        #1 start = 1'b0;

        while (done !== 1'b1 && edges < SEARCH_CYCLES + SPARE_EDGES) begin
            @(posedge clk_flop);
            edges++;
            @(negedge clk_flop);
        end

        found_ns = $isunknown(trim) ? 0.0 : model.delay_ns(trim);

        if (done !== 1'b1) begin
            $display("FAIL %s: done still low after %0d edges", name, edges);
            misses++;
        end
        if (trim !== expected) begin
            $display("FAIL %s: code %0d (%.3f ns), expected %0d (%.3f ns)", name, trim, found_ns, expected, expected_ns);
            misses++;
        end
        if ($isunknown(trim) || found_ns < LOW_NS || found_ns > HIGH_NS) begin
            $display("FAIL %s: code %0d gives %.3f ns, outside %.1f to %.1f ns (expected code %0d, %.3f ns)",
                     name, trim, found_ns, LOW_NS, HIGH_NS, expected, expected_ns);
            misses++;
        end
        if (done === 1'b1 && done_at - model.trim_time < model.SETTLE_NS) begin
            $display("FAIL %s: done rose %.1f ns after the last TRIM write, before the macro settled", name,
                     done_at - model.trim_time);
            misses++;
        end
        if (unsettled != 0) begin
            $display("FAIL %s: %0d decisions used an unsettled sample", name, unsettled);
            misses++;
        end

        if (!$isunknown(trim)) begin
            if (found_ns < landed_min) landed_min = found_ns;
            if (found_ns > landed_max) landed_max = found_ns;
        end
        failures += misses;
        cases++;
        if (misses == 0) verdict = "pass";
        else verdict = $sformatf("%0d failed checks", misses);
        $display("case %s: code %0d (expected %0d), %.3f ns, done after %0d edges, %s", name, trim, expected,
                 found_ns, edges, verdict);
    endtask

    initial begin
        static string corners[5] = '{"tt", "slow", "fast", "sf", "fs"};
        static string samplers[2] = '{"slow", "fast"};
        static real   gains[3] = '{-0.02, 0.0, 0.02};
        static real   shifts[3] = '{-0.03, 0.0, 0.03};

        if (!$value$plusargs("tables=%s", tables)) $fatal(1, "logic_bench: no +tables=FILE given");

        foreach (corners[c])
            foreach (samplers[s])
                foreach (gains[g])
                    foreach (shifts[h])
                        run_case(corners[c], samplers[s], gains[g], shifts[h]);

        $display("t_ref_ns = %.3f", T_REF_NS);
        $display("landed_min_ns = %.4f", landed_min);
        $display("landed_max_ns = %.4f", landed_max);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
