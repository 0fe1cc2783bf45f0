// Real-number model of the Binmod modulator.
// The loop filter is taken as its differential half circuit: every voltage
// below is half of the p-to-n difference, and each floating capacitor counts
// as 2C to the virtual ground. The node currents are integrated with 32 Euler
// steps on each half of the clock period. The comparator decides on CLK rise
// from x2 plus its offset and noise, the flip-flop retimes the decision on
// CLK fall, and the DAC follows after its own delay, through its on-resistance.
`timescale 1ns / 1ps

module binmod_model #(
  // loop filter, one side
  parameter real RIN = 600.0e3,
  parameter real RFB = 600.0e3,
  parameter real RSH = 360.0e3,
  parameter real R2 = 600.0e3,
  parameter real RZ = 30.0e3,
  parameter real C1 = 60.0e-12,
  parameter real C2 = 60.0e-12,
  parameter real CP1 = 240.0e-15,
  parameter real CP2 = 240.0e-15,

  // DAC on the reference, delays from CLK fall
  parameter real VREF = 1.0,
  parameter real RON = 225.0,
  parameter real DAC_DELAY_ONE = 3.0e-9,
  parameter real DAC_DELAY_ZERO = 3.0e-9,

  // comparator, referred to its differential input
  parameter real OFFSET = 0.0,
  parameter real DELAY = 2.0e-9,
  parameter real NOISE = 110.0e-6,

  // filter and source noise at the input, white, V/sqrt(Hz)
  parameter real INPUT_NOISE_DENSITY = 0.0,

  parameter int SEED = 1
) (
  input  logic clk,
  input  real  vin,
  output logic bs
);

  localparam int Steps = 32;
  localparam real C1Side = 2.0 * C1 + CP1;
  localparam real C2Side = 2.0 * C2 + CP2;
  localparam real Pi = 3.14159265358979323846;

  // loop state
  real x1 = 0.0;
  real z = 0.0;
  real x2 = 0.0;
  real dac = VREF / 2.0;
  real dac_next = VREF / 2.0;
  real dac_switch = 0.0;
  real source_noise = 0.0;
  logic decision = 1'b0;
  real last_edge = 0.0;
  real last_rise = -1.0;
  real period;

  initial bs = 1'b0;

  // noise generator, xorshift64* and Box-Muller
  logic [63:0] noise_state = 64'h9E3779B97F4A7C15 ^ 64'(SEED);

  function automatic real uniform();
    logic [63:0] product;
    noise_state = noise_state ^ (noise_state >> 12);
    noise_state = noise_state ^ (noise_state << 25);
    noise_state = noise_state ^ (noise_state >> 27);
    product = noise_state * 64'h2545F4914F6CDD1D;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * Pi * uniform();
    return radius * $cos(angle);
  endfunction

  // a one pulls DACP low
  function automatic real dac_level(logic bit_value);
    return bit_value ? -VREF / 2.0 : VREF / 2.0;
  endfunction

  // Node currents of x1 and z over one half period. The DAC takes its new
  // level dac_switch seconds into the span, shared out within its step.
  task automatic integrate(input real span);
    real step, start, old_share, level, input_half;
    real i_in, i_fb, i_sh, i_2;
    step = span / Steps;
    input_half = (vin + source_noise) / 2.0;
    for (int k = 0; k < Steps; k++) begin
      start = k * step;
      old_share = (dac_switch - start) / step;
      if (old_share > 1.0) old_share = 1.0;
      if (old_share < 0.0) old_share = 0.0;
      level = old_share * dac + (1.0 - old_share) * dac_next;

      i_in = (input_half - x1) / RIN;
      i_fb = (level - x1) / (RFB + RON);
      i_sh = x1 / RSH;
      i_2 = (x1 - z) / (R2 + RZ);
      x1 = x1 + step * (i_in + i_fb - i_sh - i_2) / C1Side;
      z = z + step * i_2 / C2Side;
    end
    dac = dac_next;
    dac_switch = 0.0;
  endtask

  // comparator, on CLK rise
  always @(posedge clk) begin
    integrate(($realtime - last_edge) * 1.0e-9);
    period = last_rise < 0.0 ? 0.0 : ($realtime - last_rise) * 1.0e-9;
    last_edge = $realtime;
    last_rise = $realtime;

    x2 = z + RZ * (x1 - z) / (R2 + RZ);
    decision = (2.0 * x2 - OFFSET + NOISE * gaussian()) > 0.0;

    // One draw a period, held. A variance of S / (2 T) gives the density S
    // at low frequency.
    if (period > 0.0)
      source_noise = INPUT_NOISE_DENSITY * gaussian() / $sqrt(2.0 * period);
  end

  // flip-flop and DAC, on CLK fall
  always @(negedge clk) begin
    integrate(($realtime - last_edge) * 1.0e-9);
    last_edge = $realtime;

    // a decision later than the sampling edge misses it
    if (($realtime - last_rise) * 1.0e-9 > DELAY)
      bs = decision;
    dac_next = dac_level(bs);
    dac_switch = bs ? DAC_DELAY_ONE : DAC_DELAY_ZERO;
  end

endmodule
