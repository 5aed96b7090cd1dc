`timescale 1ps/1ps

// The Icarus shim behind d_cosim passes at most 32 bits a port, so the banks
// leave in 32-bit halves. In port order the output bits read as
// {pvt, acq, trk}, most significant first.
//
// While start is high the pins show the decoded presets, so that the deck's
// operating point and first cycles already have the preset banks, as a loop
// started from preset codes would. start must fall only after the loop filter
// holds the presets itself (manual mode), which makes the hand-over seamless.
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
    input  wire [4:0]  in,
    output wire [7:0]  pvt,
    output wire [31:0] acq_high,
    output wire [31:0] acq_low,
    output wire [31:0] trk_high,
    output wire [31:0] trk_low
);

  wire start   = in[4];
  wire manual  = in[3];
  wire early   = in[2];
  wire rst_n   = in[1];
  wire clk_ref = in[0];

  wire [7:0]  pvt_logic, pvt_preset;
  wire [63:0] acq_logic, acq_preset;
  wire [63:0] trk_logic, trk_preset;

  pucon_pvt_map pvt_start (.code(7'(PRESET_PVT)), .cells(pvt_preset));
  pucon_therm #(.CELLS(64)) acq_start (.code(7'(PRESET_ACQ)), .cells(acq_preset));
  pucon_therm #(.CELLS(64)) trk_start (.code(7'(PRESET_TRK)), .cells(trk_preset));

  assign pvt                  = start ? pvt_preset : pvt_logic;
  assign {acq_high, acq_low}  = start ? acq_preset : acq_logic;
  assign {trk_high, trk_low}  = start ? trk_preset : trk_logic;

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
      .pvt       (pvt_logic),
      .acq       (acq_logic),
      .trk       (trk_logic),
      .gear      ()
  );

endmodule
