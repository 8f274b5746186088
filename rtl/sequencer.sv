`timescale 1ns / 1ps

// Scan sequencer of the photoreceptor column. Each 128-tick frame gives every
// pixel a slot of 8 ticks: we select it, flag the settled sample with VALID and
// reset its sampling node in the first half of the last tick. EN low powers the
// column down at once, and enable returns through a two-flop synchroniser and
// two wake frames that keep every reset closed while the receptors recover.
// RST_N low holds the column biased, adapted and reset, ready to scan.

module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    output logic [15:0] SEL,
    output logic [15:0] RST,
    output logic        ADAPT,
    output logic        BIAS_EN,
    output logic        BLANK,
    output logic        VALID,
    output logic [3:0]  PIX,
    output logic        FRAME
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WAKE1 = 2'd1;
  localparam logic [1:0] WAKE2 = 2'd2;
  localparam logic [1:0] SCAN = 2'd3;

  // VALID ends a whole tick before the reset pulse, so a sampler at the pad
  // that lags the fall of VALID still reads the settled sample.
  localparam logic [2:0] VALID_FIRST = 3'd3;
  localparam logic [2:0] VALID_LAST = 3'd5;
  localparam logic [2:0] RESET_PHASE = 3'd7;
  localparam logic [6:0] ADAPT_TICK = 7'd96;

  // RST_N is released without a synchroniser, since the first edge after it
  // starts the frame. The bench must keep that release clear of a CLK edge.
  logic clear_n;
  assign clear_n = EN & RST_N;

  // Enable synchroniser
  logic enable_meta;
  logic enable_sync;

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // The ready latch tells a reset from a power-down once both are released,
  // with no clock. It is set while RST_N is low and cleared by EN low.
  // We place the kit latch by hand because Yosys folds a behavioural latch
  // reset into data and gate, and that form races when EN rises.
  logic ready;

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 ready_latch (
      .D(1'b1),
      .GATE(~RST_N),
      .RESET_B(EN),
      .Q(ready)
  );
`else
  always_latch begin
    if (!EN)
      ready = 1'b0;
    else if (!RST_N)
      ready = 1'b1;
  end
`endif

  // Next state
  logic [1:0] mode;
  logic [1:0] mode_next;
  logic [6:0] tick;
  logic [6:0] tick_next;
  logic [3:0] slot_next;
  logic [2:0] phase_next;
  logic       scan_next;

  always_comb begin
    mode_next = mode;
    tick_next = tick + 7'd1;
    case (mode)
      IDLE: begin
        tick_next = 7'd0;
        if (ready)
          mode_next = SCAN;
        else if (enable_sync)
          mode_next = WAKE1;
      end
      WAKE1:
        if (tick == 7'd127)
          mode_next = WAKE2;
      WAKE2:
        if (tick == 7'd127)
          mode_next = SCAN;
      default: ;
    endcase
  end

  assign slot_next = tick_next[6:3];
  assign phase_next = tick_next[2:0];
  assign scan_next = (mode_next == SCAN);

  // Registered outputs
  logic [15:0] select;
  logic        valid;
  logic [3:0]  pixel;
  logic        frame;
  logic        bias;
  logic        adapt;
  logic        scanning;
  logic        reset_rise;
  logic        reset_fall;

  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      mode       <= IDLE;
      tick       <= 7'd0;
      select     <= 16'd0;
      valid      <= 1'b0;
      pixel      <= 4'd0;
      frame      <= 1'b0;
      bias       <= 1'b0;
      adapt      <= 1'b0;
      scanning   <= 1'b0;
      reset_rise <= 1'b0;
    end else begin
      mode       <= mode_next;
      tick       <= tick_next;
      select     <= (scan_next && phase_next != 3'd0) ? (16'd1 << slot_next) : 16'd0;
      valid      <= scan_next && phase_next >= VALID_FIRST && phase_next <= VALID_LAST;
      pixel      <= scan_next ? slot_next : 4'd0;
      frame      <= scan_next && slot_next == 4'd0;
      bias       <= mode_next != IDLE;
      adapt      <= scan_next || (mode_next == WAKE2 && tick_next >= ADAPT_TICK);
      scanning   <= scan_next;
      reset_rise <= scan_next && phase_next == RESET_PHASE;
    end
  end

  // Half-tick end of the reset pulse
  always_ff @(negedge CLK or negedge clear_n) begin
    if (!clear_n)
      reset_fall <= 1'b0;
    else
      reset_fall <= reset_rise;
  end

  // Output decode
  logic hold;
  logic reset_pulse;

  assign hold = ~(RST_N & (ready | scanning));
  assign reset_pulse = reset_rise & ~reset_fall;

  assign SEL = select;
  assign RST = {16{hold}} | (select & {16{reset_pulse}});
  assign ADAPT = ready | adapt;
  assign BIAS_EN = ready | bias;
  assign BLANK = ~scanning;
  assign VALID = valid;
  assign PIX = pixel;
  assign FRAME = frame;

endmodule
