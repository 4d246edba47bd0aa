`timescale 1ns / 1ps
`default_nettype none

module frontend_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [7:0] line = 8'h00;
    wire [7:0] level;
    wire [7:0] rise;
    wire [7:0] fall;

    frontend dut (
        .line(line),
        .clk(clk),
        .rst_n(rst_n),
        .level(level),
        .rise(rise),
        .fall(fall)
    );

    // rising edges at 5 ns and every 10 ns after
    always #5 clk = ~clk;

    // reference model
    integer   released = 0;
    reg [7:0] sampled = 8'h00;
    reg [7:0] level_expected = 8'h00;
    reg [7:0] level_before = 8'h00;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released       <= 0;
            sampled        <= 8'h00;
            level_expected <= 8'h00;
            level_before   <= 8'h00;
        end else if (released < 2) begin
            released <= released + 1;
        end else begin
            sampled        <= line;
            level_expected <= sampled;
            level_before   <= level_expected;
        end
    end

    // comparison
    integer checks = 0;
    integer errors = 0;

    task compare(input [8*5-1:0] name, input [7:0] seen, input [7:0] wanted);
        begin
            checks = checks + 1;
            if (seen !== wanted) begin
                errors = errors + 1;
                if (errors <= 20)
                    $display("frontend_tb: %0d ns: %0s is %b, expected %b (line %b, rst_n %b)",
                             $time, name, seen, wanted, line, rst_n);
            end
        end
    endtask

    // inputs change 2 ns (rst_n) and 4 ns (line) after a rising edge and the outputs are compared
    // 1 ns before the next one, because the routed netlist settles about 3 ns after an edge or a
    // rst_n fall with unit flop delays and a mid-run reset must clear them with no edge between
    task cycle(input next_rst_n, input [7:0] next_line);
        begin
            @(posedge clk);
            #2 rst_n = next_rst_n;
            #2 line = next_line;
            #5;
            compare("level", level, level_expected);
            compare("rise", rise, level_expected & ~level_before);
            compare("fall", fall, ~level_expected & level_before);
        end
    endtask

    // stimulus
    reg [15:0] lfsr = 16'hace1;
    integer    step;

    task random_cycles(input integer count);
        for (step = 0; step < count; step = step + 1) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cycle(1'b1, line ^ (lfsr[7:0] & lfsr[15:8]));
        end
    endtask

    initial begin
        // reset held while the lines toggle
        cycle(1'b0, 8'h00);
        cycle(1'b0, 8'hff);
        cycle(1'b0, 8'h5a);
        cycle(1'b0, 8'ha5);
        cycle(1'b0, 8'hff);

        // release with every line high, so that an early release shows
        cycle(1'b1, 8'hff);
        cycle(1'b1, 8'hff);
        cycle(1'b1, 8'hff);
        cycle(1'b1, 8'hff);
        cycle(1'b1, 8'hff);

        // lines together, and one-cycle pulses high and low
        cycle(1'b1, 8'h00);
        cycle(1'b1, 8'h00);
        cycle(1'b1, 8'h08);
        cycle(1'b1, 8'h00);
        cycle(1'b1, 8'h00);
        cycle(1'b1, 8'h0f);
        cycle(1'b1, 8'h0f);
        cycle(1'b1, 8'hf0);
        cycle(1'b1, 8'hf0);
        cycle(1'b1, 8'hf7);
        cycle(1'b1, 8'hf0);
        cycle(1'b1, 8'h81);
        cycle(1'b1, 8'h00);
        cycle(1'b1, 8'h66);
        cycle(1'b1, 8'h99);
        cycle(1'b1, 8'h66);
        cycle(1'b1, 8'h66);
        cycle(1'b1, 8'h66);

        random_cycles(64);

        // mid-run reset while level, rise and fall are all nonzero
        cycle(1'b1, 8'h0f);
        cycle(1'b1, 8'h0f);
        cycle(1'b1, 8'h0f);
        cycle(1'b1, 8'h3c);
        cycle(1'b1, 8'h3c);
        cycle(1'b0, 8'h3c);
        cycle(1'b0, 8'ha5);
        cycle(1'b0, 8'h5a);
        cycle(1'b0, 8'hc3);

        // second release, lines held nonzero
        cycle(1'b1, 8'hc3);
        cycle(1'b1, 8'hc3);
        cycle(1'b1, 8'hc3);
        cycle(1'b1, 8'hc3);
        cycle(1'b1, 8'hc3);

        random_cycles(32);

        $display("frontend_tb: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "frontend_tb: the outputs differ from the reference");
        $finish;
    end

endmodule

`default_nettype wire
