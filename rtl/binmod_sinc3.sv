// Sinc3 decimator for the Binmod bitstream, R = 400, M = 1.
// Three integrators run at the modulator clock and a divide-by-400 counter
// strobes three combs, so each code is the bitstream weighted by the sinc3
// kernel, from 0 to 400^3 = 64,000,000 (ones-density = code / 64,000,000).
// After reset, valid stays low until the whole kernel holds bits taken after reset.
module binmod_sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [25:0] code,
  output logic        valid
);

  localparam int Ratio = 400;
  localparam int Width = 26;

  // integrators wrap modulo 2^26, which the combs undo
  logic [Width-1:0] integrator1, integrator2, integrator3;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + Width'(bs);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // decimation strobe
  logic [8:0] phase;
  logic       strobe;

  assign strobe = (phase == 9'(Ratio - 1));

  always_ff @(posedge clk) begin
    if (!rst_n)
      phase <= '0;
    else if (strobe)
      phase <= '0;
    else
      phase <= phase + 9'd1;
  end

  // combs at the output rate
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;

  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // The kernel of the first three codes after reset reaches back past the
  // release of reset, into the zero state of the integrators, so valid
  // waits for the fourth strobe.
  logic [1:0] filled;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      code   <= '0;
      valid  <= 1'b0;
      filled <= '0;
    end else begin
      valid <= 1'b0;
      if (strobe) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        code   <= comb3;
        if (filled == 2'd3)
          valid <= 1'b1;
        else
          filled <= filled + 2'd1;
      end
    end
  end

endmodule
