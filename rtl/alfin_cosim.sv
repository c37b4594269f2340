`timescale 1ns / 1ps
`default_nettype none

// d_cosim maps the nodes of each bracket in the instance line onto a vector
// from its top bit down, so both brackets list the signals in this order:
//   inputs   [2:0]  clk enable q
//   outputs  [11:0] wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk bit ready fail
// wake, bit, ready and fail change on the rising edge of clk; trk, sel, lift and preset on the
// falling edge; lclk is wake with clk low
module alfin_cosim (
    input  wire [2:0]  inputs,
    output wire [11:0] outputs
);

    alfin_logic logic_core (
        .clk    (inputs[2]),
        .enable (inputs[1]),
        .q      (inputs[0]),
        .wake   (outputs[11]),
        .trk_a  (outputs[10]),
        .trk_b  (outputs[9]),
        .sel_a  (outputs[8]),
        .sel_b  (outputs[7]),
        .lift_a (outputs[6]),
        .lift_b (outputs[5]),
        .preset (outputs[4]),
        .lclk   (outputs[3]),
        .\bit   (outputs[2]),
        .ready  (outputs[1]),
        .fail   (outputs[0])
    );

endmodule

`default_nettype wire
