`timescale 1ns / 1ps

// Routed sequencer scanning at 12.8 kHz (100 Hz frames), dumped for power analysis

module power_tb;

  localparam real PERIOD = 78125.0;
  localparam int FRAMES = 2;

  reg         CLK = 1'b0;
  reg         EN = 1'b1;
  reg         RST_N = 1'b0;
  wire [15:0] SEL;
  wire [15:0] RST;
  wire [3:0]  PIX;
  wire        ADAPT;
  wire        BIAS_EN;
  wire        BLANK;
  wire        VALID;
  wire        FRAME;

  sequencer dut (
      .CLK(CLK),
      .RST_N(RST_N),
      .EN(EN),
      .SEL(SEL),
      .RST(RST),
      .ADAPT(ADAPT),
      .BIAS_EN(BIAS_EN),
      .BLANK(BLANK),
      .VALID(VALID),
      .PIX(PIX),
      .FRAME(FRAME)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Pulses seen while dumping
  bit dumping = 1'b0;
  int valid_pulses = 0;
  int reset_pulses = 0;

  always @(posedge VALID)
    if (dumping)
      valid_pulses++;

  always @(posedge RST[15])
    if (dumping)
      reset_pulses++;

  string vcd_file;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("power bench: no +vcd=FILE given");
      $fatal(1);
    end

    // Release clear of an edge, then one frame before the dump starts
    #(3.3 * PERIOD);
    RST_N = 1'b1;
    #(128.0 * PERIOD);

    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    dumping = 1'b1;
    #(FRAMES * 128.0 * PERIOD);
    dumping = 1'b0;

    // A netlist that does not scan would give a leakage-only figure.
    if (valid_pulses != 16 * FRAMES || reset_pulses != FRAMES || BLANK !== 1'b0) begin
      $display("power bench: %0d VALID and %0d RST[15] pulses in %0d frames", valid_pulses,
               reset_pulses, FRAMES);
      $fatal(1);
    end
    $display("power bench: %0d frames scanned", FRAMES);
    $finish;
  end

endmodule
