// Scan chain reset testbench

`timescale 1ns / 1ps

module scan_reset_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam int RANDOM_STATES = 8;

    logic       scan_clk = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_load = 1'b0;
    logic       scan_rst_n = 1'b1;
    logic       clock_run = 1'b0;
    wire        scan_out;
    wire  [4:0] sink_code;
    wire        mux_sel;
    wire        mux_en;
    wire        hk_off;

    int unsigned unknown_outputs = 0;
    int unsigned nonzero_outputs = 0;
    int unsigned checked = 0;
    int unsigned pattern_errors = 0;
    int unsigned pattern_checks = 0;
    int          seed = 20261224;

    scan_chain dut (
        .scan_clk  (scan_clk),
        .scan_in   (scan_in),
        .scan_load (scan_load),
        .scan_rst_n(scan_rst_n),
        .scan_out  (scan_out),
        .sink_code (sink_code),
        .mux_sel   (mux_sel),
        .mux_en    (mux_en),
        .hk_off    (hk_off)
    );

    always #(HALF_PERIOD) if (clock_run) scan_clk = ~scan_clk;

    function automatic logic [8:0] outputs();
        return {scan_out, hk_off, mux_en, mux_sel, sink_code};
    endfunction

    // Count unknown and nonzero output bits
    task automatic check_reset(input string label);
        logic [8:0] value;
        int unsigned unknown;
        int unsigned nonzero;
        value = outputs();
        unknown = 0;
        nonzero = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) unknown++;
            else if (value[bit_index] !== 1'b0) nonzero++;
        end
        checked += 9;
        unknown_outputs += unknown;
        nonzero_outputs += nonzero;
        $display("%-28s outputs %b  unknown %0d  nonzero %0d", label, value, unknown, nonzero);
    endtask

    // Hold reset low with the clock and inputs toggling
    task automatic apply_reset(input string label);
        clock_run = 1'b1;
        scan_rst_n = 1'b0;
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge scan_clk);
            scan_in = $random(seed);
            scan_load = $random(seed);
        end
        #(HALF_PERIOD / 2);
        check_reset({label, ", in reset"});
        clock_run = 1'b0;
        #(HALF_PERIOD);
        scan_clk = 1'b0;
        scan_in = 1'b0;
        scan_load = 1'b0;
        #(HALF_PERIOD);
        scan_rst_n = 1'b1;
        #(HALF_PERIOD);
        check_reset({label, ", released"});
    endtask

    // Load registers with a random state
    logic [7:0] shift_value;
    logic [7:0] update_value;

    task randomise_state();
        shift_value = $random(seed);
        update_value = $random(seed);
        force dut.shift_q = shift_value;
        force dut.update_q = update_value;
        #1;
        release dut.shift_q;
        release dut.update_q;
        #1;
        $display("random state                 shift %b  update %b", dut.shift_q, dut.update_q);
    endtask

    // Shift one word MSB first, then update
    task automatic scan_word(input logic [7:0] word);
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            scan_in = word[bit_index];
            #(HALF_PERIOD);
            scan_clk = 1'b1;
            #(HALF_PERIOD);
            scan_clk = 1'b0;
        end
        scan_load = 1'b1;
        #(HALF_PERIOD);
        scan_clk = 1'b1;
        #(HALF_PERIOD);
        scan_clk = 1'b0;
        scan_load = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic expect_outputs(input string label, input logic [7:0] expected);
        logic [7:0] value;
        value = {hk_off, mux_en, mux_sel, sink_code};
        pattern_checks++;
        if (value !== expected) begin
            pattern_errors++;
            $display("FAIL %-23s outputs %b  expected %b", label, value, expected);
        end else begin
            $display("pass %-23s outputs %b", label, value);
        end
    endtask

    // Check scan_out replays the previous word MSB first
    task automatic expect_scan_out(input logic [7:0] expected);
        logic [7:0] seen;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            seen[bit_index] = scan_out;
            scan_in = 1'b0;
            #(HALF_PERIOD);
            scan_clk = 1'b1;
            #(HALF_PERIOD);
            scan_clk = 1'b0;
        end
        pattern_checks++;
        if (seen !== expected) begin
            pattern_errors++;
            $display("FAIL scan_out                 seen %b  expected %b", seen, expected);
        end else begin
            $display("pass scan_out                 seen %b", seen);
        end
    endtask

    initial begin
        #(HALF_PERIOD);

        // Reset from unknown registers
        check_reset("power-up, before reset");
        unknown_outputs = 0;
        nonzero_outputs = 0;
        checked = 0;
        apply_reset("from unknown");

        // Reset from random states
        for (int trial = 0; trial < RANDOM_STATES; trial++) begin
            randomise_state();
            apply_reset($sformatf("from random state %0d", trial));
        end

        // Shift and load a pattern
        scan_word(8'b1001_0110);
        expect_outputs("pattern load", 8'b1001_0110);
        scan_word(8'b0000_0000);
        expect_outputs("clear", 8'b0000_0000);

        // Refuse a new select while the mux is or becomes enabled
        scan_word(8'b0110_0011);
        expect_outputs("enable with new select", 8'b0100_0011);
        scan_word(8'b0010_0000);
        expect_outputs("disable with new select", 8'b0000_0000);
        scan_word(8'b0010_0000);
        expect_outputs("select channel 1", 8'b0010_0000);
        scan_word(8'b0110_0101);
        expect_outputs("enable channel 1", 8'b0110_0101);
        scan_word(8'b0100_0101);
        expect_outputs("select held while enabled", 8'b0110_0101);
        scan_word(8'b0000_0001);
        expect_outputs("disable, select kept", 8'b0010_0001);
        scan_word(8'b0000_0001);
        expect_outputs("select channel 0", 8'b0000_0001);

        // Read the shift register back
        scan_word(8'b1100_1010);
        expect_scan_out(8'b1100_1010);

        // Reset after use
        scan_word(8'b1111_1111);
        apply_reset("after use");

        $display("reset_outputs_checked = %0d", checked);
        $display("nonzero_outputs = %0d", nonzero_outputs);
        $display("checked = %0d", pattern_checks);
        $display("pattern_errors = %0d", pattern_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
