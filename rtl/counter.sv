// Test-mode period counter. Each rising edge of test_en starts one measurement:
// after 640 clk32 cycles of settling we count clk32 cycles from the first
// synchronised rising edge of clk_osc to the 17th, which gives 256 at 2.0 MHz.
// If 1023 cycles pass from the start of the window first, code is forced to 1023
// so that a dead or stuck oscillator never reads as a fast part.

// The Icarus shim of ngspice's d_cosim needs a timescale to convert times.
`timescale 1ns / 1ps

module counter (
    input  logic       clk32,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       clk_osc,
    output logic [9:0] code,
    output logic       done
);

    localparam int SETTLE_CYCLES = 640;
    localparam int PERIODS = 16;
    localparam logic [9:0] TIMEOUT_CODE = 10'd1023;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE,
        HOLD
    } state_t;

    state_t state;

    // synchronisers
    logic [1:0] enable_sync;
    logic       enable_last;
    logic [1:0] osc_sync;
    logic       osc_last;

    always_ff @(posedge clk32 or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            enable_last <= 1'b0;
            osc_sync    <= '0;
            osc_last    <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], test_en};
            enable_last <= enable_sync[1];
            osc_sync    <= {osc_sync[0], clk_osc};
            osc_last    <= osc_sync[1];
        end
    end

    wire enable    = enable_sync[1];
    wire start     = enable && !enable_last;
    wire osc_rise  = osc_sync[1] && !osc_last;

    // measurement
    logic [9:0] window;
    logic [9:0] cycles;
    logic [4:0] edges;

    always_ff @(posedge clk32 or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            window <= '0;
            cycles <= '0;
            edges  <= '0;
            code   <= '0;
            done   <= 1'b0;
        end else if (!enable) begin
            state  <= IDLE;
            window <= '0;
            cycles <= '0;
            edges  <= '0;
            code   <= '0;
            done   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    window <= '0;
                    if (start)
                        state <= SETTLE;
                end

                SETTLE: begin
                    window <= window + 10'd1;
                    if (window == 10'(SETTLE_CYCLES - 1)) begin
                        window <= '0;
                        cycles <= '0;
                        edges  <= '0;
                        state  <= MEASURE;
                    end
                end

                // The first edge loads cycles with 1, so at the 17th edge it
                // holds the number of clk32 cycles between the two edges.
                MEASURE: begin
                    window <= window + 10'd1;
                    if (edges != 0)
                        cycles <= cycles + 10'd1;

                    if (osc_rise) begin
                        edges <= edges + 5'd1;
                        if (edges == 0)
                            cycles <= 10'd1;
                    end

                    if (osc_rise && edges == 5'(PERIODS)) begin
                        code  <= cycles;
                        done  <= 1'b1;
                        state <= HOLD;
                    end else if (window == TIMEOUT_CODE - 10'd1) begin
                        code  <= TIMEOUT_CODE;
                        done  <= 1'b1;
                        state <= HOLD;
                    end
                end

                HOLD: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
