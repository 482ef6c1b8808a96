// ----------------------------------------------------------------------------
// acacia_cosim.sv    self-test and pin multiplexer for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// vlnggen lists the ports of the top module in its own order, so the logic
// meets ngspice through one input vector and one output vector. Bit 0 of
// each is the last node of its bracket in the deck.
module acacia_cosim (
    input  logic [19:0] from_spice,
    output logic [25:0] to_spice
);

    logic        clk, rst_n, ready, test;
    logic [15:0] dout;

    assign {clk, rst_n, ready, test, dout} = from_spice;

    logic [3:0]  a_bist, a;
    logic [15:0] din_bist, din;
    logic        we_bist, pre_n_bist, wl_en_bist, sae_bist;
    logic        we, pre_n, wl_en, sae, done, pass;

    acacia_bist bist (
        .clk, .rst_n, .ready, .test,
        .a(a_bist), .din(din_bist), .we(we_bist), .pre_n(pre_n_bist),
        .wl_en(wl_en_bist), .sae(sae_bist), .dout, .done, .pass
    );

    // user pins held at their standby levels
    acacia_pin_mux pin_mux (
        .test,
        .a_pin(4'd0), .din_pin(16'd0), .we_pin(1'b0), .pre_n_pin(1'b0),
        .wl_en_pin(1'b0), .sae_pin(1'b0),
        .a_bist, .din_bist, .we_bist, .pre_n_bist, .wl_en_bist, .sae_bist,
        .a, .din, .we, .pre_n, .wl_en, .sae
    );

    assign to_spice = {a, din, we, pre_n, wl_en, sae, done, pass};

endmodule
