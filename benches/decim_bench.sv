// Self-checking testbench of binmod_sinc3 against the direct-form sinc3 FIR
`timescale 1ns/1ps

module decim_bench;

  localparam int Ratio = 400;
  localparam int Taps = 3 * Ratio - 2;
  localparam int FullScale = Ratio * Ratio * Ratio;
  localparam real Period = 500.0;

  // A code whose valid rises at clock edge t holds the bits sampled at edges
  // t - Latency - Taps + 1 to t - Latency, counted from the first edge after
  // reset release. The first code whose kernel holds no bit from before that
  // edge is the fourth, at edge 4 * Ratio.
  localparam int Latency = 3;
  localparam int FirstValid = 4 * Ratio;

  localparam int CodesPerCase = 100;
  localparam int CaseCycles = FirstValid + (CodesPerCase - 1) * Ratio + 137;
  localparam logic [31:0] RandomThreshold = 32'd1288490189;  // density 0.3 of 2^32

  // sine into the model, 0.6 V at 437.5 Hz
  localparam real SineAmplitude = 0.6;
  localparam real SineFrequency = 437.5;
  localparam real Pi = 3.14159265358979323846;

  typedef enum int {Zeros, Ones, Sine, Random} source_t;

  source_t     source = Zeros;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        stimulus = 1'b0;
  logic        model_bs;
  real         vin = 0.0;
  logic        bs;
  logic [25:0] code;
  logic        valid;

  // The model runs only in the first case, to keep the run short. Its clock
  // is never restarted, because the model's first step after a restart would
  // span the whole gap.
  logic model_on = 1'b1;
  logic model_clk;

  assign model_clk = clk & model_on;

  binmod_model #(.SEED(1)) model (.clk(model_clk), .vin(vin), .bs(model_bs));

  binmod_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .code(code), .valid(valid));

  always #(Period / 2) clk = ~clk;

  always #(Period / 8) vin = SineAmplitude * $sin(2.0 * Pi * SineFrequency * $realtime * 1.0e-9);

  assign bs = source == Sine ? model_bs : stimulus;

  // kernel from its closed form
  longint kernel [0:Taps-1];

  function automatic longint kernel_tap(input int n);
    longint m, tap;

    m = n;
    if (n < Ratio)
      tap = (m + 1) * (m + 2) / 2;
    else if (n < 2 * Ratio)
      tap = (m + 1) * (m + 2) / 2 - 3 * (m - Ratio + 1) * (m - Ratio + 2) / 2;
    else
      tap = (3 * Ratio - 1 - m) * (3 * Ratio - 2 - m) / 2;
    return tap;
  endfunction

  // seeded stream of our own generator
  logic [31:0] random_state = 32'h2545_f491;

  // bit history since reset release
  bit      history [1:CaseCycles + 8];
  int      cycle = 0;
  int      failures = 0;
  int      checked = 0;
  bit      first_seen = 1'b0;
  longint  density_sum = 0;
  longint  lowest = 0;
  longint  highest = 0;

  always @(posedge clk) begin
    if (!rst_n)
      cycle <= 0;
    else begin
      if (cycle + 1 > CaseCycles + 8)
        $fatal(1, "case ran past its history of %0d cycles", CaseCycles + 8);
      history[cycle + 1] <= bs;
      cycle <= cycle + 1;
    end
  end

  function automatic longint reference(input int edge_number);
    longint sum;
    int     e;

    sum = 0;
    for (int n = 0; n < Taps; n++) begin
      e = edge_number - Latency - n;
      if (e >= 1 && history[e])
        sum += kernel[n];
    end
    return sum;
  endfunction

  // output checks, half a period after each edge
  task automatic check_outputs;
    bit     expected;
    longint wanted;

    expected = cycle >= FirstValid && (cycle - FirstValid) % Ratio == 0;
    if (valid === 1'b1 && cycle == 0) begin
      failures++;
      $display("FAIL %t: valid during or right after reset", $time);
    end else if (valid === 1'b1 && !expected) begin
      failures++;
      if (cycle - Latency - Taps + 1 < 1)
        $display("FAIL %t: valid at edge %0d while the kernel reaches back past reset", $time, cycle);
      else
        $display("FAIL %t: valid at edge %0d, off the code schedule", $time, cycle);
    end else if (valid !== 1'b0 && valid !== 1'b1) begin
      failures++;
      $display("FAIL %t: valid is %b at edge %0d", $time, valid, cycle);
    end else if (expected && valid !== 1'b1) begin
      failures++;
      $display("FAIL %t: missing code at edge %0d", $time, cycle);
    end

    if (expected && valid === 1'b1) begin
      wanted = reference(cycle);
      checked++;
      density_sum += wanted;
      if (checked == 1 || wanted < lowest)
        lowest = wanted;
      if (checked == 1 || wanted > highest)
        highest = wanted;
      if (code !== 26'(wanted)) begin
        failures++;
        $display("FAIL %t: code %0d at edge %0d, reference %0d", $time, code, cycle, wanted);
      end
      if (!first_seen && source == Ones && code !== 26'(FullScale)) begin
        failures++;
        $display("FAIL %t: first valid code for constant ones is %0d, not %0d", $time, code, FullScale);
      end
      first_seen = 1'b1;
    end
  endtask

  always @(negedge clk)
    check_outputs;

  // stimulus, a few ns after each falling edge
  always @(negedge clk) begin
    #5;
    case (source)
      Zeros: stimulus <= 1'b0;
      Ones:  stimulus <= 1'b1;
      Random: begin
        random_state = decim_random::xorshift(random_state);
        stimulus <= random_state < RandomThreshold;
      end
      default: stimulus <= 1'b0;
    endcase
  end

  task automatic run_case(input source_t which, input string label);
    int earlier;

    earlier = failures;
    @(negedge clk);
    rst_n = 1'b0;
    source = which;
    first_seen = 1'b0;
    checked = 0;
    density_sum = 0;
    repeat (3) @(negedge clk);

    rst_n = 1'b1;
    repeat (CaseCycles) @(negedge clk);

    if (checked != CodesPerCase) begin
      failures++;
      $display("FAIL %s: %0d codes checked, %0d expected", label, checked, CodesPerCase);
    end
    $display("%s: %0d codes checked, density %.5f to %.5f, mean %.5f, %0d failures", label, checked,
             real'(lowest) / FullScale, real'(highest) / FullScale,
             checked ? real'(density_sum) / checked / FullScale : 0.0, failures - earlier);
  endtask

  // self-check of the reference kernel
  initial begin
    longint total;

    total = 0;
    for (int n = 0; n < Taps; n++) begin
      kernel[n] = kernel_tap(n);
      total += kernel[n];
    end
    for (int n = 0; n < Taps; n++)
      if (kernel[n] != kernel[Taps - 1 - n] || kernel[n] <= 0)
        $fatal(1, "reference kernel is not symmetric and positive at tap %0d", n);
    if (total != FullScale)
      $fatal(1, "reference kernel sums to %0d, not %0d", total, FullScale);
  end

  // cases in turn, each from reset
  initial begin
    $timeformat(-6, 3, " us", 0);
    #1;
    run_case(Sine, "sine");
    model_on = 1'b0;
    run_case(Zeros, "zeros");
    run_case(Ones, "ones");
    run_case(Random, "random");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
