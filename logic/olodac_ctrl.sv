// OLODAC control logic

`timescale 1ns / 1ps

module olodac_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic [9:0]  code,
    input  logic        hold,
    input  logic [2:0]  slew,
    output logic [20:0] drive_p,
    output logic [20:0] drive_n,
    output logic        fb_reset,
    output logic        refresh,
    output logic        pin_hold
);

    localparam logic [9:0] RESET_CODE = 10'd512;

    // Map a side value to its drive pattern
    function automatic logic [20:0] decode(input logic [9:0] value);
        logic [20:0] pattern;
        for (int k = 0; k < 15; k++)
            pattern[k] = (k < value[9:6]);
        for (int i = 0; i < 6; i++)
            pattern[15 + i] = value[5 - i];
        return pattern;
    endfunction

    localparam logic [20:0] RESET_PATTERN = decode(RESET_CODE);

    // Clock cycles of the start-up hold, 4 us at 20 MHz. After power-up the
    // output common mode in reset comes within 10 mV of its final value at
    // most 2.5 us after ready rises, and within 3 mV by the end of the hold.
    // A reset that ends far from it stores a wrong charge on Cf.
    localparam logic [7:0] WAKE_CYCLES = 8'd80;

    logic [1:0] reset_sync;
    logic [1:0] ready_sync;
    logic       enable;
    logic [7:0] wake;
    logic       run;
    logic [1:0] phase;
    logic [8:0] slot;
    logic       slot_start;
    logic [9:0] code_held;
    logic       switch_close;
    logic       switch_open;
    logic [1:0] hold_sync;
    logic       hold_early;
    logic       hold_window;
    logic [2:0] slew_meta;
    logic [2:0] slew_sync;
    logic [2:0] slew_last;
    logic [2:0] slew_rate;
    logic [9:0] applied;
    logic [9:0] applied_next;
    logic [9:0] distance;
    logic [6:0] step;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Synchronise ready from the level shifter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ready_sync <= 2'b00;
        else
            ready_sync <= {ready_sync[0], ready};

    assign enable = reset_sync[1] & ready_sync[1];

    // Hold the reset configuration for WAKE_CYCLES after rst_n and ready are both high
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wake <= 8'd0;
        else if (!enable)
            wake <= 8'd0;
        else if (wake != WAKE_CYCLES)
            wake <= wake + 8'd1;

    assign run = enable & (wake == WAKE_CYCLES);

    // The first rising edge with run high starts slot 0, which is a refresh slot.
    assign slot_start = run && (phase == 2'd0);

    // Count clock cycles and slots
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= 2'd0;
            slot  <= 9'd0;
        end else if (!run) begin
            phase <= 2'd0;
            slot  <= 9'd0;
        end else begin
            phase <= phase + 2'd1;
            if (slot_start)
                slot <= slot + 9'd1;
        end

    // Synchronise the hold pin
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            hold_sync <= 2'b00;
        else
            hold_sync <= {hold_sync[0], hold};

    // Synchronise the slew pins. A change of several bits can be sampled half done at one edge,
    // so a value is taken only once two successive synchronised samples agree.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slew_meta <= 3'd0;
            slew_sync <= 3'd0;
            slew_last <= 3'd0;
            slew_rate <= 3'd0;
        end else begin
            slew_meta <= slew;
            slew_sync <= slew_meta;
            slew_last <= slew_sync;
            if (slew_sync == slew_last)
                slew_rate <= slew_sync;
        end

    // Step the applied code toward the held one
    // hold_window is still high at the start of the slot after a held refresh. That slot keeps the
    // applied code, so that the held pins never take two steps at once.
    always_comb begin
        step = 7'd1 << (slew_rate - 3'd1);
        distance = (code_held > applied) ? code_held - applied : applied - code_held;
        if (slew_rate == 3'd0)
            applied_next = code_held;
        else if (hold_window)
            applied_next = applied;
        else if (distance <= {3'd0, step})
            applied_next = code_held;
        else if (code_held > applied)
            applied_next = applied + {3'd0, step};
        else
            applied_next = applied - {3'd0, step};
    end

    // Register the code and the array patterns
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_held    <= RESET_CODE;
            applied      <= RESET_CODE;
            drive_p      <= RESET_PATTERN;
            drive_n      <= RESET_PATTERN;
            refresh      <= 1'b0;
            switch_close <= 1'b1;
        end else if (!run) begin
            code_held    <= RESET_CODE;
            applied      <= RESET_CODE;
            drive_p      <= RESET_PATTERN;
            drive_n      <= RESET_PATTERN;
            refresh      <= 1'b0;
            switch_close <= 1'b1;
        end else if (slot_start) begin
            code_held <= code;
            if (slot == 9'd0) begin
                drive_p      <= RESET_PATTERN;
                drive_n      <= RESET_PATTERN;
                refresh      <= 1'b1;
                switch_close <= 1'b1;
            end else begin
                applied      <= applied_next;
                drive_p      <= decode(applied_next);
                drive_n      <= decode(~applied_next);
                refresh      <= 1'b0;
                switch_close <= 1'b0;
            end
        end

    // Open the gates half a cycle before a refresh slot
    // The arrays and the reset switches move the OTA outputs within a few ns of the slot's first
    // edge, faster than the gates open, so the gates open at the falling edge before it while the
    // pins still carry the settled code.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            hold_early <= 1'b0;
        else
            hold_early <= run && hold_sync[1] && phase == 2'd0 && slot == 9'd0;

    // Keep the gates open through the refresh slot and drop them 2 cycles into the next slot
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            hold_window <= 1'b0;
        else if (!run)
            hold_window <= 1'b0;
        else if (slot_start && slot == 9'd0)
            hold_window <= hold_early;
        else if (phase == 2'd2 && slot == 9'd2)
            hold_window <= 1'b0;

    // The two flops change on opposite clock edges and overlap at the slot start, so the gate
    // never sees two inputs move at once. run drops pin_hold at once when rst_n or ready falls.
    assign pin_hold = (hold_early & run) | hold_window;

    // Open the switches at the falling edge of the fourth cycle
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            switch_open <= 1'b0;
        else
            switch_open <= run && refresh && (phase == 2'd0);

    // The two flops change on opposite clock edges, so the gate never sees two inputs move at once.
    assign fb_reset = switch_close & ~switch_open;

endmodule
