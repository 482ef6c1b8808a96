// ----------------------------------------------------------------------------
// bist_wake_tb.sv    self-test outputs at wake from deep sleep
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_wake_tb;

    logic        clk, rst_n, ready, test;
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
    int              done_high = 0;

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
        if (done !== 1'b0) begin
            done_high++;
            $display("done is %b %s", done, when);
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    // Every flip-flop starts unknown, as after vddp has collapsed and come
    // back, and rst_n stays high throughout. ready is low while vddp ramps.
    initial begin
        a_pin     = '0;
        din_pin   = '0;
        we_pin    = 1'b0;
        pre_n_pin = 1'b0;
        wl_en_pin = 1'b0;
        sae_pin   = 1'b0;
        dout      = 'x;
        clk       = 1'b0;
        test      = 1'b0;
        rst_n     = 1'b1;

        // vddp ramping, clock stopped
        #0.5 ready = 1'b0;
        #1   check("while ready is low");
        dout = '0;

        // clamps released
        #1   ready = 1'b1;
        #1   check("after ready rose, clock stopped");

        // clock running with test low
        repeat (8) begin
            #1.25 clk = 1'b1;
            #0.1  check("after a rising edge");
            #1.15 clk = 1'b0;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("done_high = %0d", done_high);
        $finish;
    end

endmodule
