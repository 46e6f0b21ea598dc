// Drive registers on the kit's flop with set and reset

module \$adffe (CLK, ARST, EN, D, Q);
    parameter WIDTH = 1;
    parameter CLK_POLARITY = 1'b1;
    parameter EN_POLARITY = 1'b1;
    parameter ARST_POLARITY = 1'b1;
    parameter ARST_VALUE = 0;

    input CLK, ARST, EN;
    input [WIDTH-1:0] D;
    output [WIDTH-1:0] Q;

    // Take only rising-edge registers with an active-low reset
    wire _TECHMAP_FAIL_ = !CLK_POLARITY || ARST_POLARITY;

    // Hold each bit through its own scan input, so that Q drives the pin and nothing else
    // of the logic. Each bit is set or cleared to its reset value.
    wire hold = EN_POLARITY ? !EN : EN;
    genvar index;
    generate
        for (index = 0; index < WIDTH; index = index + 1) begin : line
            sg13g2_sdfbbp_1 flop (
                .CLK(CLK),
                .D(D[index]),
                .SCD(Q[index]),
                .SCE(hold),
                .SET_B(ARST_VALUE[index] ? ARST : 1'b1),
                .RESET_B(ARST_VALUE[index] ? 1'b1 : ARST),
                .Q(Q[index]),
                .Q_N()
            );
        end
    endgenerate
endmodule
