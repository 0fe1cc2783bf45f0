// Reset test of binmod_sinc3: unknown output bits after reset, under Icarus
`timescale 1ns/1ps

module decim_reset;

  localparam int Ratio = 400;
  localparam real Period = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bs = 1'bx;
  logic [25:0] code;
  logic        valid;

  binmod_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .code(code), .valid(valid));

  always #(Period / 2) clk = ~clk;

  // seeded stream of our own generator
  logic [31:0] random_state = 32'h6d2b_79f5;

  // Drive bs unknown while reset is asserted, so that a register which
  // ignores the reset shows up as unknown output bits.
  always @(negedge clk) begin
    #5;
    random_state = decim_random::xorshift(random_state);
    bs <= rst_n ? random_state[31] : 1'bx;
  end

  // edges since reset release, and whether a reset edge has been seen
  int cycle = 0;
  bit reset_taken = 1'b0;

  always @(posedge clk) begin
    if (!rst_n) begin
      cycle <= 0;
      reset_taken <= 1'b1;
    end else
      cycle <= cycle + 1;
  end

  // unknown bits, half a period after every edge once reset has acted
  int unknown_outputs = 0;
  int codes = 0;

  task automatic count_unknown;
    logic [26:0] outputs;
    int          found;

    outputs = {valid, code};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        found++;
    if (found > 0)
      $display("FAIL %t: %0d unknown output bits (valid %b, code %b)", $time, found, valid, code);
    unknown_outputs += found;
    if (valid === 1'b1)
      codes++;
  endtask

  always @(negedge clk)
    if (reset_taken)
      count_unknown;

  // Each reset lands on the edge after the run before it: edge 1001 lies
  // before the first code, edge 2400 is a strobe edge, edge 2001 follows a
  // valid code and edge 2524 falls between codes.
  task automatic reset_then_run(input int reset_edges, input int run_edges);
    rst_n = 1'b0;
    repeat (reset_edges) @(negedge clk);
    rst_n = 1'b1;
    repeat (run_edges) @(negedge clk);
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);

    reset_then_run(3, 1000);
    reset_then_run(2, 2399);
    reset_then_run(1, 2000);
    reset_then_run(4, 6 * Ratio + 123);
    reset_then_run(1, 8 * Ratio + 10);

    $display("%0d valid codes seen", codes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
