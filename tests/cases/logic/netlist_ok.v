module ctrl (clk,
    en,
    ready,
    run);
 input clk;
 input en;
 output ready;
 output run;

 wire \cnt[0] ;
 wire _05_;

 sg13g2_inv_1 _36_ (.Y(_05_),
    .A(\cnt[0] ));
 sg13g2_dfrbpq_1 \cnt[0]$_DFF_PN0_  (.RESET_B(en),
    .D(_05_),
    .Q(\cnt[0] ),
    .CLK(clk));
 sg13g2_buf_1 output3 (.A(\cnt[0] ),
    .X(ready));
 sg13g2_tielo tie (.L_LO(run));
endmodule
