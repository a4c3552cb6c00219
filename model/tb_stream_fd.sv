`timescale 1ns / 1ps

// Runs the fully differential model from en low as the transistor benches do (en rises at
// 0.7 us) and writes bs, read at each clk fall after the reset is released, one bit a line.
// The input is a dc level (+vid_dc=V) or a sine (+amplitude=V +bin=K +points=N, sample n at
// n K / N cycles); +chop=0 holds the chopper straight.
module tb_stream_fd;

    logic clk = 1'b1, en = 1'b0, chop = 1'b1;
    real vid = 0.0;
    logic bs;
    real vid_dc = 0.0, amplitude = 0.0, bin = 0.0, points = 1.0;
    int bits = 0, handle, sample = 0, chop_level = 1;
    string path;

    abbdsm_fd_model dut (.clk(clk), .en(en), .chop(chop), .vid(vid), .bs(bs));

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%d", bits) || bits <= 0) $fatal(1, "tb_stream_fd: +bits=N is needed");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_stream_fd: +out=FILE is needed");
        void'($value$plusargs("vid_dc=%f", vid_dc));
        if ($value$plusargs("chop=%d", chop_level)) begin
            if (chop_level != 0 && chop_level != 1) $fatal(1, "tb_stream_fd: +chop must be 0 or 1");
        end
        chop = chop_level[0];
        if ($value$plusargs("amplitude=%f", amplitude)) begin
            if (!$value$plusargs("bin=%f", bin) || !$value$plusargs("points=%f", points))
                $fatal(1, "tb_stream_fd: a sine needs +bin and +points");
        end
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "tb_stream_fd: cannot write %s", path);
        vid = vid_dc;
        #700 en = 1'b1;
    end

    // the input for the sample taken at the next clk fall
    always @(posedge clk) begin
        if (amplitude != 0.0) vid = vid_dc + amplitude * $sin(2.0 * 3.14159265358979 * bin * sample / points);
        else vid = vid_dc;
    end

    always @(negedge clk) begin
        sample = sample + 1;
        if (dut.released) begin
            if (bs !== 1'b0 && bs !== 1'b1) $fatal(1, "tb_stream_fd: bs is %b at %t", bs, $time);
            $fwrite(handle, "%0d\n", bs);
            bits = bits - 1;
            if (bits == 0) begin
                $fclose(handle);
                $finish;
            end
        end
    end

endmodule
