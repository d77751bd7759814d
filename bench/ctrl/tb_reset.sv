// Reset testbench of the enable sequencer: no unknown output once reset is asserted
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD_NS = 31.25;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       pa_en;
    logic [1:0] backoff;
    logic       en1, en2, en3, en4;
    wire  [3:0] stages = {en4, en3, en2, en1};

    integer reset_unknowns = 0;
    integer samples = 0;

    aegen_ctrl dut (.*);

    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    task automatic sample(input string when);
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (stages[bit_index] === 1'bx || stages[bit_index] === 1'bz) begin
                reset_unknowns++;
                if (reset_unknowns <= 20)
                    $display("unknown en%0d = %b %s at %0.2f ns", bit_index + 1, stages[bit_index], when, $realtime);
            end
    endtask

    task automatic sample_clocks(input integer count, input string when);
        repeat (count) begin
            @(negedge clk);
            sample(when);
        end
    endtask

    initial begin
        // reset with the clock stopped and the inputs unknown
        #10;
        rst_n = 1'b0;
        #1;
        sample("with the clock stopped");

        // clock running, inputs still unknown
        clock_on = 1'b1;
        sample_clocks(8, "in reset");

        // release and walk up to four stages
        pa_en = 1'b1;
        backoff = 2'd0;
        @(negedge clk);
        rst_n = 1'b1;
        sample_clocks(40, "after release");

        // reset again in the middle of a walk down
        pa_en = 1'b0;
        sample_clocks(6, "walking down");
        #3;
        rst_n = 1'b0;
        #1;
        sample("in a walk");
        sample_clocks(4, "in reset");
        rst_n = 1'b1;
        pa_en = 1'b1;
        backoff = 2'd2;
        sample_clocks(40, "after the second release");

        $display("samples: %0d", samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
