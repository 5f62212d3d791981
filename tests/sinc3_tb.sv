// Sinc3 decimator testbench

`timescale 1ns / 1ps

module sinc3_tb;

    parameter int RATIO = 16;
    parameter int SEED = 1;
    localparam int WIDTH = 2 + 3 * $clog2(RATIO);
    localparam int TAPS = 3 * RATIO - 2;
    localparam real HALF_PERIOD = 7.8125;

    // The newest bit in a word is sampled this many rising edges before the edge that
    // registers the word (input register, three integrators and two comb pipeline words).
    localparam int LATENCY = 2 * RATIO + 4;

    localparam int PATTERN_WORDS = 64;
    localparam int RANDOM_WORDS = 512;
    localparam int RESET_WORDS = 128;
    localparam int REPORT_LIMIT = 10;

    logic                    clk = 1'b0;
    logic                    rst_n = 1'b0;
    logic                    dout = 1'b0;
    logic signed [WIDTH-1:0] data;
    logic                    valid;

    sinc3_decimator #(.RATIO(RATIO)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dout  (dout),
        .data  (data),
        .valid (valid)
    );

    always #(HALF_PERIOD) clk = !clk;

    int  kernel[TAPS];
    int  inputs[$];
    bit  reset_seen = 1'b0;
    bit  in_reset = 1'b1;
    int  last_valid = -1;
    int  failures = 0;
    int  words = 0;
    int  unknown_bits = 0;
    int  reported = 0;
    bit  refused = 1'b0;
    int  seed = SEED;
    bit  stream[$];

    // Build the kernel from three boxcars of RATIO ones
    initial begin
        int triangle[2 * RATIO - 1];
        foreach (triangle[i]) triangle[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                triangle[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                kernel[i + j] += triangle[i];
    end

    // Record each sampled bit as +1 or -1, and forget the past on reset
    always @(posedge clk) begin
        if (!rst_n) begin
            inputs.delete();
            reset_seen = 1'b1;
            in_reset = 1'b1;
            last_valid = -1;
        end else begin
            inputs.push_back(dout ? 1 : -1);
            in_reset = 1'b0;
        end
    end

    function automatic logic signed [WIDTH-1:0] expected_word(int newest);
        longint sum = 0;
        for (int k = 0; k < TAPS; k++)
            if (newest - k >= 0)
                sum += longint'(kernel[k]) * inputs[newest - k];
        return sum[WIDTH-1:0];
    endfunction

    task automatic fail(string message);
        failures++;
        if (reported < REPORT_LIMIT)
            $display("FAIL: %s", message);
        else if (reported == REPORT_LIMIT)
            $display("(further failures not listed)");
        reported++;
    endtask

    // Check the outputs half a period after each rising edge
    always @(negedge clk) begin
        if (reset_seen) begin
            for (int i = 0; i < WIDTH; i++)
                if ($isunknown(data[i])) unknown_bits++;
            if ($isunknown(valid)) unknown_bits++;
        end
        if (reset_seen && !in_reset) begin
            int edge_index;
            edge_index = inputs.size() - 1;
            if (valid === 1'b1) begin
                logic signed [WIDTH-1:0] expected;
                expected = expected_word(edge_index - LATENCY);
                words++;
                if (data !== expected)
                    fail($sformatf("word after bit %0d is %0d, kernel sum is %0d",
                                   edge_index, data, expected));
                if (last_valid >= 0 && edge_index - last_valid != RATIO)
                    fail($sformatf("valid after bit %0d follows the last by %0d bits",
                                   edge_index, edge_index - last_valid));
                last_valid = edge_index;
            end else if (edge_index - last_valid >= RATIO) begin
                fail($sformatf("no valid word by bit %0d", edge_index));
                last_valid = edge_index;
            end
        end
    end

    // Drive one bit half a period ahead of the edge that samples it
    task automatic send(bit value);
        @(negedge clk);
        dout = value;
    endtask

    task automatic send_pattern(string name, string bits, int count);
        int first_word;
        first_word = words;
        $display("stimulus %s: %0d bits", name, count);
        for (int n = 0; n < count; n++)
            send(bits[n % bits.len()] == "1");
        $display("stimulus %s: %0d words compared", name, words - first_word);
    endtask

    task automatic send_random(string name, int count);
        int first_word;
        first_word = words;
        $display("stimulus %s: %0d bits", name, count);
        repeat (count) send($random(seed) & 1);
        $display("stimulus %s: %0d words compared", name, words - first_word);
    endtask

    task automatic refuse(string message);
        $display("bitstream refused: %s", message);
        failures++;
        refused = 1'b1;
    endtask

    // Read a record in the measurement format and send its bits
    task automatic send_file(string path);
        int    file, count, tone_bin, first_word;
        string line;
        bit    ended;

        stream.delete();
        file = $fopen(path, "r");
        if (file == 0) begin
            refuse({"cannot open ", path});
            return;
        end

        // Check the header
        line = "";
        if ($fgets(line, file) == 0 || $sscanf(line, "bits %d tone_bin %d", count, tone_bin) != 2
                || line != $sformatf("bits %0d tone_bin %0d\n", count, tone_bin) || count < 1) begin
            refuse({"missing or garbled header in ", path});
            $fclose(file);
            return;
        end

        // Read the bits up to the end line
        ended = 1'b0;
        while (!ended) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line == "0\n" || line == "0") stream.push_back(1'b0);
            else if (line == "1\n" || line == "1") stream.push_back(1'b1);
            else if (line == "end\n" || line == "end") ended = 1'b1;
            else begin
                refuse($sformatf("line %0d of %s is neither a bit nor end", stream.size() + 2, path));
                $fclose(file);
                return;
            end
        end
        line = "";
        if (ended && $fgets(line, file) != 0) begin
            refuse({"text after the end line in ", path});
            $fclose(file);
            return;
        end
        $fclose(file);
        if (!ended) begin
            refuse({"no end line in ", path});
            return;
        end
        if (stream.size() != count) begin
            refuse($sformatf("header of %s says %0d bits, record holds %0d", path, count, stream.size()));
            return;
        end

        first_word = words;
        $display("stimulus bitstream: %0d bits from %s", count, path);
        foreach (stream[n]) send(stream[n]);
        $display("stimulus bitstream: %0d words compared", words - first_word);
    endtask

    initial begin
        string path;
        int    hold;

        // Reset from power-up
        $display("reset from power-up, ratio %0d, %0d-bit words", RATIO, WIDTH);
        repeat (4) send(1'b0);
        @(negedge clk);
        rst_n = 1'b1;

        // Modulator bitstream
        if ($value$plusargs("bits=%s", path))
            send_file(path);
        else
            refuse("no +bits=FILE given");

        // Fixed patterns
        send_pattern("all_ones", "1", PATTERN_WORDS * RATIO);
        send_pattern("all_zeros", "0", PATTERN_WORDS * RATIO);
        send_pattern("alternating", "10", PATTERN_WORDS * RATIO);
        send_pattern("dc_quarter", "0001", PATTERN_WORDS * RATIO);
        send_pattern("dc_step_to_three_quarters", "0111", PATTERN_WORDS * RATIO);
        send_random("random", RANDOM_WORDS * RATIO);

        // Reset in the middle of a frame
        do @(negedge clk); while (valid !== 1'b1);
        repeat (RATIO / 2 - 1) send($random(seed) & 1);
        hold = 3;
        @(negedge clk);
        $display("reset: asserted %0d bits after a word, for %0d bits",
                 inputs.size() - 1 - last_valid, hold);
        rst_n = 1'b0;
        repeat (hold - 1) send($random(seed) & 1);
        @(negedge clk);
        rst_n = 1'b1;
        send_random("after_reset", RESET_WORDS * RATIO);

        $display("failures = %0d", failures);
        $display("words = %0d", words);
        $display("unknown_bits = %0d", unknown_bits);
        if (refused)
            $fatal(1, "the bitstream was refused");
        $finish;
    end

endmodule
