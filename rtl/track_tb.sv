// ---------------------------------------------------------------
// track_tb.sv  self-checking testbench of track
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module track_tb;

    localparam int  ONE    = 128;          // one LSB in accumulator units
    localparam int  TOP    = 64 * ONE - 1;
    localparam real PERIOD = 10.0;         // CLK_CTRL, 100 MHz

    logic       clock = 1'b0;
    logic       rst_n = 1'b1;
    logic       bb = 1'b0;
    logic       freeze = 1'b0;
    logic       dither = 1'b0;
    logic [2:0] shift = 3'd3;
    logic [5:0] preset = 6'd37;
    logic [5:0] dac;
    logic       rail;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    // reference integrator, in 1/128 LSB
    int model_accumulator;
    int model_residue;
    int model_code;

    track dut (.*);

    always #(PERIOD / 2) clock = ~clock;

    // checks
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s (dac %0d rail %0b)", $realtime, what, dac, rail);
        end
    endtask

    // Icarus 13 reads $isunknown of a concatenation as unknown, so each output is tested alone
    task automatic check_known(input string what);
        if ($isunknown(dac) || $isunknown(rail)) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %0.1f ns: unknown output after reset, %s", $realtime, what);
        end
    endtask

    function automatic bit at_rail(input int code);
        return code == 0 || code == 63;
    endfunction

    // stimulus: inputs change at the falling edge, outputs read just after the rising one
    task automatic cycle_held(input logic fast, input logic hold);
        @(negedge clock);
        bb = fast;
        freeze = hold;
        @(posedge clock);
        #1;
        check_known("cycle");
    endtask

    task automatic cycle(input logic fast);
        cycle_held(fast, freeze);
    endtask

    task automatic cycles(input logic fast, input int count);
        repeat (count) cycle(fast);
    endtask

    task automatic model_load(input int code);
        model_accumulator = code * ONE + ONE / 2;
        model_residue = 0;
        model_code = code;
    endtask

    task automatic model_step(input logic fast, input logic hold, input logic sd, input int k);
        int step, whole, sum;
        if (hold)
            return;
        step = ONE >> k;
        if (fast)
            model_accumulator = (model_accumulator < step) ? 0 : model_accumulator - step;
        else
            model_accumulator = (model_accumulator + step > TOP) ? TOP : model_accumulator + step;
        whole = model_accumulator / ONE;
        if (sd) begin
            sum = model_residue + model_accumulator % ONE;
            model_residue = sum % ONE;
            model_code = (whole == 63) ? 63 : whole + sum / ONE;
        end else begin
            model_residue = 0;
            model_code = whole;
        end
    endtask

    // reset with a preset; release half a cycle before a rising edge, then the loading edge,
    // which sees BB high so that an integrating load would show
    task automatic restart(input int code, input int k, input logic sd);
        @(negedge clock);
        bb = 1'b1;
        preset = code[5:0];
        shift = k[2:0];
        dither = sd;
        freeze = 1'b0;
        #1 rst_n = 1'b0;
        #1;
        check(dac == code[5:0], $sformatf("preset %0d shows at reset assertion", code));
        check(rail == at_rail(code), $sformatf("rail at reset, preset %0d", code));
        check_known("reset assertion");
        @(posedge clock);
        @(negedge clock);
        rst_n = 1'b1;
        @(posedge clock);
        #1;
        check(dac == code[5:0], $sformatf("preset %0d held by the loading edge", code));
        check_known("release");
        model_load(code);
    endtask

    task automatic expect_code(input int code, input string what);
        check(dac == code[5:0], $sformatf("%s: expected %0d", what, code));
    endtask

    initial begin
        int first, low, high, sum, count, base, mean_x256;
        bit stayed;

        // reset before any clock: outputs known at once
        #0.5 rst_n = 1'b0;
        #0.5;
        check(dac == 6'd37 && rail == 1'b0, "preset 37 at power-on reset");
        check_known("power-on reset");
        repeat (3) @(posedge clock);
        #1 check(dac == 6'd37, "preset 37 held while in reset");
        @(negedge clock) rst_n = 1'b1;

        // every preset loads, rails flagged
        for (int code = 0; code < 64; code += 1) begin
            restart(code, 3, 1'b0);
            check(rail == at_rail(code), $sformatf("rail after load, preset %0d", code));
        end

        // first edge after release ignores BB; then 1 LSB a cycle at k = 0
        restart(37, 0, 1'b0);
        cycle(1'b1);
        expect_code(36, "k 0, one fast cycle");
        cycle(1'b1);
        expect_code(35, "k 0, two fast cycles");
        cycle(1'b0);
        cycle(1'b0);
        cycle(1'b0);
        expect_code(38, "k 0, three slow cycles");

        // all fast: 64 cycles of 1/8 from 40.5 reach 32.5
        restart(40, 3, 1'b0);
        for (int n = 1; n <= 64; n++) begin
            cycle(1'b1);
            expect_code((40 * ONE + ONE / 2 - n * ONE / 8) / ONE, $sformatf("all fast, cycle %0d", n));
        end
        expect_code(32, "all fast, 64 cycles at k 3");

        // all slow: 64 cycles of 1/8 from 20.5 reach 28.5
        restart(20, 3, 1'b0);
        cycles(1'b0, 64);
        expect_code(28, "all slow, 64 cycles at k 3");

        // alternating: the code never moves
        restart(30, 1, 1'b0);
        stayed = 1'b1;
        for (int n = 0; n < 200; n++) begin
            cycle(!n[0]);
            stayed &= (dac == 6'd30);
        end
        check(stayed, "alternating BB holds the code");

        // 3 fast in 4: mean slope -2^-k / 2, 256 cycles at k 3 move 16 LSB
        restart(50, 3, 1'b0);
        for (int n = 0; n < 256; n++)
            cycle(n % 4 != 3);
        expect_code(34, "duty 3/4 fast, 256 cycles at k 3");

        // 1 fast in 4, k 5: +1/64 a cycle, 512 cycles move 8 LSB
        restart(10, 5, 1'b0);
        for (int n = 0; n < 512; n++)
            cycle(n % 4 == 0);
        expect_code(18, "duty 1/4 fast, 512 cycles at k 5");

        // bottom rail: saturates at 0, no wrap, flagged
        restart(3, 0, 1'b0);
        cycles(1'b1, 3);
        expect_code(0, "reach bottom rail");
        check(rail, "rail at 0");
        cycles(1'b1, 20);
        expect_code(0, "hold bottom rail");
        check(rail, "rail held at 0");
        cycle(1'b0);
        expect_code(1, "leave bottom rail at k 0");
        check(!rail, "rail clears at 1");

        // bottom rail at k 4: from exactly 0, 16 slow cycles to reach 1
        restart(1, 4, 1'b0);
        cycles(1'b1, 40);
        expect_code(0, "bottom rail at k 4");
        cycles(1'b0, 15);
        expect_code(0, "15 slow cycles from 0 at k 4");
        cycle(1'b0);
        expect_code(1, "16 slow cycles from 0 at k 4");

        // top rail: saturates at 63, no wrap, flagged
        restart(60, 0, 1'b0);
        cycles(1'b0, 3);
        expect_code(63, "reach top rail");
        check(rail, "rail at 63");
        cycles(1'b0, 20);
        expect_code(63, "hold top rail");
        restart(62, 2, 1'b1);
        cycles(1'b0, 40);
        expect_code(63, "top rail with dither");
        check(rail, "rail at 63 with dither");
        cycle(1'b1);
        expect_code(63, "63 and 95/128, dither clamped");
        cycles(1'b1, 2);
        expect_code(63, "63 and 31/128, dither clamped");
        check(rail, "rail from the integer part");
        cycle(1'b1);
        check(dac == 6'd62 || dac == 6'd63, "62 and 95/128 dithers between 62 and 63");
        check(!rail, "rail clears at 62");

        // freeze: no accumulation, code static with dither on, then resumes
        restart(25, 2, 1'b1);
        cycles(1'b0, 5);
        first = dac;
        stayed = 1'b1;
        for (int n = 0; n < 50; n++) begin
            cycle_held(n[0] | n[3], 1'b1);
            stayed &= (dac == first[5:0]);
        end
        check(stayed, "freeze holds the code");
        model_load(25);
        for (int n = 0; n < 5; n++)
            model_step(1'b0, 1'b0, 1'b1, 2);
        check(model_code == first, "model agrees before freeze");
        for (int n = 0; n < 3; n++)
            cycle_held(1'b0, 1'b0);
        for (int n = 0; n < 3; n++)
            model_step(1'b0, 1'b0, 1'b1, 2);
        check(dac == model_code[5:0], "accumulation resumes where freeze held it");

        // freeze across the release still loads the preset
        @(negedge clock);
        freeze = 1'b1;
        preset = 6'd12;
        #1 rst_n = 1'b0;
        @(negedge clock) rst_n = 1'b1;
        cycles(1'b1, 3);
        expect_code(12, "preset loads under freeze");
        @(negedge clock) freeze = 1'b0;

        // sigma-delta: mean equals the fraction, values only the two neighbours
        for (int walk = 0; walk < 128; walk += 19) begin
            restart(37, 7, 1'b1);
            cycles(1'b0, walk);
            // alternate so that the accumulator sits at base - 1/128 and base
            base = 37 * ONE + ONE / 2 + walk;
            mean_x256 = 2 * base - 1;
            sum = 0;
            low = 64;
            high = -1;
            count = 1024;
            for (int n = 0; n < count; n++) begin
                cycle(!n[0]);
                sum += dac;
                low = (dac < low) ? dac : low;
                high = (dac > high) ? dac : high;
            end
            // first-order error stays inside one LSB, so the sum is within 1 of count times the mean
            check(2 * ONE * sum >= mean_x256 * count - 2 * ONE &&
                  2 * ONE * sum <= mean_x256 * count + 2 * ONE,
                  $sformatf("dither mean %0d/1024 against %0.4f", sum,
                            real'(mean_x256) / (2 * ONE)));
            check(low >= (base - 1) / ONE && high <= base / ONE + 1,
                  $sformatf("dither range %0d to %0d", low, high));
        end

        // no dither: the integer part alone
        restart(37, 7, 1'b0);
        cycles(1'b0, 100);
        sum = 0;
        for (int n = 0; n < 256; n++) begin
            cycle(!n[0]);
            sum += dac;
        end
        check(sum == 256 * 38, "no dither gives the integer part");

        // random BB, freeze and dither against the reference integrator
        restart(31, 3, 1'b1);
        begin
            logic [31:0] seed;
            logic fast, hold;
            int mismatches;
            seed = 32'd17;
            mismatches = 0;
            for (int n = 0; n < 4000; n++) begin
                // fixed linear congruential sequence, simulator independent
                seed = seed * 32'd1103515245 + 32'd12345;
                fast = seed[16];
                hold = seed[27:24] == 4'd0;
                if (n % 500 == 0)
                    shift = (n / 500) % 8;
                if (n % 700 == 0)
                    dither = ~dither;
                @(negedge clock);
                bb = fast;
                freeze = hold;
                @(posedge clock);
                #1;
                check_known("random run");
                model_step(fast, hold, dither, shift);
                if (dac != model_code[5:0] || rail != at_rail(model_accumulator / ONE))
                    mismatches++;
            end
            freeze = 1'b0;
            check(mismatches == 0, $sformatf("%0d mismatches with the reference", mismatches));
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "track_tb: %0d failures", failures);
        $finish;
    end

    // watchdog
    initial begin
        #50ms;
        $fatal(1, "track_tb: time-out");
    end

endmodule
