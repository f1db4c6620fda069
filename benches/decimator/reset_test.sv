// Reset test for the decimator, from unknown inputs with the clock running.
module reset_test;

  localparam realtime Period = 976.5625;  // ns, 1.024 MHz
  localparam realtime BitDelay = 20.0;    // ns after clk rises
  localparam int      Ratio = 64;
  localparam int      FirstValid = 4 * Ratio - 1;  // edge after release that presents the fourth word
  localparam int      Cycles = 6 * Ratio;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               bitstream;
  logic signed [18:0] word;
  logic               valid;

  decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .word(word),
      .valid(valid)
  );

  always #(Period / 2) clk = ~clk;

  // UNKNOWN OUTPUT BITS
  logic [19:0] unknown = '0;
  logic        checking = 1'b0;
  int          timing_errors = 0;

  task automatic sample();
    logic [19:0] outputs;
    outputs = {valid, word};
    for (int i = 0; i < 20; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  always @(clk) if (checking) #1 sample();

  // RESET, RELEASE AND A KNOWN STREAM
  task automatic run(input realtime assert_offset);
    @(posedge clk);
    #(assert_offset) rst_n = 1'b0;
    checking = 1'b1;
    #1 sample();
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    bitstream = 1'b1;

    // Ones density 0.75, and valid must rise exactly with the fourth word.
    for (int edge_index = 0; edge_index < Cycles; edge_index++) begin
      @(posedge clk);
      #(BitDelay) bitstream = (edge_index % 4) != 2;
      if (valid !== (edge_index >= FirstValid)) begin
        if (timing_errors == 0)
          $display("valid reads %b after edge %0d from release, expected high from edge %0d", valid,
                   edge_index, FirstValid);
        timing_errors++;
      end
    end
    checking = 1'b0;
  endtask

  initial begin
    rst_n = 1'bx;
    bitstream = 1'bx;
    repeat (5) @(posedge clk);
    run(300.0);

    // An unknown bit reaches every data register before the second reset.
    bitstream = 1'bx;
    repeat (3 * Ratio) @(posedge clk);
    run(611.0);

    $display("reset_unknown_bits = %0d", $countones(unknown));
    if (timing_errors != 0) $fatal(1, "valid rose at the wrong edge %0d times", timing_errors);
    $finish;
  end

endmodule
