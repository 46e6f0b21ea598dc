// OLODAC control logic testbench

`timescale 1ns / 1ps

module olodac_ctrl_tb;

    localparam real HALF_NS = 25.0;
    localparam int  SLOT_CYCLES = 4;
    localparam int  REFRESH_SLOTS = 512;
    localparam int  SYNC_EDGES = 2;
    localparam int  WAKE_CYCLES = 80;
    localparam int  REPORTED = 10;
    localparam int  RESET_CODE = 512;
    localparam int  SLOT_LIMIT = 100000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ready = 1'b0;
    logic [9:0]  code = 10'd512;
    logic        hold = 1'b0;
    logic [2:0]  slew = 3'd0;
    logic [20:0] drive_p;
    logic [20:0] drive_n;
    logic        fb_reset;
    logic        refresh;
    logic        pin_hold;

    olodac_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .ready    (ready),
        .code     (code),
        .hold     (hold),
        .slew     (slew),
        .drive_p  (drive_p),
        .drive_n  (drive_n),
        .fb_reset (fb_reset),
        .refresh  (refresh),
        .pin_hold (pin_hold)
    );

    int  seed = 1;
    bit  reset_mode = 1'b0;

    // Reference model state, updated at every clock edge
    int          released_edges = 0;
    bit          ready_before = 1'b0;
    int          enabled_edges = 0;
    int          cycle = -1;
    logic [9:0]  code_taken = 10'd512;
    logic [20:0] expect_p;
    logic [20:0] expect_n;
    logic        expect_fb_reset;
    logic        expect_refresh;
    logic        expect_pin_hold;
    int          applied = RESET_CODE;
    int          edges = 0;

    // Mode pins as sampled at the latest rising edges, index 0 the newest
    logic        hold_seen[3];
    logic [2:0]  slew_seen[5];
    logic [2:0]  slew_in_force;

    // Results
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int slots_run = 0;
    int refresh_slots = 0;
    int longest_run = 0;
    int held_refreshes = 0;
    int partial_steps = 0;

    // Array pattern of one side
    function automatic logic [20:0] pattern(input logic [9:0] value);
        logic [14:0] thermometer;
        logic [5:0]  binary;
        thermometer = (15'd1 << value[9:6]) - 15'd1;
        binary = {value[0], value[1], value[2], value[3], value[4], value[5]};
        return {binary, thermometer};
    endfunction

    localparam logic [20:0] RESET_PATTERN = 21'b000000_000000011111111;

    function automatic bit running();
        return cycle >= 0;
    endfunction

    function automatic int slot();
        return cycle / SLOT_CYCLES;
    endfunction

    function automatic int position();
        return cycle % SLOT_CYCLES;
    endfunction

    task automatic expect_reset(input logic refresh_level);
        expect_p = RESET_PATTERN;
        expect_n = RESET_PATTERN;
        expect_refresh = refresh_level;
        expect_fb_reset = 1'b1;
    endtask

    task automatic clear_modes();
        foreach (hold_seen[k])
            hold_seen[k] = 1'b0;
        foreach (slew_seen[k])
            slew_seen[k] = 3'd0;
        slew_in_force = 3'd0;
    endtask

    // Record the mode pins at a rising edge. The synchroniser flops hold zeros
    // while rst_n is low. hold acts two edges after it is sampled. A slew value
    // acts three edges after it is sampled, and only if the sample before it
    // was the same, so a value seen at one edge alone never acts.
    task automatic record_modes();
        for (int k = 2; k > 0; k--)
            hold_seen[k] = hold_seen[k - 1];
        for (int k = 4; k > 0; k--)
            slew_seen[k] = slew_seen[k - 1];
        hold_seen[0] = rst_n ? hold : 1'b0;
        slew_seen[0] = rst_n ? slew : 3'd0;
        if (slew_seen[3] == slew_seen[4])
            slew_in_force = slew_seen[3];
    endtask

    // Move the applied code toward the code taken at the last slot start, by
    // at most 2^(slew - 1), or onto it at once with slew 0. The slot after a
    // held refresh keeps the applied code unless slew is 0.
    task automatic model_ramp(input bit after_held_refresh);
        int step;
        int distance;

        if (slew_in_force == 3'd0) begin
            applied = code_taken;
            return;
        end
        if (after_held_refresh)
            return;
        step = 1 << (slew_in_force - 1);
        distance = int'(code_taken) - applied;
        if (distance > step)
            applied = applied + step;
        else if (distance < -step)
            applied = applied - step;
        else
            applied = code_taken;
        if (distance > step || distance < -step)
            partial_steps = partial_steps + 1;
    endtask

    // Model a rising edge. The logic sees rst_n and ready through its
    // synchronisers, holds the reset for WAKE_CYCLES once it sees both high,
    // and starts slot 0 at the rising edge after the hold.
    task automatic model_rise();
        bit start;
        bit enabled;

        start = enabled_edges > WAKE_CYCLES;
        edges = edges + 1;
        record_modes();

        if (rst_n)
            released_edges = released_edges + 1;
        enabled = released_edges >= SYNC_EDGES && ready_before;
        ready_before = ready;
        enabled_edges = enabled ? enabled_edges + 1 : 0;

        if (!start) begin
            cycle = -1;
            expect_reset(1'b0);
            expect_pin_hold = 1'b0;
            applied = RESET_CODE;
            return;
        end

        cycle = cycle + 1;

        // End the hold of a refresh 2 cycles into the next slot
        if (position() == 2 && slot() % REFRESH_SLOTS == 1)
            expect_pin_hold = 1'b0;
        if (position() != 0)
            return;

        slots_run = slots_run + 1;
        if (slot() > longest_run)
            longest_run = slot();
        if (slot() % REFRESH_SLOTS == 0) begin
            refresh_slots = refresh_slots + 1;
            expect_reset(1'b1);
            if (expect_pin_hold)
                held_refreshes = held_refreshes + 1;
        end else begin
            model_ramp(slot() % REFRESH_SLOTS == 1 && expect_pin_hold);
            expect_p = pattern(applied);
            expect_n = pattern(~applied[9:0]);
            expect_refresh = 1'b0;
            expect_fb_reset = 1'b0;
        end
        code_taken = code;
    endtask

    // Model a falling edge. The switches open at the fourth falling edge of a
    // refresh slot, and only if the logic still runs at that moment. With hold
    // set, the gates open at the falling edge before every refresh slot, the
    // first one after the start-up hold included, and stay open from there.
    task automatic model_fall();
        bit before_refresh;

        if (running() && expect_refresh && position() == SLOT_CYCLES - 1
                && enabled_edges > WAKE_CYCLES)
            expect_fb_reset = 1'b0;
        before_refresh = !running() || (position() == SLOT_CYCLES - 1
                                        && slot() % REFRESH_SLOTS == REFRESH_SLOTS - 1);
        if (enabled_edges > WAKE_CYCLES && before_refresh && hold_seen[1])
            expect_pin_hold = 1'b1;
    endtask

    // Apply the asynchronous reset
    always @(negedge rst_n) begin
        released_edges = 0;
        ready_before = 1'b0;
        enabled_edges = 0;
        cycle = -1;
        expect_reset(1'b0);
        expect_pin_hold = 1'b0;
        applied = RESET_CODE;
        clear_modes();
    end

    // Compare one output
    task automatic compare(input string name, input logic [20:0] actual, input logic [20:0] wanted);
        checks = checks + 1;
        if (actual !== wanted) begin
            failures = failures + 1;
            if (failures <= REPORTED && running())
                $display("mismatch at %0.1f ns, slot %0d cycle %0d: %0s is %0h, expected %0h",
                         $realtime, slot(), position(), name, actual, wanted);
            else if (failures <= REPORTED)
                $display("mismatch at %0.1f ns, holding the reset: %0s is %0h, expected %0h",
                         $realtime, name, actual, wanted);
        end
    endtask

    // Count unknown output bits
    task automatic count_unknowns();
        logic [44:0] outputs;
        outputs = {pin_hold, refresh, fb_reset, drive_n, drive_p};
        for (int k = 0; k < 45; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                unknowns = unknowns + 1;
    endtask

    // Sample the outputs 1 ns before every clock edge
    task automatic sample();
        if (reset_mode) begin
            count_unknowns();
            return;
        end
        compare("drive_p", drive_p, expect_p);
        compare("drive_n", drive_n, expect_n);
        compare("fb_reset", {20'd0, fb_reset}, {20'd0, expect_fb_reset});
        compare("refresh", {20'd0, refresh}, {20'd0, expect_refresh});
        compare("pin_hold", {20'd0, pin_hold}, {20'd0, expect_pin_hold});
    endtask

    // Assert rst_n after every process has started at time zero, so that its
    // falling edge reaches the asynchronous reset of every flop.
    initial
        rst_n <= 1'b0;

    // Run the clock and the model
    initial begin
        expect_reset(1'b0);
        expect_pin_hold = 1'b0;
        clear_modes();
        forever begin
            if (edges > SLOT_LIMIT * SLOT_CYCLES)
                $fatal(1, "the run passed %0d slots", SLOT_LIMIT);
            #(HALF_NS - 1.0);
            sample();
            #1.0;
            clk = ~clk;
            if (clk)
                model_rise();
            else
                model_fall();
        end
    end

    function automatic int draw(input int limit);
        return {$random(seed)} % limit;
    endfunction

    // Stimulus never changes within 3 ns of a clock edge, so that the model
    // and the flops sample the same value.
    task automatic settle_in_cycle();
        @(posedge clk);
        if (draw(2))
            #(3.0 + draw(19) + draw(1000) / 1000.0);
        else
            #(28.0 + draw(19) + draw(1000) / 1000.0);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count)
            @(posedge clk);
    endtask

    // Move the code at random in one cycle out of three
    task automatic stir();
        if (draw(3) == 0) begin
            #(draw(19) + draw(1000) / 1000.0);
            code = draw(1024);
        end
    endtask

    // Wait until the model is at a given slot and cycle
    task automatic wait_for(input int slot_number, input int cycle_number);
        forever begin
            @(posedge clk);
            #3.0;
            if (running() && slot() == slot_number && position() == cycle_number)
                return;
            stir();
        end
    endtask

    // Slot a few slots ahead in the current run, or in the next one
    function automatic int ahead(input int slots);
        return running() ? slot() + slots : slots;
    endfunction

    task automatic wait_running(input int slots);
        forever begin
            @(posedge clk);
            #3.0;
            if (running() && slot() >= slots)
                return;
        end
    endtask

    // Set the code for the next slot in the last cycle of the current one,
    // after moving it at random earlier in the slot
    task automatic apply(input logic [9:0] value);
        forever begin
            @(posedge clk);
            #3.0;
            if (!running())
                continue;
            if (position() == SLOT_CYCLES - 1)
                break;
            stir();
        end
        #(draw(19) + draw(1000) / 1000.0);
        code = value;
    endtask

    // Move the code at random moments, about twice a slot
    task automatic random_codes(input int slots);
        repeat (slots * SLOT_CYCLES) begin
            settle_in_cycle();
            if (draw(2) == 0)
                code = draw(1024);
        end
    endtask

    // Release rst_n and ready and wait for slot 1
    task automatic start();
        settle_in_cycle();
        rst_n = 1'b1;
        wait_cycles(draw(4));
        settle_in_cycle();
        ready = 1'b1;
        wait_running(1);
    endtask

    // Drop rst_n or ready at a given slot and cycle, and raise it again
    task automatic drop(input string signal, input int slot_number, input int cycle_number,
                        input bit second_half);
        wait_for(slot_number, cycle_number);
        #((second_half ? 25.0 : 0.0) + draw(19) + draw(1000) / 1000.0);
        if (signal == "rst_n")
            rst_n = 1'b0;
        else
            ready = 1'b0;
        wait_cycles(1 + draw(6));
        settle_in_cycle();
        code = draw(1024);
        if (signal == "rst_n")
            rst_n = 1'b1;
        else
            ready = 1'b1;
    endtask

    // Pulse a signal low between two rising edges
    task automatic pulse(input string signal);
        @(posedge clk);
        #(3.0 + draw(8));
        if (signal == "rst_n")
            rst_n = 1'b0;
        else
            ready = 1'b0;
        #(2.0 + draw(8));
        if (signal == "rst_n")
            rst_n = 1'b1;
        else
            ready = 1'b1;
        wait_running(1);
        random_codes(2);
    endtask

    // Hold ready low across exactly one rising edge
    task automatic ready_blip();
        @(posedge clk);
        #(28.0 + draw(19));
        ready = 1'b0;
        @(posedge clk);
        #(3.0 + draw(19));
        ready = 1'b1;
        wait_running(1);
        random_codes(2);
    endtask

    // Directed codes around every carry, then every code
    task automatic directed();
        int carry;

        for (int repeat_pair = 0; repeat_pair < 2; repeat_pair++) begin
            apply(10'd0);
            apply(10'd1023);
        end
        for (int element = 1; element < 16; element++) begin
            carry = element * 64;
            apply(carry - 1);
            apply(carry);
            apply(carry - 1);
            apply(carry);
        end
        for (int repeat_pair = 0; repeat_pair < 2; repeat_pair++) begin
            apply(10'd519);
            apply(10'd520);
        end
        for (int repeat_pair = 0; repeat_pair < 2; repeat_pair++) begin
            apply(10'd7);
            apply(10'd8);
        end
        for (int value = 0; value < 1024; value++)
            apply(value);
    endtask

    task automatic wait_slots(input int slots);
        wait_cycles(slots * SLOT_CYCLES);
    endtask

    // Wait until a given slot and cycle, then into a random moment of its first or second half
    task automatic wait_moment(input int slot_number, input int cycle_number, input bit second_half);
        wait_for(slot_number, cycle_number);
        #((second_half ? 25.0 : 0.0) + draw(19) + draw(1000) / 1000.0);
    endtask

    // First refresh slot at least 2 slots ahead
    function automatic int next_refresh();
        return ((slot() + 2) / REFRESH_SLOTS + 1) * REFRESH_SLOTS;
    endfunction

    // Hold a code long enough for the ramp of the present slew to reach it
    task automatic ramp_to(input logic [9:0] value);
        int step;
        step = (slew == 3'd0) ? 1024 : 1 << (slew - 1);
        apply(value);
        wait_slots(1024 / step + 3);
    endtask

    task automatic set_slew(input logic [2:0] value);
        settle_in_cycle();
        slew = value;
    endtask

    // Change slew in two parts one rising edge apart, so that the synchronisers
    // see the part-changed value at exactly one edge
    task automatic tear_slew(input logic [2:0] value);
        logic [2:0] first;
        first = 3'd1 + draw(7);
        settle_in_cycle();
        slew = (slew & ~first) | (value & first);
        settle_in_cycle();
        slew = value;
    endtask

    task automatic set_hold(input logic value);
        settle_in_cycle();
        hold = value;
    endtask

    // Set hold in one cycle of the slot before a refresh and clear it in the
    // refresh slot or the slot after
    task automatic hold_set_before_refresh(input int cycle_number);
        int refresh_slot;
        refresh_slot = next_refresh();
        wait_moment(refresh_slot - 1, cycle_number, draw(2));
        hold = 1'b1;
        wait_moment(refresh_slot + draw(2), draw(SLOT_CYCLES), draw(2));
        hold = 1'b0;
    endtask

    // Clear hold in one cycle of the slot before a refresh, after it was set long before
    task automatic hold_cleared_before_refresh(input int cycle_number);
        int refresh_slot;
        refresh_slot = next_refresh();
        wait_moment(refresh_slot - 2 - draw(8), draw(SLOT_CYCLES), draw(2));
        hold = 1'b1;
        wait_moment(refresh_slot - 1, cycle_number, draw(2));
        hold = 1'b0;
    endtask

    task automatic mode_test();
        $display("logic: ramps up and down at every slew setting");
        for (int rate = 1; rate < 8; rate++) begin
            set_slew(rate);
            ramp_to(10'd1023);
            ramp_to(10'd0);
            ramp_to(10'd517 + rate);
            ramp_to(10'd3 * rate);
        end

        $display("logic: new targets during a ramp");
        set_slew(3'd3);
        apply(10'd900);
        wait_slots(20);
        apply(10'd100);
        wait_slots(30);
        apply(10'd600);
        wait_slots(5);
        apply(10'd597);
        wait_slots(40);
        for (int rate = 1; rate < 8; rate++) begin
            set_slew(rate);
            random_codes(150);
        end

        $display("logic: slew changed mid-run, in one step and torn");
        set_slew(3'd1);
        ramp_to(10'd0);
        apply(10'd1023);
        for (int count = 0; count < 60; count++) begin
            if (count % 3 == 0)
                set_slew(draw(8));
            else
                tear_slew(draw(8));
            wait_cycles(draw(12));
            if (count % 10 == 9)
                apply(draw(1024));
        end
        set_slew(3'd0);
        random_codes(20);

        $display("logic: rst_n and ready dropped mid-ramp");
        set_slew(3'd1);
        for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++) begin
            drop("rst_n", ahead(10 + draw(30)), cycle_number, draw(2));
            ramp_to(10'd1023);
            drop("ready", ahead(10 + draw(30)), cycle_number, draw(2));
            ramp_to(10'd0);
        end

        $display("logic: hold set and cleared around refresh slots");
        for (int pass = 0; pass < 2; pass++) begin
            set_slew(pass ? 3'd3 : 3'd0);
            for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++)
                hold_set_before_refresh(cycle_number);
            for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++)
                hold_cleared_before_refresh(cycle_number);
        end

        $display("logic: hold kept set over refresh periods with ramps");
        set_slew(3'd2);
        set_hold(1'b1);
        random_codes(2 * REFRESH_SLOTS + 20);
        set_slew(3'd0);
        random_codes(REFRESH_SLOTS);

        $display("logic: rst_n and ready dropped in held refresh slots");
        set_slew(3'd1);
        drop("rst_n", ahead(3), draw(SLOT_CYCLES), draw(2));
        for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++)
            for (int half = 0; half < 2; half++) begin
                drop("rst_n", 0, cycle_number, half);
                drop("ready", 0, cycle_number, half);
            end
        for (int cycle_number = 0; cycle_number < 2; cycle_number++) begin
            drop("rst_n", 1, cycle_number, draw(2));
            drop("ready", 1, cycle_number, draw(2));
        end
        drop("rst_n", REFRESH_SLOTS, draw(SLOT_CYCLES), draw(2));
        drop("ready", REFRESH_SLOTS + 1, draw(2), draw(2));

        $display("logic: hold and slew cleared");
        set_hold(1'b0);
        set_slew(3'd0);
        wait_running(1);
        random_codes(REFRESH_SLOTS + 20);
    endtask

    task automatic main_test();
        $display("logic: reset release and start-up hold");
        wait_cycles(3);
        start();

        $display("logic: directed codes");
        directed();

        $display("logic: random codes over more than three refresh periods");
        random_codes(4 * REFRESH_SLOTS);

        $display("logic: rst_n and ready dropped in ordinary slots");
        for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++)
            for (int half = 0; half < 2; half++) begin
                drop("rst_n", ahead(2 + draw(20)), cycle_number, half);
                drop("ready", ahead(2 + draw(20)), cycle_number, half);
            end

        $display("logic: rst_n and ready dropped in refresh slots");
        for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++)
            for (int half = 0; half < 2; half++) begin
                drop("rst_n", 0, cycle_number, half);
                drop("ready", 0, cycle_number, half);
            end
        for (int cycle_number = 0; cycle_number < SLOT_CYCLES; cycle_number++) begin
            drop("rst_n", REFRESH_SLOTS, cycle_number, draw(2));
            drop("ready", REFRESH_SLOTS, cycle_number, draw(2));
        end

        $display("logic: short pulses on rst_n and ready");
        wait_running(1);
        for (int count = 0; count < 4; count++) begin
            pulse("rst_n");
            pulse("ready");
            ready_blip();
        end

        $display("logic: ready dropped during the start-up hold");
        settle_in_cycle();
        ready = 1'b0;
        wait_cycles(5);
        settle_in_cycle();
        ready = 1'b1;
        wait_cycles(80);
        settle_in_cycle();
        ready = 1'b0;
        wait_cycles(3);
        settle_in_cycle();
        ready = 1'b1;
        wait_running(1);
        random_codes(600);
    endtask

    // Unknown inputs while rst_n is held from time zero
    task automatic reset_test();
        code = 10'bx;
        ready = 1'bx;
        hold = 1'bx;
        slew = 3'bx;
        $display("logic: rst_n asserted at time zero, ready, code, hold and slew unknown");
        wait_cycles(20);
        settle_in_cycle();
        ready = 1'b0;
        code = draw(1024);
        hold = 1'b1;
        slew = 3'd2;
        wait_cycles(4);
        $display("logic: release and start-up hold");
        start();
        random_codes(40);
        $display("logic: rst_n and ready dropped in a running slot");
        drop("rst_n", ahead(3), 1, 1'b1);
        drop("ready", 0, 3, 1'b0);
        wait_running(1);
        random_codes(10);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        reset_mode = $test$plusargs("reset");
        $display("logic: seed %0d, %0s", seed, reset_mode ? "reset test" : "reference model");

        if (reset_mode) begin
            reset_test();
            $display("logic: %0d slots, %0d refresh slots", slots_run, refresh_slots);
            $display("logic.unknown_outputs = %0d", unknowns);
            $finish;
        end

        main_test();
        mode_test();
        $display("logic: %0d output checks, %0d slots, %0d refresh slots, longest run %0d slots",
                 checks, slots_run, refresh_slots, longest_run);
        $display("logic: %0d held refresh slots, %0d partial ramp steps", held_refreshes, partial_steps);

        // Refuse a run that never reached the periodic refresh
        if (longest_run < 3 * REFRESH_SLOTS)
            $fatal(1, "the model never ran three refresh periods without a break");
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
