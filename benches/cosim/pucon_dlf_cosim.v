`timescale 1ps/1ps

// The Icarus shim behind d_cosim passes at most 32 bits a port, so the banks
// leave in 32-bit halves. In port order the output bits read as
// {pvt, acq, trk}, most significant first.
module pucon_dlf_cosim #(
    parameter PRESET_PVT    = 40,
    parameter PRESET_ACQ    = 32,
    parameter PRESET_TRK    = 32,
    parameter GEAR1_CYCLES  = 512,
    parameter GEAR1_KP_LOG2 = 2,
    parameter GEAR1_KI_LOG2 = 3,
    parameter GEAR2_KP_LOG2 = 0,
    parameter GEAR2_KI_LOG2 = 6
) (
    input  wire [3:0]  in,
    output wire [7:0]  pvt,
    output wire [31:0] acq_high,
    output wire [31:0] acq_low,
    output wire [31:0] trk_high,
    output wire [31:0] trk_low
);

  wire manual  = in[3];
  wire early   = in[2];
  wire rst_n   = in[1];
  wire clk_ref = in[0];

  pucon_dlf #(
      .GEAR1_CYCLES (GEAR1_CYCLES),
      .GEAR1_KP_LOG2(GEAR1_KP_LOG2),
      .GEAR1_KI_LOG2(GEAR1_KI_LOG2),
      .GEAR2_KP_LOG2(GEAR2_KP_LOG2),
      .GEAR2_KI_LOG2(GEAR2_KI_LOG2)
  ) dlf (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .early     (early),
      .manual    (manual),
      .preset_pvt(PRESET_PVT[6:0]),
      .preset_acq(PRESET_ACQ[6:0]),
      .preset_trk(PRESET_TRK[6:0]),
      .pvt       (pvt),
      .acq       ({acq_high, acq_low}),
      .trk       ({trk_high, trk_low}),
      .gear      ()
  );

endmodule
