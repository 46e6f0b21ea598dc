// OLODAC control logic, d_cosim wrapper

`timescale 1ns / 1ps

// The Icarus shim of d_cosim hangs on a port wider than 32 bits, so the
// 45-bit output vector is split into two ports. The d_cosim node list runs
// from cosim_out_high[23] down to cosim_out_low[0] as for one vector.
module olodac_ctrl_cosim (
    input  logic [16:0] cosim_in,
    output logic [23:0] cosim_out_high,
    output logic [20:0] cosim_out_low
);

    olodac_ctrl control (
        .clk      (cosim_in[0]),
        .rst_n    (cosim_in[1]),
        .ready    (cosim_in[2]),
        .code     (cosim_in[12:3]),
        .hold     (cosim_in[13]),
        .slew     (cosim_in[16:14]),
        .drive_p  (cosim_out_low),
        .drive_n  (cosim_out_high[20:0]),
        .fb_reset (cosim_out_high[21]),
        .refresh  (cosim_out_high[22]),
        .pin_hold (cosim_out_high[23])
    );

endmodule
