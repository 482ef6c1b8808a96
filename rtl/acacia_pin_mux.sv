// ----------------------------------------------------------------------------
// acacia_pin_mux.sv    macro pin selection for the self-test
// ----------------------------------------------------------------------------

module acacia_pin_mux (
    input  logic        test,

    input  logic [3:0]  a_pin,
    input  logic [15:0] din_pin,
    input  logic        we_pin,
    input  logic        pre_n_pin,
    input  logic        wl_en_pin,
    input  logic        sae_pin,

    input  logic [3:0]  a_bist,
    input  logic [15:0] din_bist,
    input  logic        we_bist,
    input  logic        pre_n_bist,
    input  logic        wl_en_bist,
    input  logic        sae_bist,

    output logic [3:0]  a,
    output logic [15:0] din,
    output logic        we,
    output logic        pre_n,
    output logic        wl_en,
    output logic        sae
);

    assign a     = test ? a_bist     : a_pin;
    assign din   = test ? din_bist   : din_pin;
    assign we    = test ? we_bist    : we_pin;
    assign pre_n = test ? pre_n_bist : pre_n_pin;
    assign wl_en = test ? wl_en_bist : wl_en_pin;
    assign sae   = test ? sae_bist   : sae_pin;

endmodule
