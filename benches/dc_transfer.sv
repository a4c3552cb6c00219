`timescale 1ns / 1ps

module dc_transfer;

    localparam int SKIP = 4;
    localparam int WORDS = 16;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    real         vin = 0.9;
    logic        bs;
    logic [15:0] dout;
    logic        dvalid;
    real         total = 0.0;
    int          seen = 0;

    abbdsm_model modulator (.clk(clk), .en(en), .vin(vin), .bs(bs));
    sinc3 decimator (.clk(clk), .en(en), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("vin=%f", vin)) $fatal(1, "dc_transfer: +vin=V is needed");
        #700 en = 1'b1;
    end

    // dvalid and dout move at the clk rise, so they are read at the fall
    always @(negedge clk) begin
        if (dvalid) begin
            if ($isunknown(dout)) $fatal(1, "dc_transfer: dout is %b", dout);
            seen = seen + 1;
            if (seen > SKIP) total = total + dout;
            if (seen == SKIP + WORDS) begin
                $display("vin = %.6f", vin);
                $display("code = %.4f", total / WORDS);
                $finish;
            end
        end
    end

endmodule
