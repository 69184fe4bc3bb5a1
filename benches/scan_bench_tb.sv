// Scan chain self-checking testbench

`timescale 1ns / 1ps

module scan_bench_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam int RANDOM_OPERATIONS = 4000;
    localparam int REPORTED_MISMATCHES = 20;
    localparam int SEED = 915;

    logic       scan_clk = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_load = 1'b0;
    logic       scan_rst_n = 1'b1;
    wire        scan_out;
    wire  [4:0] sink_code;
    wire        mux_sel;
    wire        mux_en;
    wire        hk_off;

    int unsigned comparisons = 0;
    int unsigned mismatches = 0;
    int unsigned directed_checks = 0;
    int unsigned directed_errors = 0;
    int unsigned operation_counts[4] = '{0, 0, 0, 0};
    int unsigned select_moves = 0;
    int unsigned select_refusals = 0;
    int          seed = SEED;
    string       phase = "start";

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

    // Reference model
    // The shift register is kept as the list of bits shifted in since reset,
    // newest last, and each output as a field of its own.
    bit       model_history[$];
    bit       model_hk_off;
    bit       model_mux_en;
    bit       model_mux_sel;
    bit [4:0] model_sink_code;

    function automatic bit model_bit(input int age);
        // Bit shifted in age clocks before the newest one, zero before reset
        if (age >= model_history.size()) return 1'b0;
        return model_history[model_history.size() - 1 - age];
    endfunction

    function automatic bit model_scan_out();
        return model_bit(7);
    endfunction

    task automatic model_reset();
        model_history.delete();
        model_hk_off = 1'b0;
        model_mux_en = 1'b0;
        model_mux_sel = 1'b0;
        model_sink_code = '0;
    endtask

    task automatic model_clock(input bit in_bit, input bit load);
        bit word_hk_off;
        bit word_mux_en;
        bit word_mux_sel;
        bit [4:0] word_sink_code;
        if (load) begin
            // The first bit shifted of the last eight is hk_off
            word_hk_off = model_bit(7);
            word_mux_en = model_bit(6);
            word_mux_sel = model_bit(5);
            for (int index = 0; index < 5; index++) word_sink_code[index] = model_bit(index);

            // The select moves only with the mux off before and after
            if (word_mux_sel != model_mux_sel) begin
                if (!model_mux_en && !word_mux_en) select_moves++;
                else select_refusals++;
            end
            if (!model_mux_en && !word_mux_en) model_mux_sel = word_mux_sel;
            model_hk_off = word_hk_off;
            model_mux_en = word_mux_en;
            model_sink_code = word_sink_code;
        end else begin
            model_history.push_back(in_bit);
            if (model_history.size() > 8) void'(model_history.pop_front());
        end
    endtask

    // Compare every output with the model
    task automatic compare(input string moment);
        check_output(moment, "scan_out", scan_out, model_scan_out());
        check_output(moment, "hk_off", hk_off, model_hk_off);
        check_output(moment, "mux_en", mux_en, model_mux_en);
        check_output(moment, "mux_sel", mux_sel, model_mux_sel);
        for (int index = 0; index < 5; index++) begin
            check_output(moment, $sformatf("sink_code[%0d]", index), sink_code[index],
                         model_sink_code[index]);
        end
    endtask

    task automatic check_output(input string moment, input string name, input logic seen,
                                input bit expected);
        comparisons++;
        if (seen !== expected) begin
            mismatches++;
            if (mismatches <= REPORTED_MISMATCHES) begin
                $display("MISMATCH %t  %s, %s: %s = %b, model %b",
                         $realtime, phase, moment, name, seen, expected);
            end
        end
    endtask

    // Drive one clock and compare at its falling edge
    task automatic clock(input bit in_bit, input bit load);
        scan_in = in_bit;
        scan_load = load;
        #(HALF_PERIOD);
        scan_clk = 1'b1;
        if (scan_rst_n) model_clock(in_bit, load);
        #(HALF_PERIOD);
        scan_clk = 1'b0;
        compare("after clock");
    endtask

    // Shift the first bits of a word, MSB first
    task automatic shift_bits(input logic [7:0] word, input int count);
        for (int index = 7; index > 7 - count; index--) clock(word[index], 1'b0);
    endtask

    // Shift a whole word, then update
    task automatic write_word(input logic [7:0] word);
        shift_bits(word, 8);
        clock(1'b0, 1'b1);
    endtask

    // Assert reset between clock edges, with the clock running
    task automatic pulse_reset(input int cycles, input bit in_high_phase);
        if (in_high_phase) begin
            #(HALF_PERIOD);
            scan_clk = 1'b1;
            if (scan_rst_n) model_clock(scan_in, scan_load);
            #(HALF_PERIOD / 2);
        end else begin
            #(HALF_PERIOD / 2);
        end
        scan_rst_n = 1'b0;
        model_reset();
        #1;
        compare("reset asserted");
        if (in_high_phase) begin
            #(HALF_PERIOD / 2 - 1);
            scan_clk = 1'b0;
        end else begin
            #(HALF_PERIOD / 2 - 1);
        end
        for (int cycle = 0; cycle < cycles; cycle++) begin
            clock($random(seed), $random(seed));
        end

        // Release in the low phase, away from either edge
        scan_in = 1'b0;
        scan_load = 1'b0;
        #(HALF_PERIOD / 2);
        scan_rst_n = 1'b1;
        #(HALF_PERIOD / 2);
        compare("reset released");
    endtask

    // Directed checks against typed values
    task automatic expect_outputs(input string label, input logic [7:0] expected);
        logic [7:0] value;
        value = {hk_off, mux_en, mux_sel, sink_code};
        directed_checks++;
        if (value !== expected) begin
            directed_errors++;
            $display("FAIL %-34s outputs %b, expected %b", label, value, expected);
        end else begin
            $display("pass %-34s outputs %b", label, value);
        end
    endtask

    // Shift the register out with zeros and check scan_out MSB first
    task automatic expect_scan_out(input string label, input logic [7:0] expected);
        logic [7:0] seen;
        for (int index = 7; index >= 0; index--) begin
            seen[index] = scan_out;
            clock(1'b0, 1'b0);
        end
        directed_checks++;
        if (seen !== expected) begin
            directed_errors++;
            $display("FAIL %-34s scan_out %b, expected %b", label, seen, expected);
        end else begin
            $display("pass %-34s scan_out %b", label, seen);
        end
    endtask

    task automatic directed();
        logic [7:0] word;

        // Start from reset
        phase = "directed reset";
        pulse_reset(2, 1'b0);
        expect_outputs("reset", 8'b0000_0000);

        // Set every update bit on its own
        phase = "directed single bits";
        for (int index = 0; index < 8; index++) begin
            word = 8'b1 << index;
            write_word(word);
            expect_outputs($sformatf("bit %0d alone", index), word);
            expect_scan_out($sformatf("bit %0d shifted out", index), word);
            clock(1'b0, 1'b1);
            expect_outputs($sformatf("bit %0d cleared", index), 8'b0000_0000);
        end

        // Change channels in two updates
        phase = "directed mux change";
        write_word(8'b0010_0011);
        expect_outputs("select 1 with the mux off", 8'b0010_0011);
        write_word(8'b0110_0011);
        expect_outputs("enable channel 1", 8'b0110_0011);
        write_word(8'b0000_0011);
        expect_outputs("disable, select kept", 8'b0010_0011);
        write_word(8'b0000_0100);
        expect_outputs("select 0 with the mux off", 8'b0000_0100);
        write_word(8'b0100_0100);
        expect_outputs("enable channel 0", 8'b0100_0100);

        // Refuse a select change while mux_en is high
        phase = "directed refused select";
        write_word(8'b0110_0101);
        expect_outputs("select 1 refused while enabled", 8'b0100_0101);
        write_word(8'b1110_0110);
        expect_outputs("refused with hk_off", 8'b1100_0110);
        write_word(8'b0000_0000);
        expect_outputs("disable, select still 0", 8'b0000_0000);
        write_word(8'b0110_0000);
        expect_outputs("select with enable refused", 8'b0100_0000);
        write_word(8'b0000_0000);
        expect_outputs("disable again", 8'b0000_0000);

        // Reset in the middle of a shift
        phase = "directed reset in shift";
        write_word(8'b1100_0111);
        expect_outputs("load before reset", 8'b1100_0111);
        shift_bits(8'b1111_1111, 4);
        pulse_reset(1, 1'b1);
        expect_outputs("reset in a shift", 8'b0000_0000);
        expect_scan_out("shift register cleared", 8'b0000_0000);
        shift_bits(8'b1011_0101, 3);
        pulse_reset(0, 1'b0);
        write_word(8'b0010_1001);
        expect_outputs("word after reset", 8'b0010_1001);
        expect_scan_out("word shifted out after reset", 8'b0010_1001);
    endtask

    // Random shifts, loads and resets from a fixed seed
    task automatic random_run();
        int choice;
        phase = "random";
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            choice = $unsigned($random(seed)) % 100;
            if (choice < 60) begin
                operation_counts[0]++;
                clock($random(seed), 1'b0);
            end else if (choice < 85) begin
                operation_counts[1]++;
                clock($random(seed), 1'b1);
            end else if (choice < 97) begin
                // Write a whole word so that the mux bits take every pairing
                operation_counts[2]++;
                write_word($random(seed));
            end else begin
                operation_counts[3]++;
                pulse_reset($unsigned($random(seed)) % 3, $random(seed));
            end
        end
        $display("random run: seed %0d, %0d operations: %0d shifts, %0d loads, %0d words, %0d resets",
                 SEED, RANDOM_OPERATIONS, operation_counts[0], operation_counts[1],
                 operation_counts[2], operation_counts[3]);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        $display("directed words");
        directed();
        $display("directed checks %0d, errors %0d, model mismatches so far %0d",
                 directed_checks, directed_errors, mismatches);

        $display("random run");
        random_run();

        $display("select moved %0d times and was refused %0d times", select_moves, select_refusals);
        $display("comparisons = %0d", comparisons);
        $display("mismatches = %0d", mismatches);
        $display("directed_checks = %0d", directed_checks);
        $display("directed_errors = %0d", directed_errors);
        $display("failures = %0d", mismatches + directed_errors);
        $finish;
    end

endmodule
