/* frontend after detailed route, cut down to its ports, the Fostr cells
   and a few kit cells */
module frontend (clk,
    rst_n,
    level,
    line);
 input clk;
 input rst_n;
 output [1:0] level;
 input [7:0] line;

 wire _00_;
 wire net;
 wire clknet_0_clk;
 wire rst_inv;
 wire rst_async;
 wire \line_clean[0] ;
 wire \line_clean[1] ;
 wire \line_clean[2] ;
 wire \line_clean[3] ;
 wire \line_clean[4] ;
 wire \line_clean[5] ;
 wire \line_clean[6] ;
 wire \line_clean[7] ;
 wire \meta[0] ;
 wire \meta[1] ;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 fostr__schmitt_buf_1 \g_line[0].u_line_buf  (.A(line[0]),
    .X(\line_clean[0] ));
 fostr__schmitt_buf_1 \g_line[1].u_line_buf  (.A(line[1]),
    .X(\line_clean[1] ));
 fostr__schmitt_buf_1 \g_line[2].u_line_buf  (.A(line[2]),
    .X(\line_clean[2] ));
 fostr__schmitt_buf_1 \g_line[3].u_line_buf  (.A(line[3]),
    .X(\line_clean[3] ));
 fostr__schmitt_buf_1 \g_line[4].u_line_buf  (.A(line[4]),
    .X(\line_clean[4] ));
 fostr__schmitt_buf_1 \g_line[5].u_line_buf  (.A(line[5]),
    .X(\line_clean[5] ));
 fostr__schmitt_buf_1 \g_line[6].u_line_buf  (.A(line[6]),
    .X(\line_clean[6] ));
 fostr__schmitt_buf_1 \g_line[7].u_line_buf  (.A(line[7]),
    .X(\line_clean[7] ));
 // the first synchroniser stage of two lines
 sky130_fd_sc_hd__dfrtp_1 \meta[0]$_DFF_PN0_  (.D(\line_clean[0] ),
    .Q(\meta[0] ),
    .RESET_B(_00_),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \meta[1]$_DFF_PN0_  (.D(\line_clean[1] ),
    .Q(\meta[1] ),
    .RESET_B(_00_),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output10 (.A(\meta[0] ),
    .X(level[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output11 (.A(\meta[1] ),
    .X(level[1]));
 sky130_fd_sc_hd__nor2_1 _17_ (.A(rst_async),
    .B(1'b0),
    .Y(_00_));
 sky130_fd_sc_hd__conb_1 \tie$1  (.HI(net),
    .LO());
 sky130_fd_sc_hd__buf_1 u_rst_buf (.A(rst_inv),
    .X(rst_async));
 fostr__schmitt_inv_1 u_rst_inv (.A(rst_n),
    .Y(rst_inv));
endmodule
