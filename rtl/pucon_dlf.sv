module pucon_dlf #(
    parameter int GEAR1_CYCLES  = 512,
    parameter int GEAR1_KP_LOG2 = 2,
    parameter int GEAR1_KI_LOG2 = 3,
    parameter int GEAR2_KP_LOG2 = 0,
    parameter int GEAR2_KI_LOG2 = 6
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        manual,
    input  logic [6:0]  preset_pvt,
    input  logic [6:0]  preset_acq,
    input  logic [6:0]  preset_trk,
    output logic [7:0]  pvt,
    output logic [63:0] acq,
    output logic [63:0] trk,
    output logic [1:0]  gear
);

  localparam logic [1:0] GEAR_START  = 2'd0;
  localparam logic [1:0] GEAR_TRACK1 = 2'd1;
  localparam logic [1:0] GEAR_TRACK2 = 2'd2;
  localparam int COUNT_WIDTH = (GEAR1_CYCLES > 1) ? $clog2(GEAR1_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0] GEAR1_LAST = COUNT_WIDTH'(GEAR1_CYCLES - 1);

  logic [1:0]             reset_sync;
  logic                   rst_sync_n;
  logic                   load;
  logic [COUNT_WIDTH-1:0] gear1_count;
  logic [2:0]             kp;
  logic [3:0]             ki;
  logic [6:0]             trk_code_next;
  logic [63:0]            trk_cells;
  logic [63:0]            acq_cells;
  logic [7:0]             pvt_cells;

  // reset synchroniser
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // gear sequence, held at the presets while manual is asserted
  assign load = (gear == GEAR_START) || manual;

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      gear        <= GEAR_START;
      gear1_count <= '0;
    end else if (load) begin
      gear        <= manual ? GEAR_START : (GEAR1_CYCLES < 1) ? GEAR_TRACK2 : GEAR_TRACK1;
      gear1_count <= '0;
    end else if (gear == GEAR_TRACK1) begin
      if (gear1_count == GEAR1_LAST)
        gear <= GEAR_TRACK2;
      else
        gear1_count <= gear1_count + 1'b1;
    end
  end

  assign kp = (gear == GEAR_TRACK1) ? 3'(GEAR1_KP_LOG2) : 3'(GEAR2_KP_LOG2);
  assign ki = (gear == GEAR_TRACK1) ? 4'(GEAR1_KI_LOG2) : 4'(GEAR2_KI_LOG2);

  // tracking filter
  pucon_pi tracking (
      .clk      (clk_ref),
      .rst_n    (rst_sync_n),
      .early    (early),
      .load     (load),
      .hold     (1'b0),
      .preset   (preset_trk),
      .kp       (kp),
      .ki       (ki),
      .code_next(trk_code_next)
  );

  // bank decoders
  pucon_therm #(.CELLS(64)) trk_decode (
      .code (trk_code_next),
      .cells(trk_cells)
  );

  pucon_therm #(.CELLS(64)) acq_decode (
      .code (preset_acq),
      .cells(acq_cells)
  );

  pucon_pvt_map pvt_decode (
      .code (preset_pvt),
      .cells(pvt_cells)
  );

  // bank registers, with the acquisition and PVT codes taken at the warm start
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      pvt <= '0;
      acq <= '0;
      trk <= '0;
    end else begin
      trk <= trk_cells;
      if (load) begin
        pvt <= pvt_cells;
        acq <= acq_cells;
      end
    end
  end

endmodule
