// Reset test of the counter: no output may be x or z once reset has been asserted

`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real CLK_PERIOD = 31.25;

    logic       clk32 = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       clk_osc;
    logic [9:0] code;
    logic       done;

    counter dut (.*);

    bit clock_on = 1'b0;
    always begin
        wait (clock_on);
        #(CLK_PERIOD / 2) clk32 = ~clk32;
    end

    always begin
        wait (clock_on && test_en === 1'b1);
        #250.7 clk_osc = ~clk_osc;
    end

    int unknowns = 0;
    int checks = 0;
    string phase;

    task automatic check_outputs();
        checks++;
        if ($isunknown(code)) begin
            unknowns++;
            $display("UNKNOWN code %b %s at %0.3f ns", code, phase, $realtime);
        end
        if ($isunknown(done)) begin
            unknowns++;
            $display("UNKNOWN done %b %s at %0.3f ns", done, phase, $realtime);
        end
    endtask

    task automatic check_cycles(int count);
        repeat (count) begin
            @(negedge clk32);
            check_outputs();
        end
    endtask

    initial begin
        // Reset must clear the outputs with clk32 stopped and every other input unknown.
        phase = "in reset, no clock";
        rst_n = 1'bx;
        test_en = 1'bx;
        clk_osc = 1'bx;
        #10 rst_n = 1'b0;
        #1 check_outputs();

        phase = "in reset, clock running";
        clock_on = 1'b1;
        check_cycles(8);

        phase = "after release";
        test_en = 1'b0;
        clk_osc = 1'b0;
        check_cycles(2);
        #5.3 rst_n = 1'b1;
        check_cycles(16);

        phase = "during a read";
        #3.1 test_en = 1'b1;
        check_cycles(1000);

        phase = "reset inside a read";
        #11.9 rst_n = 1'b0;
        #0.5 check_outputs();
        check_cycles(3);
        #5.3 rst_n = 1'b1;
        check_cycles(2000);

        phase = "reset with done held";
        #7.2 rst_n = 1'b0;
        #0.5 check_outputs();
        #20 rst_n = 1'b1;
        check_cycles(100);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
