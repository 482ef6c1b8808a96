// ----------------------------------------------------------------------------
// bist_sequence_tb.sv    March C- order and pin phases on a plain memory
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_sequence_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ready = 1'b1;
    logic        test = 1'b0;
    logic [3:0]  a;
    logic [15:0] din, dout;
    logic        we, pre_n, wl_en, sae, done, pass;

    // stuck bit: word, bit, value; word 16 means none
    int          stuck_word = 16;
    int          stuck_bit  = 0;
    logic        stuck_value = 1'b0;

    acacia_bist dut (.*);

    always #1.25 clk = !clk;

    // ========================================================================
    // Behavioural memory
    // ========================================================================

    logic [15:0] memory [16];

    always @(posedge clk)
        if (wl_en && we) begin
            memory[a] = din;
            if (a == stuck_word)
                memory[a][stuck_bit] = stuck_value;
        end

    // bad_read: ordinal of one read that returns inverted data, 0 for none
    int reads = 0;
    int bad_read = 0;

    always @(posedge sae) begin
        reads++;
        dout <= (reads == bad_read) ? ~memory[a] : memory[a];
    end

    // ========================================================================
    // Reference sequence
    // ========================================================================

    // write, address, data
    typedef logic [5:0] op_t;

    op_t reference [$];
    op_t seen      [$];
    int  errors;
    bit  aborting;

    task automatic add_element(bit down, int count, bit write0, bit data0,
                               bit write1, bit data1);
        for (int i = 0; i < 16; i++) begin
            logic [3:0] address = down ? 4'(15 - i) : 4'(i);
            reference.push_back({write0, address, data0});
            if (count == 2)
                reference.push_back({write1, address, data1});
        end
    endtask

    // ========================================================================
    // Pin phase monitor
    // ========================================================================

    int precharge_cycles, wordline_cycles, sense_cycles, sense_start;

    always @(posedge clk) begin
        #0.1;
        if (!pre_n && (wl_en || we || sae)) begin
            $display("ERROR %0t: control high during precharge", $time);
            errors++;
        end
        if (sae && !wl_en) begin
            $display("ERROR %0t: sae without wl_en", $time);
            errors++;
        end
    end

    // one operation from pre_n rising to pre_n falling
    always @(posedge pre_n) begin
        logic [3:0]  address;
        logic [15:0] data;
        logic        write;
        int          cycles, wordline, sense_at, sensed;

        @(negedge clk);
        address = a;
        data    = din;
        write   = we;
        cycles  = 0;
        wordline = 0;
        sensed  = 0;
        sense_at = -1;

        while (pre_n) begin
            if (wl_en) wordline++;
            if (sae) begin
                sensed++;
                if (sense_at < 0) sense_at = cycles;
            end
            if (a !== address || din !== data || we !== write) begin
                $display("ERROR %0t: address, data or we moved in an operation", $time);
                errors++;
            end
            cycles++;
            @(negedge clk);
        end

        if (!aborting && (cycles != 3 || wordline != 2 || (write ? sensed != 0 : (sensed != 1 || sense_at != 2)))) begin
            $display("ERROR %0t: phases %0d wordline %0d sense %0d at %0d",
                     $time, cycles, wordline, sensed, sense_at);
            errors++;
        end
        if (data !== {16{data[0]}}) begin
            $display("ERROR %0t: data not solid", $time);
            errors++;
        end
        seen.push_back({write, address, data[0]});
    end

    // ========================================================================
    // Runs
    // ========================================================================

    task automatic run(output logic result, output int cycles);
        seen.delete();
        reads = 0;
        test = 1'b1;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(posedge clk);
            cycles++;
        end
        #0.1;
        result = pass;
        test = 1'b0;
        repeat (4) @(posedge clk);
        #0.1;
        if (done || pass || pre_n || a || din || we || wl_en || sae) begin
            $display("ERROR: outputs not at standby after test fell");
            errors++;
        end
    endtask

    logic result;
    int   cycles;

    // faulty memories
    int   stuck_word_list  [4] = '{0, 15, 7, 15};
    int   stuck_bit_list   [4] = '{0, 15, 3, 9};
    logic stuck_value_list [4] = '{1'b1, 1'b0, 1'b0, 1'b1};
    int   bad_read_list    [2] = '{1, 80};

    initial begin
        errors = 0;
        dout = 16'hxxxx;
        foreach (memory[i]) memory[i] = 16'hxxxx;

        // up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
        add_element(0, 1, 1, 0, 0, 0);
        add_element(0, 2, 0, 0, 1, 1);
        add_element(0, 2, 0, 1, 1, 0);
        add_element(1, 2, 0, 0, 1, 1);
        add_element(1, 2, 0, 1, 1, 0);
        add_element(0, 1, 0, 0, 0, 0);

        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // good memory
        run(result, cycles);
        if (seen.size() != reference.size()) begin
            $display("ERROR: %0d operations, expected %0d", seen.size(), reference.size());
            errors++;
        end
        foreach (reference[i])
            if (i < seen.size() && seen[i] !== reference[i]) begin
                $display("ERROR: operation %0d is %b, expected %b", i, seen[i], reference[i]);
                errors++;
            end
        $display("good memory: pass %b after %0d cycles, %0d operations", result, cycles, seen.size());
        if (result !== 1'b1) errors++;

        // stuck memories
        foreach (stuck_word_list[i]) begin
            stuck_word  = stuck_word_list[i];
            stuck_bit   = stuck_bit_list[i];
            stuck_value = stuck_value_list[i];
            run(result, cycles);
            $display("stuck-at-%0d word %0d bit %0d: pass %b",
                     stuck_value, stuck_word, stuck_bit, result);
            if (result !== 1'b0) errors++;
        end
        stuck_word = 16;

        // one wrong read, the first and the last
        foreach (bad_read_list[i]) begin
            bad_read = bad_read_list[i];
            run(result, cycles);
            $display("read %0d inverted: pass %b", bad_read, result);
            if (result !== 1'b0) errors++;
        end
        bad_read = 0;

        // test dropped in the middle
        aborting = 1'b1;
        test = 1'b1;
        repeat (300) @(posedge clk);
        test = 1'b0;
        repeat (4) @(posedge clk);
        aborting = 1'b0;
        #0.1;
        if (done || pass || pre_n || a || din || we || wl_en || sae) begin
            $display("ERROR: outputs not at standby after an aborted run");
            errors++;
        end

        // good memory again after the abort
        run(result, cycles);
        if (result !== 1'b1) errors++;

        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "March C- sequence check failed");
        $finish;
    end

endmodule
