// ----------------------------------------------------------------------------
// acacia_bist.sv    March C- self-test controller
// ----------------------------------------------------------------------------

module acacia_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic        test,
    output logic [3:0]  a,
    output logic [15:0] din,
    output logic        we,
    output logic        pre_n,
    output logic        wl_en,
    output logic        sae,
    input  logic [15:0] dout,
    output logic        done,
    output logic        pass
);

    // ========================================================================
    // Reset
    // ========================================================================

    // The macro's ready is low while vddp is off or ramping, so flip-flops
    // that power up at random are cleared before they can report a test.
    // Its release needs no synchroniser, because every register holds its
    // reset value until test_sync rises two clocks later.
    logic reset_n;

    assign reset_n = rst_n && ready;

    // ========================================================================
    // Test pin synchroniser
    // ========================================================================

    logic test_meta, test_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end

    // ========================================================================
    // March C- sequence
    // ========================================================================

    // Elements: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
    typedef enum logic [1:0] {IDLE, RUN, FLUSH, FINISHED} state_t;

    state_t      state;
    logic [1:0]  phase;
    logic [2:0]  element;
    logic [3:0]  word;
    logic        step;

    logic        read_op, op_data, last_step, last_op, descending;
    logic [3:0]  address;

    always_comb begin
        read_op    = (step == 1'b0) && (element != 3'd0);
        op_data    = read_op ? (element == 3'd2 || element == 3'd4)
                             : (element == 3'd1 || element == 3'd3);
        last_step  = step || element == 3'd0 || element == 3'd5;
        last_op    = last_step && element == 3'd5 && word == 4'd15;
        descending = element == 3'd3 || element == 3'd4;
        address    = descending ? ~word : word;
    end

    // ========================================================================
    // Read check
    // ========================================================================

    // A read is checked at the edge that ends the next precharge phase,
    // because dout only changes while sae is high.
    logic check_pending, expected, fail;
    logic mismatch;

    assign mismatch = check_pending && (dout != {16{expected}});

    // ========================================================================
    // Controller and output registers
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            phase         <= 2'd0;
            element       <= 3'd0;
            word          <= 4'd0;
            step          <= 1'b0;
            check_pending <= 1'b0;
            expected      <= 1'b0;
            fail          <= 1'b0;
            a             <= 4'd0;
            din           <= 16'd0;
            we            <= 1'b0;
            pre_n         <= 1'b0;
            wl_en         <= 1'b0;
            sae           <= 1'b0;
            done          <= 1'b0;
            pass          <= 1'b0;
        end else if (!test_sync) begin
            state         <= IDLE;
            phase         <= 2'd0;
            element       <= 3'd0;
            word          <= 4'd0;
            step          <= 1'b0;
            check_pending <= 1'b0;
            expected      <= 1'b0;
            fail          <= 1'b0;
            a             <= 4'd0;
            din           <= 16'd0;
            we            <= 1'b0;
            pre_n         <= 1'b0;
            wl_en         <= 1'b0;
            sae           <= 1'b0;
            done          <= 1'b0;
            pass          <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    state <= RUN;

                RUN: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        // into phase 1: address, data and we
                        2'd0: begin
                            if (mismatch)
                                fail <= 1'b1;
                            check_pending <= 1'b0;
                            pre_n         <= 1'b1;
                            a             <= address;
                            din           <= {16{op_data}};
                            we            <= !read_op;
                        end

                        // into phase 2: wordline
                        2'd1:
                            wl_en <= 1'b1;

                        // into phase 3: sense in a read
                        2'd2:
                            sae <= read_op;

                        // into the next precharge
                        // Address and data hold through precharge and change
                        // only at phase 1, to avoid a stray row or write while
                        // the wordline is still falling.
                        2'd3: begin
                            pre_n         <= 1'b0;
                            wl_en         <= 1'b0;
                            we            <= 1'b0;
                            sae           <= 1'b0;
                            check_pending <= read_op;
                            expected      <= op_data;

                            if (last_op)
                                state <= FLUSH;

                            if (last_step) begin
                                step <= 1'b0;
                                word <= word + 4'd1;
                                if (word == 4'd15)
                                    element <= element + 3'd1;
                            end else
                                step <= 1'b1;
                        end
                    endcase
                end

                // trailing precharge for the last read
                FLUSH: begin
                    state         <= FINISHED;
                    check_pending <= 1'b0;
                    a             <= 4'd0;
                    din           <= 16'd0;
                    done          <= 1'b1;
                    pass          <= !(fail || mismatch);
                end

                FINISHED: ;
            endcase
        end

endmodule
