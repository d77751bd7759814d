// Self-checking testbench of the enable sequencer against its own reference model
`timescale 1ns / 1ps

module tb_ctrl;

    localparam real PERIOD_NS = 31.25;
    localparam real SPACING_NS = 125.0;
    localparam int SETTLE_CLOCKS = 24;
    localparam int RANDOM_CHANGES = 3000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pa_en = 1'b0;
    logic [1:0] backoff = 2'd0;
    logic       en1, en2, en3, en4;
    wire  [3:0] stages = {en4, en3, en2, en1};

    integer failures = 0;
    integer checks = 0;
    integer seed = 7;

    aegen_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // helpers
    function automatic integer requested(input logic enable, input logic [1:0] code);
        if (enable !== 1'b1) return 0;
        return 4 - code;
    endfunction

    function automatic logic [3:0] pattern(input integer count);
        logic [3:0] bits;
        bits = '0;
        for (int stage = 0; stage < count; stage++) bits[stage] = 1'b1;
        return bits;
    endfunction

    function automatic integer ones(input logic [3:0] bits);
        return bits[0] + bits[1] + bits[2] + bits[3];
    endfunction

    function automatic integer below(input integer limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    // reference model
    // It counts stages instead of shifting a pattern. A request acts once it has been seen on two edges,
    // from the third edge after it arrives, and reset releases on the second edge after rst_n rises.
    integer model_level = 0;
    integer model_hold = 0;
    integer model_release = 0;
    integer seen [0:2] = '{0, 0, 0};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_level = 0;
            model_hold = 0;
            model_release = 0;
            seen = '{0, 0, 0};
        end else if (model_release < 2) begin
            model_release++;
        end else begin
            if (model_hold > 0) model_hold--;
            else if (seen[1] == seen[2] && seen[2] != model_level) begin
                model_level += (seen[2] > model_level) ? 1 : -1;
                model_hold = 3;
            end
            seen[2] = seen[1];
            seen[1] = seen[0];
            seen[0] = requested(pa_en, backoff);
        end
    end

    // compare with the model
    always @(negedge clk) begin
        checks++;
        if (stages !== pattern(model_level))
            fail($sformatf("outputs %b, model %b", stages, pattern(model_level)));
        if (rst_n === 1'b0 && stages !== 4'b0000)
            fail($sformatf("outputs %b in reset", stages));
    end

    // step monitor
    // Every change is one stage, keeps the thermometer pattern and comes at least 125 ns after the last.
    // The drop to all off in reset is the one exception to the first two.
    logic [3:0] last_stages = 4'b0000;
    realtime    last_change = -1000.0;

    always @(stages) begin
        checks++;
        if (rst_n === 1'b0) begin
            if (stages !== 4'b0000) fail($sformatf("reset left %b", stages));
        end else begin
            if (ones(stages ^ last_stages) != 1)
                fail($sformatf("step from %b to %b", last_stages, stages));
            if (stages !== pattern(ones(stages)))
                fail($sformatf("pattern %b", stages));
            if ($realtime - last_change < SPACING_NS - 0.001)
                fail($sformatf("steps %0.2f ns apart", $realtime - last_change));
        end
        last_stages = stages;
        last_change = $realtime;
    end

    // stimulus helpers
    // Inputs move between a falling and the next rising edge, so the model and the design sample the same value.
    task automatic after_falling_edge;
        @(negedge clk);
        #(below(12) + 1);
    endtask

    task automatic apply(input logic enable, input logic [1:0] code);
        after_falling_edge();
        pa_en = enable;
        backoff = code;
    endtask

    task automatic wait_clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_final(input logic enable, input logic [1:0] code);
        wait_clocks(SETTLE_CLOCKS);
        @(negedge clk);
        checks++;
        if (stages !== pattern(requested(enable, code)))
            fail($sformatf("en=%b code %0d settled at %b", enable, code, stages));
    endtask

    task automatic reset_pulse;
        after_falling_edge();
        rst_n = 1'b0;
        #1;
        checks++;
        if (stages !== 4'b0000) fail($sformatf("outputs %b 1 ns into reset", stages));
        after_falling_edge();
        rst_n = 1'b1;
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

        // power-on reset
        wait_clocks(3);
        after_falling_edge();
        rst_n = 1'b1;
        expect_final(1'b0, 2'd0);

        // every code from every code
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                if (from == to) continue;
                apply(1'b1, from[1:0]);
                expect_final(1'b1, from[1:0]);
                apply(1'b1, to[1:0]);
                expect_final(1'b1, to[1:0]);
            end

        // enable toggling at every code
        for (int code = 0; code < 4; code++) begin
            apply(1'b0, code[1:0]);
            expect_final(1'b0, code[1:0]);
            apply(1'b1, code[1:0]);
            expect_final(1'b1, code[1:0]);
            apply(1'b0, code[1:0]);
            wait_clocks(5 + code * 4);
            apply(1'b1, code[1:0]);
            expect_final(1'b1, code[1:0]);
        end

        // a second change in the middle of a walk
        for (int from = 0; from < 4; from++)
            for (int middle = 0; middle < 4; middle++)
                for (int to = 0; to < 4; to++)
                    for (int delay = 3; delay < 16; delay += 3) begin
                        apply(1'b1, from[1:0]);
                        expect_final(1'b1, from[1:0]);
                        apply(1'b1, middle[1:0]);
                        wait_clocks(delay);
                        apply(1'b1, to[1:0]);
                        expect_final(1'b1, to[1:0]);
                    end

        // code bits crossing on different edges
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                apply(1'b1, from[1:0]);
                expect_final(1'b1, from[1:0]);
                after_falling_edge();
                backoff[0] = to[0];
                after_falling_edge();
                backoff[1] = to[1];
                expect_final(1'b1, to[1:0]);
            end

        // reset in the middle of a walk
        for (int delay = 0; delay < 16; delay++) begin
            apply(1'b0, 2'd0);
            expect_final(1'b0, 2'd0);
            apply(1'b1, 2'd0);
            wait_clocks(delay);
            reset_pulse();
            expect_final(1'b1, 2'd0);
        end

        // random changes at random times
        for (int change = 0; change < RANDOM_CHANGES; change++) begin
            case (below(8))
                0: reset_pulse();
                1, 2: apply(~pa_en, backoff);
                default: apply(pa_en, below(4));
            endcase
            wait_clocks(below(20));
        end
        expect_final(pa_en, backoff);

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #50ms;
        $display("watchdog: simulation did not finish");
        $fatal(1);
    end

endmodule
