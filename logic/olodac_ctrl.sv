// OLODAC control logic

`timescale 1ns / 1ps

module olodac_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic [9:0]  code,
    output logic [20:0] drive_p,
    output logic [20:0] drive_n,
    output logic        fb_reset,
    output logic        refresh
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

    // Register the code and the array patterns
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_held    <= RESET_CODE;
            drive_p      <= RESET_PATTERN;
            drive_n      <= RESET_PATTERN;
            refresh      <= 1'b0;
            switch_close <= 1'b1;
        end else if (!run) begin
            code_held    <= RESET_CODE;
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
                drive_p      <= decode(code_held);
                drive_n      <= decode(~code_held);
                refresh      <= 1'b0;
                switch_close <= 1'b0;
            end
        end

    // Open the switches at the falling edge of the fourth cycle
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            switch_open <= 1'b0;
        else
            switch_open <= run && refresh && (phase == 2'd0);

    // The two flops change on opposite clock edges, so the gate never sees two inputs move at once.
    assign fb_reset = switch_close & ~switch_open;

endmodule
