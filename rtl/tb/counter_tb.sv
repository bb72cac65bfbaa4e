// Self-checking bench of the test-mode counter against counter_model

`timescale 1ns / 1ps

module counter_tb;

    localparam real CLK_PERIOD = 31.25;
    localparam real FIRST_RISE = CLK_PERIOD / 2;
    localparam int PERIODS = 16;
    localparam int TIMEOUT_CODE = 1023;
    localparam int READ_LIMIT = 640 + 1023 + 8;
    localparam int SEED = 20261224;

    logic       clk32 = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       clk_osc;
    logic [9:0] code;
    logic       done;
    logic [9:0] model_code;
    logic       model_done;

    counter dut (.*);

    counter_model model (
        .clk32,
        .rst_n,
        .test_en,
        .clk_osc,
        .code(model_code),
        .done(model_done)
    );

    always #(CLK_PERIOD / 2) clk32 = ~clk32;

    int failures = 0;
    int checks = 0;
    int reads = 0;
    string scenario = "start-up";
    int mismatches = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %s: %s at %0.3f ns", scenario, message, $realtime);
    endtask

    // cycle-by-cycle comparison with the model
    always @(negedge clk32) begin
        if (code !== model_code || done !== model_done) begin
            if (mismatches < 3)
                $display("  %s: code %0d done %b, model %0d done %b at %0.3f ns",
                         scenario, code, done, model_code, model_done, $realtime);
            mismatches++;
        end
    end

    task automatic begin_scenario(string name);
        scenario = name;
        mismatches = 0;
    endtask

    task automatic end_scenario();
        $display("%-44s code %4d  done %b", scenario, code, done);
        checks++;
        if (mismatches > 0)
            fail($sformatf("differs from the model on %0d cycles", mismatches));
    endtask

    // oscillator

    real osc_half = 250.0;
    real osc_offset = 1.0;
    bit  osc_on = 1'b0;
    int  osc_edges;
    real osc_first_edge;
    real osc_last_edge;

    // An edge on a clk32 rising edge would be a race between the counter's
    // flop and the model, so such an edge is moved 3 ps later.
    task automatic osc_drive(logic level);
        real phase;
        phase = $realtime - FIRST_RISE;
        phase = phase - CLK_PERIOD * $floor(phase / CLK_PERIOD);
        if (phase < 0.002 || phase > CLK_PERIOD - 0.002)
            #0.003;
        clk_osc = level;
    endtask

    always begin : oscillator
        wait (osc_on);
        @(posedge clk32);
        #(osc_offset);
        forever begin
            osc_drive(1'b1);
            #(osc_half);
            osc_drive(1'b0);
            #(osc_half);
        end
    end

    always @(posedge clk_osc) begin
        if (osc_edges == 0)
            osc_first_edge = $realtime;
        osc_last_edge = $realtime;
        osc_edges++;
    end

    task automatic run_osc(real frequency_mhz, real offset_ns);
        osc_on = 1'b0;
        disable oscillator;
        clk_osc = 1'b0;
        osc_half = 500.0 / frequency_mhz;
        osc_offset = offset_ns;
        osc_on = 1'b1;
    endtask

    task automatic hold_osc(logic level);
        osc_on = 1'b0;
        disable oscillator;
        clk_osc = level;
    endtask

    // stimulus

    // Inputs change away from clk32's rising edge, so the counter and the
    // model always sample the same value.
    task automatic set_test_en(logic level);
        @(negedge clk32);
        #3.1 test_en = level;
    endtask

    task automatic cycles(int count);
        repeat (count) @(negedge clk32);
    endtask

    task automatic wait_done(output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < READ_LIMIT && !seen; cycle++) begin
            @(negedge clk32);
            seen = done === 1'b1;
        end
    endtask

    // One read from a rise of test_en. A negative expected code means the
    // code is judged against the period that the bench measures on clk_osc.
    task automatic read_and_check(int expected);
        bit seen;

        if (test_en !== 1'b0) begin
            set_test_en(1'b0);
            cycles(4);
        end
        osc_edges = 0;
        set_test_en(1'b1);
        wait_done(seen);
        reads++;
        check_code(seen, expected);
    endtask

    task automatic check_code(bit seen, int expected);
        real ideal;

        checks++;
        if (!seen) begin
            fail("done never rose");
        end else if (expected >= 0) begin
            if (code !== 10'(expected))
                fail($sformatf("code %0d, expected %0d", code, expected));
        end else if (osc_edges < PERIODS + 1) begin
            fail($sformatf("only %0d clk_osc edges in the read", osc_edges));
        end else begin
            ideal = PERIODS * (osc_last_edge - osc_first_edge) / (osc_edges - 1) / CLK_PERIOD;
            if ($isunknown(code) || (code - ideal) >= 1.001 || (ideal - code) >= 1.001)
                fail($sformatf("code %0d for %0.3f clk32 cycles in 16 periods", code, ideal));
        end
    endtask

    task automatic expect_idle();
        checks++;
        if (code !== '0 || done !== 1'b0)
            fail($sformatf("code %0d done %b with the read stopped", code, done));
    endtask

    task automatic pulse_reset(real offset_ns);
        @(negedge clk32);
        #(offset_ns) rst_n = 1'b0;
        #1;
        checks++;
        if (code !== '0 || done !== 1'b0)
            fail($sformatf("code %0d done %b in reset", code, done));
        cycles(3);
        #5.3 rst_n = 1'b1;
    endtask

    int random_state = SEED;

    task automatic draw(output real fraction);
        fraction = ($random(random_state) & 32'hffff) / 65536.0;
    endtask

    real frequencies[] = '{1.76, 2.0, 2.24};
    real offsets[] = '{0.4, 8.3, 15.2, 23.9, 30.8};
    real extremes[] = '{0.54, 0.75, 1.0, 4.0, 8.0, 12.0};
    real slow[] = '{0.5, 0.45, 0.3};

    initial begin
        bit  seen;
        int  held_code;
        real frequency;

        rst_n = 1'b1;
        test_en = 1'b0;
        clk_osc = 1'b0;
        osc_edges = 0;
        #1 rst_n = 1'b0;
        cycles(4);
        #5.3 rst_n = 1'b1;
        cycles(4);

        // codes across the trim range at several clk_osc phases
        foreach (frequencies[i])
            foreach (offsets[j]) begin
                begin_scenario($sformatf("%0.2f MHz, osc %0.1f ns after clk32", frequencies[i], offsets[j]));
                run_osc(frequencies[i], offsets[j]);
                read_and_check(-1);
                if (frequencies[i] == 2.0 && code !== 10'd256)
                    fail($sformatf("code %0d at 2.0 MHz", code));
                end_scenario();
            end

        // Ends of the code range. Below about 0.532 MHz the 17th edge can miss
        // the window, depending on where the first edge falls. Above 16 MHz
        // clk_osc is high or low for less than a clk32 cycle and edges are lost.
        foreach (extremes[i]) begin
            begin_scenario($sformatf("%0.2f MHz", extremes[i]));
            run_osc(extremes[i], offsets[i % offsets.size()]);
            read_and_check(-1);
            end_scenario();
        end

        // dead, stuck and slow oscillators
        begin_scenario("clk_osc stuck low");
        hold_osc(1'b0);
        read_and_check(TIMEOUT_CODE);
        end_scenario();

        begin_scenario("clk_osc stuck high");
        hold_osc(1'b1);
        read_and_check(TIMEOUT_CODE);
        end_scenario();

        foreach (slow[i]) begin
            begin_scenario($sformatf("%0.2f MHz, too slow", slow[i]));
            run_osc(slow[i], offsets[i]);
            read_and_check(TIMEOUT_CODE);
            end_scenario();
        end

        // stuck high from a rise inside the window: one edge only
        begin_scenario("clk_osc stops high after one edge");
        hold_osc(1'b0);
        set_test_en(1'b0);
        cycles(4);
        set_test_en(1'b1);
        cycles(700);
        #7.7 clk_osc = 1'b1;
        wait_done(seen);
        check_code(seen, TIMEOUT_CODE);
        end_scenario();

        // repeated reads with test_en pulsed low between them
        begin_scenario("repeated reads");
        run_osc(2.0, 12.0);
        for (int pulse = 1; pulse <= 4; pulse++) begin
            read_and_check(256);
            set_test_en(1'b0);
            cycles(pulse);
            set_test_en(1'b1);
            wait_done(seen);
            check_code(seen, 256);
        end
        end_scenario();

        // no new read while test_en stays high
        begin_scenario("test_en held after done");
        run_osc(2.24, 5.0);
        read_and_check(-1);
        held_code = code;
        run_osc(1.0, 5.0);
        cycles(4000);
        checks++;
        if (code !== 10'(held_code) || done !== 1'b1)
            fail($sformatf("code %0d done %b after 4000 cycles, read gave %0d", code, done, held_code));
        end_scenario();

        // test_en falls and rises again inside a read
        foreach (offsets[i]) begin
            int stop_cycle;
            stop_cycle = 100 + 400 * i;
            begin_scenario($sformatf("test_en low after %0d cycles", stop_cycle));
            run_osc(1.76, offsets[i]);
            set_test_en(1'b0);
            cycles(4);
            set_test_en(1'b1);
            cycles(stop_cycle);
            set_test_en(1'b0);
            cycles(4);
            expect_idle();
            set_test_en(1'b1);
            osc_edges = 0;
            wait_done(seen);
            check_code(seen, -1);
            end_scenario();
        end

        // reset in the middle of a read, test_en held high throughout
        foreach (offsets[i]) begin
            int reset_cycle;
            reset_cycle = 200 + 350 * i;
            begin_scenario($sformatf("reset after %0d cycles", reset_cycle));
            run_osc(2.0, offsets[i]);
            set_test_en(1'b0);
            cycles(4);
            set_test_en(1'b1);
            cycles(reset_cycle);
            pulse_reset(offsets[i]);
            wait_done(seen);
            check_code(seen, 256);
            end_scenario();
        end

        begin_scenario("reset with done held");
        pulse_reset(9.9);
        wait_done(seen);
        check_code(seen, 256);
        end_scenario();

        // fixed-seed random reads
        for (int read = 0; read < 12; read++) begin
            real offset;
            real chance;
            real delay;
            draw(frequency);
            draw(offset);
            draw(chance);
            draw(delay);
            frequency = 0.55 + 9.45 * frequency;
            begin_scenario($sformatf("random read %0d, %0.3f MHz", read, frequency));
            run_osc(frequency, 0.1 + 31.0 * offset);
            if (chance < 0.25) begin
                set_test_en(1'b0);
                cycles(2);
                set_test_en(1'b1);
                cycles(int'(1600 * delay));
            end
            read_and_check(-1);
            end_scenario();
        end

        $display("reads = %0d", reads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
