// ----------------------------------------------------------------------------
// acacia_latch_model.sv    real-number pin model of the macro
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module acacia_latch_model (
    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic        we,
    input  logic        pre_n,
    input  logic        wl_en,
    input  logic        sae,
    output logic [15:0] dout
);

    // ========================================================================
    // Datasheet minimums, ns
    // ========================================================================

    localparam real PHASE = 1.25;
    localparam real T_PRE = PHASE;
    localparam real T_AS  = PHASE;
    localparam real T_WS  = PHASE;
    localparam real T_WP  = 2 * PHASE;
    localparam real T_SAE = PHASE;
    localparam real T_SD  = 1.5 * PHASE;
    localparam real SLACK = 0.001;

    // ========================================================================
    // Block figures
    // ========================================================================

    real t_access_ns, t_sense_ns;
    real qcrit_n1_fc, qcrit_p1_fc, qcrit_n2_fc, qcrit_p2_fc;

    // A missing or unreadable figure stops the run, because a model with a
    // default in its place would pass on numbers that nobody measured.
    function automatic real figure(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "acacia_latch_model: +%s=VALUE is missing", name);
        if (!(value > 0.0))
            $fatal(1, "acacia_latch_model: +%s must be a positive number", name);
        return value;
    endfunction

    initial begin
        t_access_ns = figure("t_access_ns");
        t_sense_ns  = figure("t_sense_ns");
        qcrit_n1_fc = figure("qcrit_n1_fc");
        qcrit_p1_fc = figure("qcrit_p1_fc");
        qcrit_n2_fc = figure("qcrit_n2_fc");
        qcrit_p2_fc = figure("qcrit_p2_fc");
        if (t_sense_ns > T_SD)
            violation($sformatf("sense delay %0.3f ns exceeds tSD", t_sense_ns));
    end

    // ========================================================================
    // Storage and violations
    // ========================================================================

    logic [15:0] memory [16];
    int          violations = 0;

    // power-up content, neither solid nor a checkerboard
    initial
        for (int word = 0; word < 16; word++)
            memory[word] = 16'h5a3c ^ (16'h1357 * word[15:0]);

    initial dout = '0;

    function automatic void violation(input string text);
        violations++;
        $display("%0.3f ns: acacia_latch_model: violation: %s", $realtime, text);
    endfunction

    // ========================================================================
    // Pin timing
    // ========================================================================

    realtime     pre_fell = 0.0, pre_rose = 0.0, inputs_changed = 0.0;
    realtime     wl_rose = 0.0, sae_rose = 0.0;
    int          sae_falls = 0;
    logic [3:0]  row;
    logic [15:0] data;
    logic        writing = 1'b0;

    // Edges that coincide with the wordline's fall are legal, so every check
    // on what happened while the wordline was on is made from time stamps at
    // its falling edge, whatever order the simulator runs the edges in.
    always @(a or din or we)
        inputs_changed = $realtime;

    always @(negedge pre_n)
        pre_fell = $realtime;

    always @(posedge pre_n) begin
        pre_rose = $realtime;
        if (pre_rose - pre_fell < T_PRE - SLACK)
            violation($sformatf("tPRE of %0.3f ns", pre_rose - pre_fell));
    end

    always @(posedge wl_en) begin
        wl_rose = $realtime;
        row     = a;
        data    = din;
        writing = we;
        if (!pre_n)
            violation("wordline on during precharge");
        if (wl_rose - inputs_changed < T_AS - SLACK)
            violation($sformatf("tAS of %0.3f ns", wl_rose - inputs_changed));
        if (wl_rose - pre_rose < T_AS - SLACK)
            violation($sformatf("pre_n rose %0.3f ns before the wordline",
                                wl_rose - pre_rose));
    end

    always @(negedge wl_en) begin
        automatic realtime now = $realtime;
        if (inputs_changed > wl_rose + SLACK && inputs_changed < now - SLACK)
            violation("address, din or we changed while the wordline was on");
        if (pre_fell > wl_rose + SLACK && pre_fell < now - SLACK)
            violation("precharge turned on while the wordline was on");
        if (writing) begin
            if (now - wl_rose < T_WP - SLACK)
                violation($sformatf("tWP of %0.3f ns, word %0d not written",
                                    now - wl_rose, row));
            else
                memory[row] = data;
        end
    end

    // ========================================================================
    // Read
    // ========================================================================

    // t_sense counts from the sae pin, so a sae pin t_access - t_sense
    // after the wordline fires the columns at the 100 mV split; the wordline
    // itself lags wl_en, so an earlier sae is sure to misread.
    always @(posedge sae) begin
        automatic logic [15:0] word_read = memory[row];
        automatic int          falls     = sae_falls;
        sae_rose = $realtime;
        if (!wl_en)
            violation("sae with the wordline off");
        else if (writing)
            violation("sae during a write");
        else begin
            if (sae_rose - wl_rose < T_WS - SLACK)
                violation($sformatf("tWS of %0.3f ns", sae_rose - wl_rose));
            if (sae_rose - wl_rose < t_access_ns - t_sense_ns - SLACK)
                violation($sformatf("sae %0.3f ns after wl_en, before the bitline split",
                                    sae_rose - wl_rose));
        end

        // the output latch moves only while sae is high
        #(t_sense_ns);
        if (sae_falls == falls)
            dout <= word_read;
    end

    always @(negedge sae) begin
        automatic realtime width = $realtime - sae_rose;
        sae_falls++;
        if (width < T_SAE - SLACK)
            violation($sformatf("sae width of %0.3f ns", width));
        if (width < t_sense_ns - SLACK)
            violation($sformatf("sae fell %0.3f ns after rising, before dout changed", width));
    end

    // ========================================================================
    // Particle strike
    // ========================================================================

    // q is the light node and holds the data bit, qb the heavy node. An N
    // drain is reversed when its node is high, a P drain when its node is
    // low, and only a reversed junction collects the charge. The critical
    // charges are those of a sleeping cell.
    task automatic strike(input int word, input int bit_index, input string site,
                          input real charge_fc);
        logic q_struck;
        real  qcrit_fc;
        if (word < 0 || word > 15 || bit_index < 0 || bit_index > 15)
            $fatal(1, "acacia_latch_model: no cell at word %0d bit %0d", word, bit_index);
        case (site)
            "n1":    begin q_struck = 1'b1; qcrit_fc = qcrit_n1_fc; end
            "p1":    begin q_struck = 1'b0; qcrit_fc = qcrit_p1_fc; end
            "n2":    begin q_struck = 1'b0; qcrit_fc = qcrit_n2_fc; end
            "p2":    begin q_struck = 1'b1; qcrit_fc = qcrit_p2_fc; end
            default: $fatal(1, "acacia_latch_model: no site %s", site);
        endcase
        if (wl_en || pre_n || sae)
            violation("strike outside standby");
        if (memory[word][bit_index] == q_struck && charge_fc >= qcrit_fc) begin
            memory[word][bit_index] = !q_struck;
            $display("%0.3f ns: acacia_latch_model: %0.2f fC at %s flips word %0d bit %0d",
                     $realtime, charge_fc, site, word, bit_index);
        end
    endtask

endmodule
