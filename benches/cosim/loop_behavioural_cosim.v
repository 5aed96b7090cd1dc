`timescale 1ps/1ps

// The all-behavioural loop: an ideal bang-bang detector and the controller in
// one Icarus simulation, because ngspice can hold only one. The detector
// samples fb on the rising reference edge and passes the sample on at the
// falling edge, as the transistor BBPD does.
module loop_behavioural_cosim #(
    parameter PRESET_PVT    = 40,
    parameter PRESET_ACQ    = 32,
    parameter PRESET_TRK    = 32,
    parameter GEAR1_CYCLES  = 512,
    parameter GEAR1_KP_LOG2 = 2,
    parameter GEAR1_KI_LOG2 = 3,
    parameter GEAR2_KP_LOG2 = -3,
    parameter GEAR2_KI_LOG2 = 8
) (
    input  wire [3:0]  in,
    output reg         early,
    output wire [7:0]  pvt,
    output wire [31:0] acq_high,
    output wire [31:0] acq_low,
    output wire [31:0] trk_high,
    output wire [31:0] trk_low
);

  wire manual  = in[3];
  wire fb_clk  = in[2];
  wire rst_n   = in[1];
  wire clk_ref = in[0];
  reg  sample;

  initial begin
    sample = 1'b0;
    early  = 1'b0;
  end

  always @(posedge clk_ref)
    sample <= fb_clk;

  always @(negedge clk_ref)
    early <= sample;

  pucon_ctrl_cosim #(
      .PRESET_PVT   (PRESET_PVT),
      .PRESET_ACQ   (PRESET_ACQ),
      .PRESET_TRK   (PRESET_TRK),
      .GEAR1_CYCLES (GEAR1_CYCLES),
      .GEAR1_KP_LOG2(GEAR1_KP_LOG2),
      .GEAR1_KI_LOG2(GEAR1_KI_LOG2),
      .GEAR2_KP_LOG2(GEAR2_KP_LOG2),
      .GEAR2_KI_LOG2(GEAR2_KI_LOG2)
  ) logic_top (
      .in      ({fb_clk, 1'b0, manual, early, rst_n, clk_ref}),
      .pvt     (pvt),
      .acq_high(acq_high),
      .acq_low (acq_low),
      .trk_high(trk_high),
      .trk_low (trk_low)
  );

endmodule
