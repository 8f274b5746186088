`timescale 1ns / 1ps

// Self-checking testbench of the scan sequencer, against a reference model of the frame.

module sequencer_tb;

  localparam realtime PERIOD = 78125.0;
  localparam realtime HALF = PERIOD / 2.0;
  localparam realtime QUARTER = PERIOD / 4.0;

  typedef enum int {
    SLEEP,
    RESET,
    READY,
    WAKE1,
    WAKE2,
    SCAN
  } model_mode_t;

  logic        CLK;
  logic        RST_N;
  logic        EN;
  logic [15:0] SEL;
  logic [15:0] RST;
  logic        ADAPT;
  logic        BIAS_EN;
  logic        BLANK;
  logic        VALID;
  logic [3:0]  PIX;
  logic        FRAME;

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

  logic [40:0] outputs;
  assign outputs = {SEL, RST, ADAPT, BIAS_EN, BLANK, VALID, PIX, FRAME};

  int passed = 0;
  int failed = 0;
  int unknown = 0;
  bit scenario_done = 1'b0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // Clock
  logic clock_run = 1'b0;

  initial CLK = 1'b0;

  always begin
    #(HALF);
    if (clock_run)
      CLK = ~CLK;
  end

  // Reference model
  model_mode_t model_mode = RESET;
  int          model_tick = 0;
  int          model_sync = 0;
  int          model_frame = 0;

  always @(negedge EN) begin
    model_mode = SLEEP;
    model_sync = 0;
  end

  always @(posedge EN)
    if (RST_N === 1'b0)
      model_mode = RESET;

  always @(negedge RST_N)
    if (EN === 1'b1)
      model_mode = RESET;

  always @(posedge RST_N)
    if (EN === 1'b1)
      model_mode = READY;

  always @(posedge CLK) begin
    case (model_mode)
      SLEEP:
        if (EN === 1'b1) begin
          if (model_sync == 2) begin
            model_mode = WAKE1;
            model_tick = 0;
          end else begin
            model_sync++;
          end
        end
      READY: begin
        model_mode = SCAN;
        model_tick = 0;
        model_frame = 0;
      end
      WAKE1, WAKE2, SCAN: begin
        model_tick++;
        if (model_tick == 128) begin
          model_tick = 0;
          if (model_mode == WAKE1) begin
            model_mode = WAKE2;
          end else if (model_mode == WAKE2) begin
            model_mode = SCAN;
            model_frame = 0;
          end else begin
            model_frame++;
          end
        end
      end
      default: ;
    endcase
  end

  function automatic logic [40:0] expected(input model_mode_t mode, input int tick,
                                           input logic first_half);
    logic [15:0] select;
    logic [15:0] reset;
    logic        adapt;
    logic        bias;
    logic        blank;
    logic        valid;
    logic [3:0]  pixel;
    logic        frame;
    int          slot;
    int          phase;

    slot = tick / 8;
    phase = tick % 8;
    select = 16'd0;
    reset = 16'hffff;
    adapt = 1'b0;
    bias = 1'b1;
    blank = 1'b1;
    valid = 1'b0;
    pixel = 4'd0;
    frame = 1'b0;

    case (mode)
      SLEEP:
        bias = 1'b0;
      RESET:
        adapt = 1'b1;
      READY: begin
        adapt = 1'b1;
        reset = 16'd0;
      end
      WAKE1: ;
      WAKE2:
        adapt = (tick >= 96);
      SCAN: begin
        adapt = 1'b1;
        blank = 1'b0;
        select = (phase != 0) ? (16'd1 << slot) : 16'd0;
        reset = (phase == 7 && first_half) ? (16'd1 << slot) : 16'd0;
        valid = (phase >= 3 && phase <= 5);
        pixel = slot[3:0];
        frame = (slot == 0);
      end
      default: ;
    endcase
    return {select, reset, adapt, bias, blank, valid, pixel, frame};
  endfunction

  function automatic string differences(input logic [40:0] actual, input logic [40:0] want);
    string text = "";
    if (actual[40:25] !== want[40:25])
      text = {text, $sformatf(" SEL=%h/%h", actual[40:25], want[40:25])};
    if (actual[24:9] !== want[24:9])
      text = {text, $sformatf(" RST=%h/%h", actual[24:9], want[24:9])};
    if (actual[8] !== want[8])
      text = {text, $sformatf(" ADAPT=%b/%b", actual[8], want[8])};
    if (actual[7] !== want[7])
      text = {text, $sformatf(" BIAS_EN=%b/%b", actual[7], want[7])};
    if (actual[6] !== want[6])
      text = {text, $sformatf(" BLANK=%b/%b", actual[6], want[6])};
    if (actual[5] !== want[5])
      text = {text, $sformatf(" VALID=%b/%b", actual[5], want[5])};
    if (actual[4:1] !== want[4:1])
      text = {text, $sformatf(" PIX=%h/%h", actual[4:1], want[4:1])};
    if (actual[0] !== want[0])
      text = {text, $sformatf(" FRAME=%b/%b", actual[0], want[0])};
    return text;
  endfunction

  string phase_name = "reset";

  // Comparisons in each model state, to show that the scenario reached every state
  int compared[6];

  task automatic compare(input string when);
    logic [40:0] want;
    want = expected(model_mode, model_tick, CLK);
    compared[model_mode]++;
    check(outputs === want,
          $sformatf("%s, %s, %s tick %0d:%s (got/expected)", phase_name, when,
                    model_mode.name(), model_tick, differences(outputs, want)));
  endtask

  // Model comparison at every half tick and after every EN or RST_N change
  bit compare_on = 1'b0;

  always @(posedge CLK) begin
    #(QUARTER);
    if (compare_on)
      compare("first half");
  end

  always @(negedge CLK) begin
    #(QUARTER);
    if (compare_on)
      compare("second half");
  end

  always @(EN or RST_N) begin
    #1;
    if (compare_on)
      compare("after EN or RST_N change");
  end

  // No X or Z on any output once RST_N has been low
  bit unknown_watch = 1'b0;

  always @(outputs or unknown_watch) begin
    #0.001;
    if (unknown_watch && $isunknown(outputs)) begin
      unknown++;
      $display("UNKNOWN at %0.3f us: %s: outputs %b", $realtime / 1000.0, phase_name, outputs);
    end
  end

  // Slot order: SEL low, SEL[k], VALID, RST[k]
  realtime select_rise[16];
  realtime reset_rise[16];
  realtime reset_fall[16];
  realtime valid_rise;
  realtime valid_fall = -1.0;
  int      valid_fall_pixel = -1;
  realtime select_fall_any = -1.0;
  bit      order_on = 1'b0;
  int      reset_gaps[16];

  always @(posedge VALID) valid_rise = $realtime;

  always @(negedge VALID) begin
    valid_fall = $realtime;
    valid_fall_pixel = PIX;
  end

  for (genvar k = 0; k < 16; k++) begin : g_order
    always @(posedge SEL[k]) begin
      select_rise[k] = $realtime;
      if (order_on && model_mode == SCAN) begin
        check($countones(SEL) == 1, $sformatf("SEL[%0d] rose with SEL=%h", k, SEL));
        if (select_fall_any >= 0.0)
          check($realtime - select_fall_any > 0.99 * PERIOD,
                $sformatf("SEL[%0d] rose %0.3f us after the previous select fell",
                          k, ($realtime - select_fall_any) / 1000.0));
      end
    end

    // A pad-side sampler that lags VALID must not see the reset, so RST[k] rises
    // exactly one tick after VALID fell in the same slot.
    always @(posedge RST[k]) begin
      reset_rise[k] = $realtime;
      if (order_on && EN === 1'b1 && RST_N === 1'b1 && model_mode == SCAN) begin
        reset_gaps[k]++;
        check(valid_fall_pixel == k && valid_fall >= 0.0
              && $realtime - valid_fall > PERIOD - 1.0
              && $realtime - valid_fall < PERIOD + 1.0,
              $sformatf("RST[%0d] rose %0.3f us after VALID fell in slot %0d, not one tick",
                        k, ($realtime - valid_fall) / 1000.0, valid_fall_pixel));
      end
    end
    always @(negedge RST[k]) reset_fall[k] = $realtime;

    always @(negedge SEL[k]) begin
      select_fall_any = $realtime;
      if (order_on && EN === 1'b1 && RST_N === 1'b1) begin
        check(valid_rise > select_rise[k] && valid_fall > valid_rise
              && reset_rise[k] > valid_fall && reset_fall[k] > reset_rise[k]
              && $realtime > reset_fall[k],
              $sformatf("slot %0d out of order: SEL %0.1f VALID %0.1f-%0.1f RST %0.1f-%0.1f SEL off %0.1f us",
                        k, select_rise[k] / 1000.0, valid_rise / 1000.0, valid_fall / 1000.0,
                        reset_rise[k] / 1000.0, reset_fall[k] / 1000.0, $realtime / 1000.0));
        check(valid_fall - select_rise[k] > 5.0 * PERIOD - 1.0
              && valid_fall - select_rise[k] < 5.0 * PERIOD + 1.0,
              $sformatf("slot %0d sampled %0.3f us after select", k,
                        (valid_fall - select_rise[k]) / 1000.0));
        check(reset_fall[k] - reset_rise[k] > HALF - 1.0
              && reset_fall[k] - reset_rise[k] < HALF + 1.0,
              $sformatf("slot %0d reset pulse of %0.3f us", k,
                        (reset_fall[k] - reset_rise[k]) / 1000.0));
      end
    end
  end

  always @(negedge VALID)
    if (order_on && EN === 1'b1 && RST_N === 1'b1)
      check(PIX == model_tick / 8, $sformatf("PIX=%0d at the fall of VALID in slot %0d",
                                              PIX, model_tick / 8));

  // Scenario helpers
  task automatic after_rise(input real fraction);
    @(posedge CLK);
    #(fraction * PERIOD);
  endtask

  task automatic ticks(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // Enable to BIAS_EN, ADAPT, reset release and first VALID, counted in rising edges
  task automatic check_wake(input string label);
    int edges;
    int bias_edge;
    int adapt_edge;
    int release_edge;
    int valid_edge;

    bias_edge = -1;
    adapt_edge = -1;
    release_edge = -1;
    valid_edge = -1;
    for (edges = 1; edges <= 3 * 128 + 8; edges++) begin
      @(posedge CLK);
      #(QUARTER);
      if (bias_edge < 0 && BIAS_EN === 1'b1)
        bias_edge = edges;
      if (adapt_edge < 0 && ADAPT === 1'b1)
        adapt_edge = edges;
      if (release_edge < 0 && RST === 16'd0)
        release_edge = edges;
      if (valid_edge < 0 && VALID === 1'b1)
        valid_edge = edges;
      if (bias_edge < 0 && edges > 3)
        check(1'b0, $sformatf("%s: BIAS_EN still low %0d edges after EN rose", label, edges));
    end
    check(bias_edge == 3, $sformatf("%s: W1 began at edge %0d after EN rose, not 3", label,
                                    bias_edge));
    check(adapt_edge == bias_edge + 128 + 96,
          $sformatf("%s: ADAPT rose at tick %0d after W1 began, not 224", label,
                    adapt_edge - bias_edge));
    check(release_edge == bias_edge + 256,
          $sformatf("%s: resets fell at tick %0d after W1 began, not 256", label,
                    release_edge - bias_edge));
    check(valid_edge == bias_edge + 256 + 3,
          $sformatf("%s: first VALID at tick %0d after W1 began, not 259 (frame 3, tick 3)",
                    label, valid_edge - bias_edge));
  endtask

  // A wake interrupted by EN low at the given tick of a wake frame must restart
  task automatic en_low_in_wake(input model_mode_t mode, input int tick, input string label);
    phase_name = label;
    after_rise(0.3);
    EN = 1'b0;
    #(1.5 * PERIOD);
    EN = 1'b1;
    wait (model_mode == mode && model_tick == tick);
    #(0.3 * PERIOD);
    if (mode == WAKE2)
      check(ADAPT === 1'b1, $sformatf("ADAPT not yet high at W2 tick %0d", tick));
    EN = 1'b0;
    #1;
    check_power_down(label);
    #(2.0 * PERIOD);
    EN = 1'b1;
    check_wake(label);
  endtask

  task automatic check_power_down(input string label);
    check(outputs === {16'd0, 16'hffff, 1'b0, 1'b0, 1'b1, 1'b0, 4'd0, 1'b0},
          $sformatf("%s: power-down outputs %b", label, outputs));
  endtask

  // Replace every state element with X, as after power-up
  task automatic scramble_state();
`ifndef GATE_LEVEL
    dut.enable_meta = 1'bx;
    dut.enable_sync = 1'bx;
    dut.ready = 1'bx;
    dut.mode = 2'bx;
    dut.tick = 7'bx;
    dut.select = 16'bx;
    dut.valid = 1'bx;
    dut.pixel = 4'bx;
    dut.frame = 1'bx;
    dut.bias = 1'bx;
    dut.adapt = 1'bx;
    dut.scanning = 1'bx;
    dut.reset_rise = 1'bx;
    dut.reset_fall = 1'bx;
