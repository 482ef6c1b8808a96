// ----------------------------------------------------------------------------
// bist_fault_shim.sv    bench-side faults between multiplexer and model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_fault_shim
    import bist_bench_pkg::*;
(
    input  fault_t      kind,
    input  int          word,
    input  int          bit_index,
    input  logic        value,
    input  int          other,

    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic        we,
    input  logic        pre_n,
    input  logic        wl_en,
    input  logic        sae,
    output logic [15:0] dout
);

    // ========================================================================
    // Address and data faults
    // ========================================================================

    logic [3:0]  a_cell;
    logic [15:0] din_cell;

    always_comb begin
        a_cell   = a;
        din_cell = din;
        case (kind)
            STUCK_CELL:   if (a == word[3:0]) din_cell[bit_index] = value;
            DECODE_ALIAS: if (a == word[3:0]) a_cell = other[3:0];
            ADDRESS_BIT:  a_cell[bit_index] = value;
            default:      ;
        endcase
    end

    acacia_latch_model model (
        .a(a_cell), .din(din_cell), .we, .pre_n, .wl_en, .sae, .dout
    );

    // ========================================================================
    // Coupling between neighbours
    // ========================================================================

    // A transition written into the aggressor (word, bit_index) forces the
    // victim (other, bit_index) to value. The check waits 10 ps past the
    // wordline's fall, when the model has made its write.
    logic aggressor_before;

    always @(posedge wl_en)
        aggressor_before = model.memory[word[3:0]][bit_index];

    always @(negedge wl_en)
        if (kind == COUPLING_RISE || kind == COUPLING_FALL) begin
            automatic logic aggressor_after;
            #0.01;
            aggressor_after = model.memory[word[3:0]][bit_index];
            if ((kind == COUPLING_RISE && !aggressor_before && aggressor_after) ||
                (kind == COUPLING_FALL && aggressor_before && !aggressor_after))
                model.memory[other[3:0]][bit_index] = value;
        end

endmodule
