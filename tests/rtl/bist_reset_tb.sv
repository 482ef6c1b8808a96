// ----------------------------------------------------------------------------
// bist_reset_tb.sv    unknown output bits after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_reset_tb;

    logic        clk, rst_n, test;
    logic        ready = 1'b1;
    logic [15:0] dout;

    logic [3:0]  a_pin;
    logic [15:0] din_pin;
    logic        we_pin, pre_n_pin, wl_en_pin, sae_pin;

    logic [3:0]  a_bist, a;
    logic [15:0] din_bist, din;
    logic        we_bist, pre_n_bist, wl_en_bist, sae_bist;
    logic        we, pre_n, wl_en, sae, done, pass;

    acacia_bist bist (
        .clk, .rst_n, .ready, .test,
        .a(a_bist), .din(din_bist), .we(we_bist), .pre_n(pre_n_bist),
        .wl_en(wl_en_bist), .sae(sae_bist), .dout, .done, .pass
    );

    acacia_pin_mux mux (
        .test,
        .a_pin, .din_pin, .we_pin, .pre_n_pin, .wl_en_pin, .sae_pin,
        .a_bist, .din_bist, .we_bist, .pre_n_bist, .wl_en_bist, .sae_bist,
        .a, .din, .we, .pre_n, .wl_en, .sae
    );

    // ========================================================================
    // Output bits
    // ========================================================================

    localparam int BITS = 50;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;

    assign outputs = {a_bist, din_bist, we_bist, pre_n_bist, wl_en_bist, sae_bist,
                      done, pass, a, din, we, pre_n, wl_en, sae};

    task automatic check(string when);
        int count = 0;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                count++;
            end
        if (count != 0)
            $display("%0d unknown output bits %s", count, when);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        // user pins at standby, macro output unknown as at power-up
        a_pin     = '0;
        din_pin   = '0;
        we_pin    = 1'b0;
        pre_n_pin = 1'b0;
        wl_en_pin = 1'b0;
        sae_pin   = 1'b0;
        dout      = 'x;
        clk       = 1'b0;
        test      = 1'b0;

        // reset with the clock stopped
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 check("in reset, test low");
        test = 1'b1;
        #1 check("in reset, test high");
        test = 1'b0;

        // idle after reset, clock running
        #1 rst_n = 1'b1;
        repeat (8) begin
            #1.25 clk = 1'b1;
            #0.1  check("idle, after a rising edge");
            #1.15 clk = 1'b0;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
