// Binmod model testbench: a sine or a DC input, the bitstream to a file
`timescale 1ns / 1ps

// Both simulators set parameters from the command line at the top level
// only (-G, -P), so the model's parameters are repeated here and passed down.
module binmod_model_tb #(
  parameter real RIN = 600.0e3,
  parameter real RFB = 600.0e3,
  parameter real RSH = 360.0e3,
  parameter real R2 = 600.0e3,
  parameter real RZ = 30.0e3,
  parameter real C1 = 60.0e-12,
  parameter real C2 = 60.0e-12,
  parameter real CP1 = 240.0e-15,
  parameter real CP2 = 240.0e-15,
  parameter real VREF = 1.0,
  parameter real RON = 225.0,
  parameter real DAC_DELAY_ONE = 3.0e-9,
  parameter real DAC_DELAY_ZERO = 3.0e-9,
  parameter real OFFSET = 0.0,
  parameter real DELAY = 2.0e-9,
  parameter real NOISE = 110.0e-6,
  parameter real INPUT_NOISE_DENSITY = 0.0,
  parameter int SEED = 1
);

  localparam real HalfPeriod = 250.0;
  localparam real Pi = 3.14159265358979323846;

  logic clk = 1'b0;
  real vin = 0.0;
  logic bs;

  binmod_model #(
    .RIN(RIN), .RFB(RFB), .RSH(RSH), .R2(R2), .RZ(RZ),
    .C1(C1), .C2(C2), .CP1(CP1), .CP2(CP2),
    .VREF(VREF), .RON(RON), .DAC_DELAY_ONE(DAC_DELAY_ONE), .DAC_DELAY_ZERO(DAC_DELAY_ZERO),
    .OFFSET(OFFSET), .DELAY(DELAY), .NOISE(NOISE),
    .INPUT_NOISE_DENSITY(INPUT_NOISE_DENSITY), .SEED(SEED)
  ) model (
    .clk(clk),
    .vin(vin),
    .bs(bs)
  );

  // stimulus settings
  int cycles = 1024;
  int points = 65536;
  int tone_bin = 19;
  real amplitude = 0.0;
  real offset_in = 0.0;
  string bits_file = "bits.txt";
  int bits_out;

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bin=%d", tone_bin));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("dc=%f", offset_in));
    void'($value$plusargs("bits=%s", bits_file));
    bits_out = $fopen(bits_file, "w");
    if (bits_out == 0) begin
      $display("binmod_model_tb: cannot write %s", bits_file);
      $fatal(1);
    end
  end

  // The first rise comes after a low half period. The input moves a quarter
  // period after each edge, away from the model's own events.
  initial begin
    for (int cycle = 0; cycle < cycles; cycle++) begin
      #(HalfPeriod / 2.0);
      vin = offset_in + amplitude * $sin(2.0 * Pi * tone_bin * (cycle + 0.25) / points);
      #(HalfPeriod / 2.0);
      clk = 1'b1;
      #(HalfPeriod / 2.0);
      vin = offset_in + amplitude * $sin(2.0 * Pi * tone_bin * (cycle + 0.75) / points);
      #(HalfPeriod / 2.0);
      clk = 1'b0;
    end
    #1;
    $fwrite(bits_out, "\n");
    $fclose(bits_out);
    $finish;
  end

  // bits at the CLK rises, the middle of the flip-flop's valid interval
  always @(posedge clk)
    $fwrite(bits_out, "%0d", bs);

endmodule
