`timescale 1ns / 1ps

// Wrapper of the sequencer for ngspice d_cosim.
//
// The d_cosim output list follows the port order of the sequencer subcircuit,
// with its first entry on the most significant bit of outputs_first. It is
// split over two vectors because the Icarus and Verilator shims handle at most
// 32 bits a port (a wider port hangs ngspice). Both vectors are 17 to 32 bits
// wide and declared in name order, so the port list that vlnggen builds from
// the Verilator header keeps them in this order.
//
// d_cosim holds every output at logic 0 through the operating point and
// until the first time step. The outputs that are high in reset (RST, ADAPT,
// BIAS_EN, BLANK) therefore leave here inverted, and the netlist inverts them
// back, so the column starts from the reset state.
//
// inputs[3] is VDDD through an adc_bridge. With VDDD removed every line is
// low, as the kit buffers leave it, whatever state the model keeps.

module sequencer_cosim (
    input  logic [3:0]  inputs,
    output logic [20:0] outputs_first,
    output logic [19:0] outputs_second
);

  logic [15:0] select;
  logic [15:0] reset;
  logic        adapt;
  logic        bias_enable;
  logic        blank;
  logic        valid;
  logic [3:0]  pixel;
  logic        frame;
  logic [40:0] port_order;
  logic [40:0] lines;

  // wrapper outputs that put every line low: the inverted ones high
  localparam logic [40:0] UNPOWERED = {16'h0000, 16'hffff, 3'b111, 6'b000000};

  sequencer core (
      .CLK(inputs[2]),
      .RST_N(inputs[1]),
      .EN(inputs[0]),
      .SEL(select),
      .RST(reset),
      .ADAPT(adapt),
      .BIAS_EN(bias_enable),
      .BLANK(blank),
      .VALID(valid),
      .PIX(pixel),
      .FRAME(frame)
  );

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      port_order[40 - k] = select[k];
      port_order[24 - k] = ~reset[k];
    end
    port_order[8] = ~adapt;
    port_order[7] = ~bias_enable;
    port_order[6] = ~blank;
    port_order[5] = valid;
    for (int k = 0; k < 4; k++)
      port_order[4 - k] = pixel[k];
    port_order[0] = frame;
  end

  assign lines = inputs[3] ? port_order : UNPOWERED;
  assign outputs_first = lines[40:20];
  assign outputs_second = lines[19:0];

endmodule
