`timescale 1ns / 1ps

// Runs the model from en low as the transistor benches do (en rises at 0.7 us) and writes bs,
// read at each clk fall after the reset is released, one bit a line. The input is a dc level
// (+vin_dc=V) or a sine about vcm (+amplitude=V +bin=K +points=N, sample n at n K / N cycles).
module tb_stream;

    logic clk = 1'b1, en = 1'b0;
    real vin = 0.9;
    logic bs;
    real vin_dc = 0.9, amplitude = 0.0, bin = 0.0, points = 1.0, center = 0.9;
    int bits = 0, handle, sample = 0;
    string path;

    abbdsm_model dut (.clk(clk), .en(en), .vin(vin), .bs(bs));

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%d", bits) || bits <= 0) $fatal(1, "tb_stream: +bits=N is needed");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_stream: +out=FILE is needed");
        void'($value$plusargs("vin_dc=%f", vin_dc));
        void'($value$plusargs("center=%f", center));
        if ($value$plusargs("amplitude=%f", amplitude)) begin
            if (!$value$plusargs("bin=%f", bin) || !$value$plusargs("points=%f", points))
                $fatal(1, "tb_stream: a sine needs +bin and +points");
        end
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "tb_stream: cannot write %s", path);
        vin = vin_dc;
        #700 en = 1'b1;
    end

    // the input for the sample taken at the next clk fall
    always @(posedge clk) begin
        if (amplitude != 0.0) vin = center + amplitude * $sin(2.0 * 3.14159265358979 * bin * sample / points);
        else vin = vin_dc;
    end

    always @(negedge clk) begin
        sample = sample + 1;
        if (dut.released) begin
            if (bs !== 1'b0 && bs !== 1'b1) $fatal(1, "tb_stream: bs is %b at %t", bs, $time);
            $fwrite(handle, "%0d\n", bs);
            bits = bits - 1;
            if (bits == 0) begin
                $fclose(handle);
                $finish;
            end
        end
    end

endmodule
