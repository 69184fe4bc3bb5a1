// Scan chain for d_cosim

`timescale 1ns/1ps

// Map one input vector and one output vector onto the chain. d_cosim hands the SPICE lists
// over leftmost bit first, so both vectors count up from the left.
module scan_chain_cosim (
    input  logic [0:3] pins,
    output logic [0:8] bits
);

    scan_chain chain (
        .scan_clk  (pins[0]),
        .scan_in   (pins[1]),
        .scan_load (pins[2]),
        .scan_rst_n(pins[3]),
        .sink_code ({bits[4], bits[3], bits[2], bits[1], bits[0]}),
        .mux_sel   (bits[5]),
        .mux_en    (bits[6]),
        .hk_off    (bits[7]),
        .scan_out  (bits[8])
    );

    // Preset both registers from +word=BITS, for a run that goes on from a state run's last word
    logic [7:0] word;
    initial begin
        if ($value$plusargs("word=%b", word)) begin
            chain.shift_q = word;
            chain.update_q = word;
        end
    end

endmodule
