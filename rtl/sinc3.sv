module sinc3 (
    input  logic        clk,
    input  logic        en,
    input  logic        bs,
    output logic [15:0] dout,
    output logic        dvalid
);

    localparam int WIDTH = 22;

    logic [1:0]       sync;
    logic             rst_n;
    logic             bit_q;
    logic [6:0]       phase;
    logic [1:0]       filled;
    logic [WIDTH-1:0] int1, int2, int3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // reset synchroniser: en low clears at once, release waits two clk rises
    always_ff @(posedge clk or negedge en)
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // bs moves just after clk rises, so it is taken half a period later
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) bit_q <= 1'b0;
        else        bit_q <= bs;

    // integrators, modulo 2^22
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            int1 <= '0;
            int2 <= '0;
            int3 <= '0;
        end else begin
            int1 <= int1 + WIDTH'(bit_q);
            int2 <= int2 + int1;
            int3 <= int3 + int2;
        end

    // combs at clk/128
    assign comb1 = int3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase  <= '0;
            filled <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            phase  <= phase + 7'd1;
            dvalid <= 1'b0;
            if (phase == 7'd0) begin
                delay1 <= int3;
                delay2 <= comb1;
                delay3 <= comb2;

                // full scale is 2^21, one count above the 16-bit range
                dout <= comb3[21] ? 16'hffff : comb3[20:5];

                // the first three words after reset hold only part of the kernel
                if (filled == 2'd3) dvalid <= 1'b1;
                else                filled <= filled + 2'd1;
            end
        end

endmodule
