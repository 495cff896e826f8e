module ctrl (
  input  logic clk,
  input  logic en,
  output logic run,
  output logic ready
);

  // en is the asynchronous clear of every register; its release reaches the counters only
  // through the two-register synchroniser, so they leave reset on a clock edge
  logic       en_s1, en_s2;
  logic [3:0] rst_cnt;
  logic [5:0] rdy_cnt;

  // release synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end

  // reset held 16 periods after en_s2 rises
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      rst_cnt <= '0;
      run     <= 1'b0;
    end else if (en_s2 && !run) begin
      rst_cnt <= rst_cnt + 4'd1;
      run     <= &rst_cnt;
    end

  // ready 64 periods after run rises
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      rdy_cnt <= '0;
      ready   <= 1'b0;
    end else if (run && !ready) begin
      rdy_cnt <= rdy_cnt + 6'd1;
      ready   <= &rdy_cnt;
    end

endmodule
