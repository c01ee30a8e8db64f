// ==============================================================================
// prbs7_tb.v    Self-check of the PRBS7 serializer
// ==============================================================================
`timescale 1ns / 1ps

module prbs7_tb;

    localparam integer PERIOD = 127;
    localparam integer BITS   = 2 * PERIOD;
    localparam real    UI_NS  = 2.5;

    // ---------------------------------------------------------------------------
    // Reference sequence
    // ---------------------------------------------------------------------------
    // a(n) = a(n-6) XOR a(n-7) for x^7 + x^6 + 1, from seven ones, bit 0 first.
    // The co-simulation test reads the same 127 bits from these four lines.
    localparam [0:PERIOD-1] REFERENCE = {
        32'b11111110000001000001100001010001,
        32'b11100100010110011101010011111010,
        32'b00011100010010011011010110111101,
        31'b1000110100101110111001100101010
    };

    // ---------------------------------------------------------------------------
    // Serializer under test
    // ---------------------------------------------------------------------------
    reg  clk   = 1'b0;
    reg  reset = 1'b1;
    wire data;
    wire data_n;

    prbs7 serializer (
        .clk    (clk),
        .reset  (reset),
        .data   (data),
        .data_n (data_n)
    );

    always #(UI_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------
    reg     sent   [0:BITS-1];
    reg     sent_n [0:BITS-1];
    integer passed = 0;
    integer failed = 0;

    task check(input ok, input [8*48-1:0] name);
        begin
            if (ok) begin
                passed = passed + 1;
                $display("pass  %0s", name);
            end else begin
                failed = failed + 1;
                $display("FAIL  %0s", name);
                $display("%0d passed, %0d failed", passed, failed);
                $fatal(1, "prbs7_tb: %0s", name);
            end
        end
    endtask

    // Bits that differ from the sequence shifted by a number of bits
    function integer shifted_differences(input integer shift);
        integer n;
        begin
            shifted_differences = 0;
            for (n = 0; n < PERIOD; n = n + 1)
                if (sent[n] !== sent[n + shift])
                    shifted_differences = shifted_differences + 1;
        end
    endfunction

    // Runs of one value over one period, counted round the period's end, of
    // at least the given length
    function integer runs(input value, input integer length);
        integer start, count;
        begin
            runs = 0;
            for (start = 0; start < PERIOD; start = start + 1) begin
                if (sent[start] === value && sent[(start + PERIOD - 1) % PERIOD] !== value) begin
                    count = 0;
                    while (count < PERIOD && sent[(start + count) % PERIOD] === value)
                        count = count + 1;
                    if (count >= length)
                        runs = runs + 1;
                end
            end
        end
    endfunction

    integer k, shift, ones, shortest, matched_32, matched_period, complements;

    initial begin

        // capture two periods
        // Reset is held over the first rising edge and the bits are taken at
        // the falling edges after it, in the middle of each bit.
        @(posedge clk);
        #(UI_NS / 4) reset = 1'b0;
        for (k = 0; k < BITS; k = k + 1) begin
            @(negedge clk);
            sent[k]   = data;
            sent_n[k] = data_n;
        end

        // period
        check(shifted_differences(PERIOD) == 0, "repeats after 127 bits");
        shortest = PERIOD;
        for (shift = PERIOD - 1; shift > 0; shift = shift - 1)
            if (shifted_differences(shift) == 0)
                shortest = shift;
        check(shortest == PERIOD, "repeats after no fewer bits");

        // balance and runs
        ones = 0;
        for (k = 0; k < PERIOD; k = k + 1)
            ones = ones + (sent[k] === 1'b1);
        check(ones == 64, "64 ones in a period");
        check(PERIOD - ones == 63, "63 zeros in a period");
        check(runs(1'b1, 7) == 1, "one run of seven ones");
        check(runs(1'b1, 8) == 0, "no run of eight ones");
        check(runs(1'b0, 7) == 0, "no run of seven zeros");

        // reference
        matched_32 = 0;
        for (k = 0; k < 32; k = k + 1)
            matched_32 = matched_32 + (sent[k] === REFERENCE[k]);
        check(matched_32 == 32, "first 32 bits equal the reference");
        matched_period = 0;
        for (k = 0; k < PERIOD; k = k + 1)
            matched_period = matched_period + (sent[k] === REFERENCE[k]);
        check(matched_period == PERIOD, "first 127 bits equal the reference");

        // complement
        complements = 0;
        for (k = 0; k < BITS; k = k + 1)
            complements = complements + (sent_n[k] === ~sent[k] && sent[k] !== 1'bx);
        check(complements == BITS, "data_n is the complement at every bit");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
