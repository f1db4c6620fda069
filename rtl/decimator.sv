// Sinc3 decimate-by-64 filter for the modulator's bitstream.
module decimator (
    input  logic               clk,       // bit clock, 1.024 MHz
    input  logic               rst_n,
    input  logic               bitstream,
    output logic signed [18:0] word,
    output logic               valid
);

  localparam int Width = 19;              // 64^3 = 2^18 needs 19 bits
  localparam logic [Width-1:0] Offset = 19'd131072;

  // INTEGRATORS AT THE BIT RATE
  logic [Width-1:0] integ1, integ2, integ3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + Width'(bitstream);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // DECIMATION PHASE
  logic [5:0] phase;
  logic       decimate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else        phase <= phase + 6'd1;
  end

  assign decimate = (phase == 6'd63);

  // COMBS AT THE WORD RATE
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;

  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // The first three words still hold the zeros from before reset, so valid waits for the fourth.
  logic [1:0] filled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
      filled <= '0;
    end else if (decimate) begin
      delay1 <= integ3;
      delay2 <= comb1;
      delay3 <= comb2;
      word   <= signed'(comb3 - Offset);
      valid  <= (filled == 2'd3);
      if (filled != 2'd3) filled <= filled + 2'd1;
    end
  end

endmodule
