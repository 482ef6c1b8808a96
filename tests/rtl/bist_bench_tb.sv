// ----------------------------------------------------------------------------
// bist_bench_tb.sv    self-test and pins around the macro model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_bench_tb;

    import bist_bench_pkg::*;

    localparam real CLOCK_PERIOD = 2.5;      // 400 MHz
    localparam real PHASE        = 1.25;     // datasheet grid, pin operations
    localparam int  RUN_CYCLES   = 1000;     // 160 operations of 4 clocks, and margin
    localparam real SLEEP_FC     = 8.0;      // least critical charge of the specification

    // ========================================================================
    // Clock, reset and test pin
    // ========================================================================

    logic clk = 1'b0, clock_on = 1'b0, rst_n = 1'b0, test = 1'b0;

    // the macro model has no sleep mode, so ready stays high
    logic ready = 1'b1;

    // the clock stops low in standby
    always #(CLOCK_PERIOD / 2) clk = clock_on && !clk;

    // ========================================================================
    // Pins
    // ========================================================================

    logic [3:0]  a_pin = '0;
    logic [15:0] din_pin = '0;
    logic        we_pin = 1'b0, pre_n_pin = 1'b0, wl_en_pin = 1'b0, sae_pin = 1'b0;

    logic [3:0]  a_bist, a;
    logic [15:0] din_bist, din, dout;
    logic        we_bist, pre_n_bist, wl_en_bist, sae_bist;
    logic        we, pre_n, wl_en, sae;
    logic        done, pass;

    fault_t      fault_kind = NO_FAULT;
    int          fault_word = 0, fault_bit = 0, fault_other = 0;
    logic        fault_value = 1'b0;

    acacia_bist bist (
        .clk, .rst_n, .ready, .test,
        .a(a_bist), .din(din_bist), .we(we_bist), .pre_n(pre_n_bist),
        .wl_en(wl_en_bist), .sae(sae_bist), .dout, .done, .pass
    );

    acacia_pin_mux pin_mux (
        .test,
        .a_pin, .din_pin, .we_pin, .pre_n_pin, .wl_en_pin, .sae_pin,
        .a_bist, .din_bist, .we_bist, .pre_n_bist, .wl_en_bist, .sae_bist,
        .a, .din, .we, .pre_n, .wl_en, .sae
    );

    bist_fault_shim shim (
        .kind(fault_kind), .word(fault_word), .bit_index(fault_bit),
        .value(fault_value), .other(fault_other),
        .a, .din, .we, .pre_n, .wl_en, .sae, .dout
    );

    // ========================================================================
    // Bookkeeping
    // ========================================================================

    int failures = 0;
    int cases    = 0;

    function automatic void verdict(input string name, input logic ok, input string text);
        cases++;
        if (!ok)
            failures++;
        $display("case %-24s %-6s %s", name, ok ? "ok" : "FAILED", text);
    endfunction

    // ========================================================================
    // Self-test runs
    // ========================================================================

    task automatic self_test(input string name, input fault_t kind, input int word,
                             input int bit_index, input logic value, input int other,
                             input logic expect_pass);
        int   already = shim.model.violations;
        int   cycles = 0;
        logic finished, passed, idle;

        fault_kind  = kind;
        fault_word  = word;
        fault_bit   = bit_index;
        fault_value = value;
        fault_other = other;

        clock_on = 1'b1;
        test     = 1'b1;
        while (!done && cycles < RUN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        finished = done;
        passed   = pass;

        // test low returns the controller to idle with done and pass low
        test = 1'b0;
        repeat (4) @(posedge clk);
        #0.1;
        idle = !done && !pass && !pre_n_bist && !wl_en_bist && !sae_bist && !we_bist;
        clock_on   = 1'b0;
        fault_kind = NO_FAULT;
        #(4 * PHASE);

        verdict(name,
                finished && passed == expect_pass && idle &&
                shim.model.violations == already,
                $sformatf("done %0b pass %0b after %0d clocks, expected pass %0b, idle %0b, %0d violations",
                          finished, passed, cycles, expect_pass, idle,
                          shim.model.violations - already));
    endtask

    // ========================================================================
    // Pin operations at the datasheet minimums
    // ========================================================================

    // Each operation starts with precharge already on for at least a phase
    // and leaves one phase of precharge behind, in which a read is sampled.
    task automatic pin_operation(input logic write, input logic [3:0] word,
                                 input logic [15:0] value, input real ws, input real wp,
                                 input real sae_width, output logic [15:0] read_value);
        automatic real rest = 2 * PHASE - ws - sae_width;
        pre_n_pin = 1'b1;
        a_pin     = word;
        din_pin   = write ? value : '0;
        we_pin    = write;
        #(PHASE);
        wl_en_pin = 1'b1;
        if (write)
            #(wp);
        else begin
            #(ws);
            sae_pin = 1'b1;
            #(sae_width);
            sae_pin = 1'b0;
            if (rest > 0)
                #(rest);
        end
        pre_n_pin = 1'b0;
        wl_en_pin = 1'b0;
        we_pin    = 1'b0;
        sae_pin   = 1'b0;
        #(PHASE / 2);
        read_value = dout;
        #(PHASE / 2);
    endtask

    task automatic pin_write(input logic [3:0] word, input logic [15:0] value);
        logic [15:0] unused;
        pin_operation(1'b1, word, value, PHASE, 2 * PHASE, PHASE, unused);
    endtask

    task automatic pin_read(input logic [3:0] word, output logic [15:0] value);
        pin_operation(1'b0, word, '0, PHASE, 2 * PHASE, PHASE, value);
    endtask

    function automatic logic [15:0] checkerboard(input int word, input logic inverse);
        return (word[0] ^ inverse) ? 16'haaaa : 16'h5555;
    endfunction

    // ========================================================================
    // Strikes on a sleeping array
    // ========================================================================

    // Each pattern and its inverse put every cell in both states, so every
    // site of every cell is struck once with its junction reversed.
    task automatic sleep_strikes(input string name, input real charge_fc);
        int          already = shim.model.violations;
        int          flipped = 0;
        logic [15:0] value;
        string       sites [4] = '{"n1", "p1", "n2", "p2"};

        for (int inverse = 0; inverse < 2; inverse++) begin
            for (int word = 0; word < 16; word++)
                pin_write(word[3:0], checkerboard(word, inverse[0]));
            #(10 * PHASE);
            for (int word = 0; word < 16; word++)
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    foreach (sites[site])
                        shim.model.strike(word, bit_index, sites[site], charge_fc);
            #(10 * PHASE);
            for (int word = 0; word < 16; word++) begin
                pin_read(word[3:0], value);
                flipped += $countones(value ^ checkerboard(word, inverse[0]));
            end
        end

        verdict(name, flipped == 0 && shim.model.violations == already,
                $sformatf("%0.2f fC at every site of every cell, %0d bits flipped, %0d violations",
                          charge_fc, flipped, shim.model.violations - already));
    endtask

    // One cell struck just below and just above its site's critical charge
    // with the junction reversed, and above it in the other state. Only the
    // second strike may flip the cell.
    localparam int          STRUCK_WORD = 6;
    localparam int          STRUCK_BIT  = 11;
    localparam logic [15:0] STRUCK_MASK = 16'h1 << STRUCK_BIT;

    task automatic strike_threshold(input string site, input real qcrit_fc, input logic q_struck);
        int          already = shim.model.violations;
        logic [15:0] stored, value;
        logic        below, above, other_state;

        stored = q_struck ? STRUCK_MASK : ~STRUCK_MASK;
        pin_write(4'(STRUCK_WORD), stored);
        shim.model.strike(STRUCK_WORD, STRUCK_BIT, site, 0.99 * qcrit_fc);
        pin_read(4'(STRUCK_WORD), value);
        below = value != stored;

        shim.model.strike(STRUCK_WORD, STRUCK_BIT, site, 1.01 * qcrit_fc);
        pin_read(4'(STRUCK_WORD), value);
        above = value == (stored ^ STRUCK_MASK);

        pin_write(4'(STRUCK_WORD), ~stored);
        shim.model.strike(STRUCK_WORD, STRUCK_BIT, site, 1.01 * qcrit_fc);
        pin_read(4'(STRUCK_WORD), value);
        other_state = value != ~stored;

        verdict({"strike_threshold_", site},
                !below && above && !other_state && shim.model.violations == already,
                $sformatf("%0.2f fC: flips below %0b, above %0b, in the other state %0b",
                          qcrit_fc, below, above, other_state));
    endtask

    // ========================================================================
    // Timing checks of the model
    // ========================================================================

    task automatic timing_check(input string name, input logic write, input real ws,
                                input real wp, input real sae_width);
        int          already = shim.model.violations;
        logic [15:0] unused;
        pin_operation(write, 4'd2, 16'h1234, ws, wp, sae_width, unused);
        verdict(name, shim.model.violations > already,
                $sformatf("%0d violations flagged, at least 1 expected",
                          shim.model.violations - already));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    localparam fault_t COUPLINGS [2]      = '{COUPLING_RISE, COUPLING_FALL};
    localparam string  COUPLING_NAMES [2] = '{"coupling_rise", "coupling_fall"};

    initial begin
        #(4 * PHASE);
        rst_n = 1'b1;
        #(4 * PHASE);

        // self-test, good and faulty models
        self_test("march_good", NO_FAULT,   0,  0,  1'b0, 0, 1'b1);
        self_test("stuck_at_0", STUCK_CELL, 5,  3,  1'b0, 0, 1'b0);
        self_test("stuck_at_1", STUCK_CELL, 12, 14, 1'b1, 0, 1'b0);

        // every idempotent coupling fault, victim above and below its aggressor
        foreach (COUPLINGS[kind])
            for (int value = 0; value < 2; value++) begin
                self_test($sformatf("%s_to%0d_above", COUPLING_NAMES[kind], value),
                          COUPLINGS[kind], 4, 9, value[0], 5, 1'b0);
                self_test($sformatf("%s_to%0d_below", COUPLING_NAMES[kind], value),
                          COUPLINGS[kind], 9, 0, value[0], 8, 1'b0);
            end

        // wrong decode, and the same after all the faults
        self_test("decode_alias",     DECODE_ALIAS, 10, 0, 1'b0, 11, 1'b0);
        self_test("address_bit",      ADDRESS_BIT,  0,  2, 1'b1, 0,  1'b0);
        self_test("march_good_again", NO_FAULT,     0,  0, 1'b0, 0,  1'b1);

        // strikes with the clock stopped, read back through the pins
        sleep_strikes("sleep_strikes_8fc", SLEEP_FC);
        strike_threshold("n1", shim.model.qcrit_n1_fc, 1'b1);
        strike_threshold("p1", shim.model.qcrit_p1_fc, 1'b0);
        strike_threshold("n2", shim.model.qcrit_n2_fc, 1'b0);
        strike_threshold("p2", shim.model.qcrit_p2_fc, 1'b1);

        // timing faults must be flagged
        timing_check("short_tws", 1'b0, PHASE / 2, 2 * PHASE, PHASE);
        timing_check("short_sae", 1'b0, PHASE,     2 * PHASE, PHASE / 2);
        timing_check("short_twp", 1'b1, PHASE,     PHASE,     PHASE);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs is a failed run, never a pass
    initial begin
        #100us;
        $fatal(1, "bist_bench_tb: no result after 100 us");
    end

endmodule
