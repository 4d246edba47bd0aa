// deliberately wrong copy of block/frontend.v for the testbench's own test, whose line flops are reset synchronously
`default_nettype none

module frontend (
    input  wire [7:0] line,
    input  wire       clk,
    input  wire       rst_n,
    output wire [7:0] level,
    output wire [7:0] rise,
    output wire [7:0] fall
);

    // reset input, active high after the inverter
    wire rst_inv;
    wire rst_async;

    fostr__schmitt_inv_1 u_rst_inv (
        .A(rst_n),
        .Y(rst_inv)
    );

    fostr__schmitt_buf_1 u_rst_buf (
        .A(rst_inv),
        .X(rst_async)
    );

    // asserted at once, released two clock edges after rst_n rises
    reg [1:0] rst_sync;
    always @(posedge clk or posedge rst_async) begin
        if (rst_async) begin
            rst_sync <= 2'b00;
        end else begin
            rst_sync <= {rst_sync[0], 1'b1};
        end
    end
    wire rst_b = rst_sync[1];

    // line inputs
    wire [7:0] line_clean;
    reg  [7:0] meta;
    reg  [7:0] sync;
    reg  [7:0] prev;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_line
            fostr__schmitt_buf_1 u_line_buf (
                .A(line[i]),
                .X(line_clean[i])
            );
        end
    endgenerate

    // two-flop synchronisers and the previous level for the edge pulses
    always @(posedge clk) begin
        if (!rst_b) begin
            meta <= 8'h00;
            sync <= 8'h00;
            prev <= 8'h00;
        end else begin
            meta <= line_clean;
            sync <= meta;
            prev <= sync;
        end
    end

    assign level = sync;
    assign rise  = sync & ~prev;
    assign fall  = ~sync & prev;

endmodule

`default_nettype wire
