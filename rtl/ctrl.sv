module ctrl (
  input  logic clk,
  input  logic en,
  output logic run,
  output logic ready
);

  // en clears every register at once; its rise passes two registers (en_s1, en_s2), and en_s2
  // releases the count on a clock edge
  logic       en_s1, en_s2;
  logic [6:0] count;

  // the count: a 7-bit maximal-length lfsr (x^7 + x^6 + 1, xnor feedback, so that its reset
  // state, all zeros, lies in the sequence), one register and one gate where a binary counter
  // needs a carry chain; its states after 15 and 47 steps from reset
  localparam logic [6:0] STEP15 = 7'b1111001;
  localparam logic [6:0] STEP47 = 7'b0001010;

  // release synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) {en_s2, en_s1} <= 2'b00;
    else     {en_s2, en_s1} <= {en_s1, 1'b1};

  // count from the edge after en_s2 rises; run after 16 periods of it, ready 32 after run
  always_ff @(posedge clk or negedge en_s2)
    if (!en_s2) begin
      count <= '0;
      run   <= 1'b0;
      ready <= 1'b0;
    end else begin
      count <= {count[5:0], ~(count[6] ^ count[5])};
      run   <= run | (count == STEP15);
      ready <= ready | (count == STEP47);
    end

endmodule