`endif
  endtask

  initial begin
    model_mode_t state;

    // Reset from power-up, flops unknown
    EN = 1'b1;
    RST_N = 1'b0;
    unknown_watch = 1'b1;
    compare_on = 1'b1;
    #1;
    compare("power-up with RST_N low");
    clock_run = 1'b1;
    ticks(5);
    #(0.4 * PERIOD);

    // Release between edges, scan two whole frames
    phase_name = "release and two frames";
    RST_N = 1'b1;
    #(0.3 * PERIOD);
    check(RST === 16'd0 && BIAS_EN === 1'b1 && ADAPT === 1'b1 && SEL === 16'd0,
          "resets did not fall, or bias or adapt moved, at the release of RST_N");
    order_on = 1'b1;
    @(posedge CLK);
    #1;
    check(model_mode == SCAN && model_tick == 0, "model did not start scanning at the first edge");
    check(FRAME === 1'b1 && SEL === 16'd0 && BLANK === 1'b0,
          "first edge after the release did not start slot 0 of a scanning frame");
    ticks(2 * 128);

    // Power-down with CLK stopped one edge after EN falls, here in RST[k]
    phase_name = "power-down, clock stopped";
    wait (model_mode == SCAN && model_tick % 8 == 7);
    #(0.2 * PERIOD);
    EN = 1'b0;
    #1;
    check_power_down("at EN fall");
    @(negedge CLK);
    clock_run = 1'b0;
    #1;
    check_power_down("after the last edge");
    #(100.0 * PERIOD);
    check_power_down("with CLK stopped for 100 ticks");

    // Clock back while asleep, then wake
    phase_name = "asleep with CLK running";
    #(0.25 * PERIOD);
    clock_run = 1'b1;
    ticks(20);
    check_power_down("asleep with CLK running");
    #(0.4 * PERIOD);
    phase_name = "wake";
    EN = 1'b1;
    check_wake("wake after stopped clock");
    ticks(128);

    // Short EN-low pulses from scanning
    for (int width = 1; width <= 3; width++) begin
      phase_name = $sformatf("EN low for %0d ticks", width);
      wait (model_mode == SCAN && model_tick == 8 * width + 4);
      #(0.3 * PERIOD);
      EN = 1'b0;
      #1;
      check_power_down(phase_name);
      #(width * PERIOD);
      EN = 1'b1;
      check_wake(phase_name);
      ticks(40);
    end

    // EN-low pulse shorter than a tick, between two edges
    phase_name = "EN low for a fifth of a tick";
    after_rise(0.1);
    EN = 1'b0;
    #(0.2 * PERIOD);
    EN = 1'b1;
    check_wake(phase_name);

    // Reset in the middle of a wake, state unknown
    phase_name = "reset during W1";
    after_rise(0.4);
    EN = 1'b0;
    #(2.0 * PERIOD);
    EN = 1'b1;
    ticks(40);
    check(model_mode == WAKE1, "reset test did not reach W1");
    #(0.35 * PERIOD);
    scramble_state();
    RST_N = 1'b0;
    #1;
    compare("unknown state, RST_N low");
    ticks(3);
    #(0.4 * PERIOD);
    RST_N = 1'b1;
    @(posedge CLK);
    #(QUARTER);
    check(model_mode == SCAN && VALID === 1'b0 && FRAME === 1'b1 && BIAS_EN === 1'b1,
          "reset during W1 did not go straight to scanning");
    ticks(128);

    // Both low, then EN rises while RST_N is still low
    phase_name = "EN and RST_N low";
    after_rise(0.3);
    scramble_state();
    EN = 1'b0;
    #1;
    check_power_down("unknown state, EN low");
    #(0.1 * PERIOD);
    RST_N = 1'b0;
    #1;
    check_power_down("EN and RST_N low");
    ticks(4);
    #(0.2 * PERIOD);
    EN = 1'b1;
    phase_name = "EN high under reset";
    #1;
    check(BIAS_EN === 1'b1 && ADAPT === 1'b1 && RST === 16'hffff && BLANK === 1'b1,
          "EN high with RST_N low did not give the reset outputs");
    ticks(2);
    #(0.2 * PERIOD);
    RST_N = 1'b1;
    #1;
    check(BIAS_EN === 1'b1 && ADAPT === 1'b1 && RST === 16'd0,
          "release after a reset that began in power-down");
    @(posedge CLK);
    #(QUARTER);
    check(model_mode == SCAN && FRAME === 1'b1, "no scan straight after the reset");
    ticks(128);

    // RST_N low while scanning
    phase_name = "reset while scanning";
    wait (model_mode == SCAN && model_tick == 8 * 4 + 5);
    #(0.1 * PERIOD);
    RST_N = 1'b0;
    #1;
    compare("RST_N low while scanning");
    ticks(2);
    #(0.5 * PERIOD);
    RST_N = 1'b1;
    ticks(300);

    // Reset, then power-down, released in that order
    phase_name = "power-down under reset";
    wait (model_mode == SCAN && model_tick == 8 * 9 + 2);
    #(0.2 * PERIOD);
    RST_N = 1'b0;
    #1;
    compare("RST_N low before EN");
    ticks(2);
    #(0.3 * PERIOD);
    EN = 1'b0;
    #1;
    check_power_down("EN low under reset");
    ticks(3);
    #(0.2 * PERIOD);
    RST_N = 1'b1;
    #1;
    check_power_down("RST_N released while powered down");
    ticks(3);
    #(0.2 * PERIOD);
    phase_name = "wake after a reset released in power-down";
    EN = 1'b1;
    check_wake(phase_name);

    // Power-down from an unknown state with RST_N high, as at power-up, then wake
    phase_name = "EN low from an unknown state";
    after_rise(0.6);
    scramble_state();
    EN = 1'b0;
    #1;
    check_power_down("unknown state, EN low");
    ticks(10);
    #(0.3 * PERIOD);
    EN = 1'b1;
    check_wake(phase_name);

    // EN low in each wake frame, W2 after ADAPT has risen
    en_low_in_wake(WAKE1, 100, "EN low in W1");
    en_low_in_wake(WAKE2, 110, "EN low in W2");
    ticks(20);

    compare_on = 1'b0;
    unknown_watch = 1'b0;
    #1;
    state = state.first();
    repeat (state.num()) begin
      check(compared[state] > 0, $sformatf("no comparison in state %s", state.name()));
      state = state.next();
    end
    for (int k = 0; k < 16; k++)
      check(reset_gaps[k] > 0, $sformatf("no VALID-to-RST gap checked in slot %0d", k));
    $display("scenario ended at %0.1f ticks", $realtime / PERIOD);
    scenario_done = 1'b1;
    if (failed > 0 || unknown > 0)
      $fatal(0);
    $finish(0);
  end

  initial begin
    #(20000.0 * PERIOD);
    check(1'b0, "scenario did not finish within 20000 ticks");
    $fatal(0);
  end

  // Last line of the log, also after $fatal or an early $finish
  final begin
    if (!scenario_done) begin
      failed++;
      $display("FAIL at %0.3f us: simulation ended before the scenario did",
               $realtime / 1000.0);
    end
    $display("%0d passed, %0d failed, %0d unknown outputs", passed, failed, unknown);
  end

endmodule
