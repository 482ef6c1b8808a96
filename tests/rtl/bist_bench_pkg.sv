// ----------------------------------------------------------------------------
// bist_bench_pkg.sv    fault kinds of the self-test bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

package bist_bench_pkg;

    typedef enum int {
        NO_FAULT,
        STUCK_CELL,
        COUPLING_RISE,
        COUPLING_FALL,
        DECODE_ALIAS,
        ADDRESS_BIT
    } fault_t;

endpackage
