`timescale 1ns/10ps

module ctrl_tb;

  // cycle counts, from the first rising clk edge that samples en high
  localparam int SYNC_EDGES  = 2;                      // en_s1, en_s2
  localparam int RESET_EDGES = 16;                     // run low after en_s2 rises
  localparam int READY_EDGES = 32;                     // ready low after run rises
  localparam int RUN_EDGE    = SYNC_EDGES + RESET_EDGES;   // 18th edge
  localparam int READY_EDGE  = RUN_EDGE + READY_EDGES;     // 50th edge
  localparam real PERIOD = 100.0;

  logic clk = 1'b0;
  logic en  = 1'b1;
  wire  run, ready;

  ctrl dut (.clk(clk), .en(en), .run(run), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // reference: rising clk edges counted while en stays high
  int edges_seen = 0;
  initial forever begin
    wait (en === 1'b1);
    edges_seen = 0;
    fork : count
      forever @(posedge clk) edges_seen++;
      @(negedge en);
    join_any
    disable count;
    edges_seen = 0;
  end

  wire run_ref   = (en === 1'b1) && (edges_seen >= RUN_EDGE);
  wire ready_ref = (en === 1'b1) && (edges_seen >= READY_EDGE);

  int  failures = 0;
  int  unknown_outputs = 0;
  int  samples = 0;
  bit  checking = 1'b0;
  int  run_rises = 0, ready_rises = 0;

  task automatic check(string where);
    samples++;
    if ((^{run, ready}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("%0t %s: unknown output run=%b ready=%b", $time, where, run, ready);
    end else if (run !== run_ref || ready !== ready_ref) begin
      failures++;
      if (failures <= 10)
        $display("%0t %s: run=%b ready=%b, model %b %b (edge %0d)", $time, where,
                 run, ready, run_ref, ready_ref, edges_seen);
    end
  endtask

  // samples mid-period and just after each en edge
  always @(negedge clk) if (checking) check("mid-period");
  always @(en) if (checking) begin #1; check("after en"); end

  always @(posedge run) if (checking) run_rises++;
  always @(posedge ready) if (checking) ready_rises++;

  // en edges kept clear of the clock edges by at least 5 ns
  task automatic to_phase(real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic en_high_for(real periods);
    en = 1'b1;
    #(periods * PERIOD);
    en = 1'b0;
  endtask

  task automatic rtl_force_x;
`ifdef RTL
    force dut.en_s1 = 1'bx;
    force dut.en_s2 = 1'bx;
    force dut.count = 'x;
    force dut.run = 1'bx;
    force dut.ready = 1'bx;
    #1;
    release dut.en_s1;
    release dut.en_s2;
    release dut.count;
    release dut.run;
    release dut.ready;
`endif
  endtask

  int unsigned seed = 32'd2026;
  real offset, len;
  real drops [9] = '{1.5, 2.5, 10.5, 17.5, 18.5, 19.5, 34.5, 49.5, 50.5};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // power-up: registers unknown, en high, clock running
    repeat (3) @(posedge clk);
    to_phase(30);
    // en low while the supply is up and four periods more
    en = 1'b0;
    #1;
    checking = 1'b1;
    check("after first reset");
    repeat (5) @(posedge clk);

    // full sequence
    to_phase(20);
    en_high_for(100);
    if (run_rises != 1 || ready_rises != 1) begin
      failures++;
      $display("full sequence: run rose %0d times, ready %0d", run_rises, ready_rises);
    end
    repeat (4) @(posedge clk);

    // en rising just after an edge and just before one
    to_phase(5);
    en_high_for(90);
    repeat (3) @(posedge clk);
    to_phase(PERIOD - 5);
    en_high_for(90);
    repeat (3) @(posedge clk);

    // en dropping during the synchroniser, the reset count and the ready count
    for (int k = 0; k < 9; k++) begin
      to_phase(30);
      en_high_for(drops[k]);
      repeat (2) @(posedge clk);
    end

    // short high glitch between edges, and one across an edge
    to_phase(20);
    en_high_for(0.3);
    repeat (3) @(posedge clk);
    to_phase(80);
    en_high_for(0.4);
    repeat (3) @(posedge clk);

    // low glitches while counting and while ready
    to_phase(30);
    en = 1'b1;
    #(40 * PERIOD);
    en = 1'b0; #3; en = 1'b1;
    #(100 * PERIOD);
    en = 1'b0; #2; en = 1'b1;
    #(100 * PERIOD);
    en = 1'b0;
    repeat (3) @(posedge clk);

    // random sequence
    for (int k = 0; k < 60; k++) begin
      offset = 5 + ($urandom(seed) % 90);
      seed = seed + 1;
      len = ($urandom(seed) % 12000) / 100.0;
      seed = seed + 1;
      if (len < 0.02) len = 0.02;
      to_phase(offset);
      en_high_for(len);
      #(($urandom(seed) % 400) / 100.0 * PERIOD + 2);
      seed = seed + 1;
    end

    // registers forced unknown mid-run, then cleared by en
    to_phase(30);
    en = 1'b1;
    #(30 * PERIOD);
    checking = 1'b0;
    rtl_force_x;
    #(2 * PERIOD);
    en = 1'b0;
    #1;
    checking = 1'b1;
    check("after forced reset");
    repeat (3) @(posedge clk);
    to_phase(30);
    en_high_for(100);
    repeat (3) @(posedge clk);

    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
