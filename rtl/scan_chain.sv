// Test-mode scan chain

module scan_chain (
    input  logic       scan_clk,
    input  logic       scan_in,
    input  logic       scan_load,
    input  logic       scan_rst_n,
    output logic       scan_out,
    output logic [4:0] sink_code,
    output logic       mux_sel,
    output logic       mux_en,
    output logic       hk_off
);

    localparam int HK_OFF = 7;
    localparam int MUX_EN = 6;
    localparam int MUX_SEL = 5;

    logic [7:0] shift_q;
    logic [7:0] update_q;
    logic [7:0] update_d;
    logic       select_free;

    // Shift register
    // Both registers run on scan_clk and scan_load is a synchronous enable, so
    // the flow times one clock. The shift register holds while scan_load is high.
    always_ff @(posedge scan_clk or negedge scan_rst_n) begin
        if (!scan_rst_n) begin
            shift_q <= '0;
        end else if (!scan_load) begin
            shift_q <= {shift_q[6:0], scan_in};
        end
    end

    assign scan_out = shift_q[7];

    // Guard the mux select
    // A new mux_sel is taken only by an update that finds mux_en low and leaves
    // it low, so the select never moves while a switch can be closed.
    assign select_free = !update_q[MUX_EN] && !shift_q[MUX_EN];

    assign update_d = {shift_q[HK_OFF:MUX_EN],
                       select_free ? shift_q[MUX_SEL] : update_q[MUX_SEL],
                       shift_q[4:0]};

    // Update register
    always_ff @(posedge scan_clk or negedge scan_rst_n) begin
        if (!scan_rst_n) begin
            update_q <= '0;
        end else if (scan_load) begin
            update_q <= update_d;
        end
    end

    assign hk_off = update_q[HK_OFF];
    assign mux_en = update_q[MUX_EN];
    assign mux_sel = update_q[MUX_SEL];
    assign sink_code = update_q[4:0];

endmodule
