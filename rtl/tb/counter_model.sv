// Reference model of the test-mode counter, written as one read procedure that
// follows the architecture's description cycle by cycle rather than as a state
// machine. It gives the code and done that the counter must show after each clk32 edge.

`timescale 1ns / 1ps

module counter_model (
    input  logic       clk32,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       clk_osc,
    output logic [9:0] code,
    output logic       done
);

    localparam int SETTLE_CYCLES = 640;
    localparam int PERIODS = 16;
    localparam int WINDOW_CYCLES = 1023;
    localparam int SYNC_STAGES = 2;

    // input samples at each clk32 edge, newest in bit 0
    bit [SYNC_STAGES + 1:0] enable_samples;
    bit [SYNC_STAGES + 1:0] osc_samples;

    initial begin
        code = '0;
        done = 1'b0;
    end

    // The counter decides on samples that have passed its two-flop
    // synchroniser, so it acts on the inputs as they were SYNC_STAGES edges ago.
    function automatic bit enabled();
        return enable_samples[SYNC_STAGES];
    endfunction

    function automatic bit started();
        return enable_samples[SYNC_STAGES] && !enable_samples[SYNC_STAGES + 1];
    endfunction

    function automatic bit osc_rose();
        return osc_samples[SYNC_STAGES] && !osc_samples[SYNC_STAGES + 1];
    endfunction

    task automatic tick();
        @(posedge clk32);
        enable_samples = {enable_samples[SYNC_STAGES:0], test_en === 1'b1};
        osc_samples    = {osc_samples[SYNC_STAGES:0], clk_osc === 1'b1};
    endtask

    // one read from the start edge; aborted when test_en has fallen
    task automatic read_code(output bit aborted);
        int  first_edge;
        int  periods;
        bit  counted;

        aborted = 1'b0;
        for (int cycle = 0; cycle < SETTLE_CYCLES && !aborted; cycle++) begin
            tick();
            aborted = !enabled();
        end

        first_edge = -1;
        periods = 0;
        counted = 1'b0;
        for (int cycle = 0; cycle < WINDOW_CYCLES && !aborted && !counted; cycle++) begin
            tick();
            aborted = !enabled();
            if (!aborted && osc_rose()) begin
                if (first_edge < 0)
                    first_edge = cycle;
                else
                    periods++;
                if (periods == PERIODS) begin
                    code = 10'(cycle - first_edge);
                    counted = 1'b1;
                end
            end
        end

        if (!aborted) begin
            if (!counted)
                code = 10'(WINDOW_CYCLES);
            done = 1'b1;
        end
    endtask

    always begin : reader
        bit aborted;

        wait (rst_n === 1'b1);
        forever begin
            code = '0;
            done = 1'b0;
            do tick(); while (!started());
            read_code(aborted);
            if (!aborted)
                do tick(); while (enabled());
        end
    end

    // asynchronous reset
    always @(negedge rst_n) begin
        disable reader;
        enable_samples = '0;
        osc_samples = '0;
        code = '0;
        done = 1'b0;
    end

endmodule
