// The sensor front end in miniature: eight asynchronous, slow-edged lines
// brought into the clk domain, with level and one-cycle edge outputs.
//
// Until the synchroniser cells exist, each line enters through its own
// fostr__schmitt_buf_1 and then two flip-flops written in RTL. rst_n enters
// through fostr__schmitt_inv_1 and fostr__schmitt_buf_1, so that every built
// row cell is placed. The Fostr cells are instantiated by hand; the flow keeps
// them (set_dont_touch) and never picks them itself (DONT_USE_CELLS).
`default_nettype none

module frontend (
    input  wire [7:0] line,
    input  wire       clk,
    input  wire       rst_n,
    output wire [7:0] level,
    output wire [7:0] rise,
    output wire [7:0] fall
);

    // Reset: the Schmitt inverter's output is high while rst_n is low, and
    // the Schmitt buffer passes it on as the active-high asynchronous reset.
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

    // The reset is asserted at once and released on a clock edge, two flops
    // after rst_n rises, so that no flop below sees its release near an edge.
    reg [1:0] rst_sync;
    always @(posedge clk or posedge rst_async) begin
        if (rst_async) begin
            rst_sync <= 2'b00;
        end else begin
            rst_sync <= {rst_sync[0], 1'b1};
        end
    end
    wire rst_b = rst_sync[1];

    // One Schmitt buffer per line, then a two-flop synchroniser and the
    // previous level, from which the edge pulses are decoded.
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

    always @(posedge clk or negedge rst_b) begin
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
