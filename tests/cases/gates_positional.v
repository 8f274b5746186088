// positional
module pulse (CLK,
    EN,
    DONE,
    OUT);
 input CLK;
 input EN;
 output DONE;
 output [1:0] OUT;

 wire _01_;
 wire high;
 wire \count[0] ;

 sg13g2_tiehi tie_1 (.L_HI(high));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(EN),
    .D(_01_),
    .Q(\count[0] ),
    .CLK(CLK));
 sg13g2_inv_1 _02_ (_01_, \count[0] );
 sg13g2_nand2_1 _03_ (.B(high),
    .A(\count[0] ),
    .Y(OUT[1]));
 sg13g2_buf_1 spare (.A(1'b0),
    .X());
 sg13g2_fill_1 FILLER_0_1 ();
 assign OUT[0] = \count[0] ;
 assign DONE = 1'b0;
endmodule
