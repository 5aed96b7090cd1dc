`timescale 1ps/1ps

// The Icarus shim behind d_cosim passes at most 32 bits a port, so the banks
// leave in 32-bit halves. In port order the output bits read as
// {pvt, acq, trk}, most significant first.
//
// While start is high the pins show the decoded presets, so that the deck's
// operating point and first cycles already have the preset banks. The
// controller comes out of reset in manual mode, which holds the same presets,
// and the fall of manual starts it warm through its own register port.
module pucon_ctrl_cosim #(
    parameter PRESET_PVT    = 40,
    parameter PRESET_ACQ    = 32,
    parameter PRESET_TRK    = 32,
    parameter GEAR1_CYCLES  = 512,
    parameter GEAR1_KP_LOG2 = 2,
    parameter GEAR1_KI_LOG2 = 3,
    parameter GEAR2_KP_LOG2 = -3,
    parameter GEAR2_KI_LOG2 = 8
) (
    input  wire [5:0]  in,
    output wire [7:0]  pvt,
    output wire [31:0] acq_high,
    output wire [31:0] acq_low,
    output wire [31:0] trk_high,
    output wire [31:0] trk_low
);

  // manual mode, gear 1 held for its whole length, no calibration or re-centring, ibias 2
  localparam [31:0] CTRL_HOLD = 32'h0000_00a5;
  localparam [31:0] CTRL_WARM = 32'h0000_00a3;
  localparam [31:0] GAINS = {4'd0, 12'(GEAR1_CYCLES), 4'(GEAR1_KI_LOG2), 1'b0, 3'(GEAR1_KP_LOG2),
                             4'(GEAR2_KI_LOG2), 1'b0, 3'(GEAR2_KP_LOG2)};
  localparam [31:0] PRESET = {9'd0, 7'(PRESET_TRK), 1'b0, 7'(PRESET_ACQ), 1'b0, 7'(PRESET_PVT)};

  wire fb_clk  = in[5];
  wire start   = in[4];
  wire manual  = in[3];
  wire early   = in[2];
  wire rst_n   = in[1];
  wire clk_ref = in[0];

  wire [7:0]  pvt_logic, pvt_preset;
  wire [63:0] acq_logic, acq_preset;
  wire [63:0] trk_logic, trk_preset;
  wire        pready;
  reg         released;

  pucon_pvt_map pvt_start (.code(7'(PRESET_PVT)), .cells(pvt_preset));
  pucon_therm #(.CELLS(64)) acq_start (.code(7'(PRESET_ACQ)), .cells(acq_preset));
  pucon_therm #(.CELLS(64)) trk_start (.code(7'(PRESET_TRK)), .cells(trk_preset));

  assign pvt                 = start ? pvt_preset : pvt_logic;
  assign {acq_high, acq_low} = start ? acq_preset : acq_logic;
  assign {trk_high, trk_low} = start ? trk_preset : trk_logic;

  // The CTRL write waits in its setup phase until manual falls, so that the
  // warm start takes the same edge whenever the pin is released.
  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      released <= 1'b0;
    else if (!manual && pready)
      released <= 1'b1;
  end

  pucon_ctrl #(
      .CTRL_RESET  (CTRL_HOLD),
      .GAINS_RESET (GAINS),
      .PRESET_RESET(PRESET)
  ) ctrl (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .fb_clk  (fb_clk),
      .early   (early),
      .psel    (!released),
      .penable (!manual && pready),
      .pwrite  (1'b1),
      .paddr   (6'h00),
      .pwdata  (CTRL_WARM),
      .prdata  (),
      .pready  (pready),
      .pslverr (),
      .pvt     (pvt_logic),
      .acq     (acq_logic),
      .trk     (trk_logic),
      .ibias   (),
      .dco_en  (),
      .locked  (),
      .cal_fail(),
      .mon_flag()
  );

endmodule
