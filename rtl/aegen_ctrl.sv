// Enable sequencer for the four PA stages.
// The PA enable and the back-off code set how many stages should be on (4, 3, 2 or 1 for codes 0 to 3, none
// with the enable low), and the outputs walk toward that count one stage at a time, en1 first on and last off.
// After every step the sequencer waits four clocks before the next one, and a change of target in the middle
// of a walk is simply followed from wherever the outputs are.
module aegen_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pa_en,
    input  logic [1:0] backoff,
    output logic       en1,
    output logic       en2,
    output logic       en3,
    output logic       en4
);

    // We leave 4 clocks (125 ns) between steps. The transistor benches show the bias lines and the drains'
    // common mode back within 47.8 ns and the output rung down within 10.9 ns, so this is over twice the need.
    localparam int STEP_CLOCKS = 4;

    logic [1:0] reset_sync;
    logic       reset_n;

    logic [2:0] input_meta;
    logic [2:0] input_sync;

    logic [3:0] wanted;
    logic [3:0] target;
    logic [3:0] stages;
    logic [1:0] wait_count;
    logic       settled;

    // reset synchroniser
    // Reset asserts at once and releases on the second clock edge, so every register below leaves reset together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            input_meta <= '0;
            input_sync <= '0;
        end else begin
            input_meta <= {pa_en, backoff};
            input_sync <= input_meta;
        end
    end

    // stage pattern for the code
    always_comb begin
        case (input_sync)
            3'b100:  wanted = 4'b1111;
            3'b101:  wanted = 4'b0111;
            3'b110:  wanted = 4'b0011;
            3'b111:  wanted = 4'b0001;
            default: wanted = 4'b0000;
        endcase
    end

    // The code bits can cross on different edges, so a new pattern is followed only once two samples agree.
    // Otherwise a change from 1 to 2 could pass through 0 or 3 and start a step the wrong way.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) target <= '0;
        else          target <= wanted;
    end

    assign settled = (wanted == target);

    // step toward the target
    // stages holds en4..en1 as a thermometer code, so a shift is exactly one enable changing.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stages     <= '0;
            wait_count <= '0;
        end else if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
        end else if (settled && (target & ~stages) != 0) begin
            stages     <= {stages[2:0], 1'b1};
            wait_count <= 2'(STEP_CLOCKS - 1);
        end else if (settled && (stages & ~target) != 0) begin
            stages     <= {1'b0, stages[3:1]};
            wait_count <= 2'(STEP_CLOCKS - 1);
        end
    end

    assign {en4, en3, en2, en1} = stages;

endmodule
