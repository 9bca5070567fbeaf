// ==============================================================================
// rufref_logic.sv : trim decoder and enable drive
// ==============================================================================

module rufref_logic (
    input  logic        en,
    input  logic [4:0]  trim,
    output logic [31:0] sel_n,
    output logic        pd,
    output logic        pd_n
);

    // one-hot active-low tap select
    always_comb begin
        for (int k = 0; k < 32; k++) begin
            sel_n[k] = (trim != 5'(k));
        end
    end

    // power-down pair
    assign pd   = ~en;
    assign pd_n = en;

endmodule
