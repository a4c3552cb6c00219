`timescale 1ns/1ps

module dec_sim;

    localparam int RATE = 128;
    localparam int TAPS = 3 * (RATE - 1) + 1;
    localparam int MAX_EDGES = 40000;
    localparam real PI = 3.141592653589793;

    // the word that dvalid marks at rising edge k covers the bits taken before edges k-3-381 to k-3
    localparam int LATENCY = 3;

    // rising edges of clk from en rising to the first dvalid: two in the synchroniser, 385 to fill
    localparam int FIRST_VALID = 387;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    real         vin = 1.4;
    logic        bs;
    logic [15:0] dout;
    logic        dvalid;

    abbdsm_model dut (.clk(clk), .en(en), .vin(vin), .bs(bs));
    sinc3 decimator (.clk(clk), .en(en), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #500 clk = ~clk;

    int kernel [TAPS];
    bit bits [MAX_EDGES];
    int edges = 0;
    int since_en = 0;
    int words = 0;
    int mismatches = 0;
    int unknown_bits = 0;
    int clamped = 0;

    // sinc3 kernel: three boxcars of RATE taps convolved
    initial begin
        int box2 [2 * RATE - 1];
        foreach (box2[i]) box2[i] = 0;
        for (int i = 0; i < RATE; i++)
            for (int j = 0; j < RATE; j++)
                box2[i + j] += 1;
        foreach (kernel[i]) kernel[i] = 0;
        for (int i = 0; i < 2 * RATE - 1; i++)
            for (int j = 0; j < RATE; j++)
                kernel[i + j] += box2[i];
    end

    function automatic int reference_word(int index);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++)
            sum += kernel[j] * bits[index - LATENCY - j];
        sum = sum >>> 5;
        return sum > 65535 ? 65535 : int'(sum);
    endfunction

    function automatic int count_unknown();
        int count = 0;
        for (int i = 0; i < 16; i++)
            if ($isunknown(dout[i])) count++;
        if ($isunknown(dvalid)) count++;
        return count;
    endfunction

    always @(posedge en) since_en = 0;

    always @(posedge clk) begin
        edges++;
        if (en) since_en++;
    end

    // bits as the decimator takes them, and its outputs half a period after each rising edge
    always @(negedge clk) begin
        bit expect_valid;
        int expected;

        if (edges + 1 < MAX_EDGES) bits[edges + 1] = bs;

        if (edges >= 2) unknown_bits += count_unknown();

        expect_valid = en && since_en >= FIRST_VALID && (since_en - FIRST_VALID) % RATE == 0;
        if (dvalid !== expect_valid) begin
            mismatches++;
            if (mismatches <= 10)
                $display("dec_sim: edge %0d, dvalid %b where %b was due", edges, dvalid, expect_valid);
        end

        if (dvalid === 1'b1 && expect_valid) begin
            expected = reference_word(edges);
            words++;
            if (expected == 65535) clamped++;
            if (dout !== 16'(expected)) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("dec_sim: edge %0d, dout %0d where %0d was due", edges, dout, expected);
            end
        end
    end

    task automatic hold(int cycles, real level);
        vin = level;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic ramp(int cycles, real from, real to);
        for (int i = 0; i < cycles; i++) begin
            vin = from + (to - from) * i / cycles;
            @(negedge clk);
        end
    endtask

    task automatic sine(int cycles, real mid, real amplitude, int period);
        for (int i = 0; i < cycles; i++) begin
            vin = mid + amplitude * $sin(2.0 * PI * i / period);
            @(negedge clk);
        end
    endtask

    initial begin
        // reset from the start, then full scale for the clamp
        hold(10, 1.4);
        #250 en = 1'b1;
        hold(12 * RATE, 1.4);

        // full range, down
        ramp(120 * RATE, 1.4, 0.4);
        hold(5 * RATE, 0.4);

        // en low for 200 ns while clk is high
        @(posedge clk);
        #100 en = 1'b0;
        #100 unknown_bits += count_unknown();
        #100 en = 1'b1;
        @(negedge clk);
        sine(40 * RATE, 0.9, 0.45, 1000);

        // en low for eight periods, then mid scale
        en = 1'b0;
        hold(8, 0.9);
        en = 1'b1;
        hold(6 * RATE, 0.9);

        $display("dec_sim: %0d edges, %0d words at the clamp", edges, clamped);
        $display("words = %0d", words);
        $display("mismatches = %0d", mismatches);
        $display("unknown_bits = %0d", unknown_bits);
        $display("dec_sim: finished");
        $finish;
    end

endmodule
