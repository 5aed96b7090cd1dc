module logic_top #(
    parameter int LANES = 1
) (
    input  logic                  clk_ref,
    input  logic [LANES-1:0]      rst_n,
    input  logic [LANES-1:0]      sample,
    input  logic [31:0]           launch,
    input  logic [2*LANES-1:0]    fb_count,
    input  logic [48*LANES-1:0]   fb_delay,
    input  logic [16*LANES-1:0]   fb_width,
    input  logic [LANES-1:0]      psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [5:0]            paddr,
    input  logic [31:0]           pwdata,
    input  logic [7:0]            apb_lane,
    output logic [31:0]           prdata,
    output logic [LANES-1:0]      pready,
    output logic [LANES-1:0]      pslverr,
    output logic [142*LANES-1:0]  pins,
    output logic [LANES-1:0]      fb_clk,
    output logic [LANES-1:0]      early
);

  logic [31:0] lane_prdata [LANES];

  assign prdata = lane_prdata[apb_lane];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [7:0]  pvt;
    logic [63:0] acq;
    logic [63:0] trk;
    logic [1:0]  ibias;
    logic        dco_en;
    logic        locked;
    logic        cal_fail;
    logic        mon_flag;
    logic        held;
    logic [1:0]  count;
    logic [15:0] delay0;
    logic [15:0] delay1;
    logic [15:0] delay2;
    logic [15:0] width;

    assign count  = fb_count[2*lane +: 2];
    assign delay0 = fb_delay[48*lane +: 16];
    assign delay1 = fb_delay[48*lane + 16 +: 16];
    assign delay2 = fb_delay[48*lane + 32 +: 16];
    assign width  = fb_width[16*lane +: 16];

    initial begin
      fb_clk[lane] = 1'b0;
      early[lane]  = 1'b0;
      held         = 1'b0;
    end

    // feedback edges of the coming reference cycle, timed from the edge that launched them
    always @(launch) begin
      if (count > 2'd0) begin
        fb_clk[lane] <= #(delay0) 1'b1;
        fb_clk[lane] <= #(delay0 + width) 1'b0;
      end
      if (count > 2'd1) begin
        fb_clk[lane] <= #(delay1) 1'b1;
        fb_clk[lane] <= #(delay1 + width) 1'b0;
      end
      if (count > 2'd2) begin
        fb_clk[lane] <= #(delay2) 1'b1;
        fb_clk[lane] <= #(delay2 + width) 1'b0;
      end
    end

    // detector timing: sampled on the rising reference edge, passed on at the falling edge
    always @(posedge clk_ref) held <= sample[lane];
    always @(negedge clk_ref) early[lane] <= held;

    pucon_ctrl ctrl (
        .clk_ref (clk_ref),
        .rst_n   (rst_n[lane]),
        .fb_clk  (fb_clk[lane]),
        .early   (early[lane]),
        .psel    (psel[lane]),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (lane_prdata[lane]),
        .pready  (pready[lane]),
        .pslverr (pslverr[lane]),
        .pvt     (pvt),
        .acq     (acq),
        .trk     (trk),
        .ibias   (ibias),
        .dco_en  (dco_en),
        .locked  (locked),
        .cal_fail(cal_fail),
        .mon_flag(mon_flag)
    );

    assign pins[142*lane +: 142] = {mon_flag, cal_fail, locked, dco_en, ibias, pvt, acq, trk};
  end

endmodule
