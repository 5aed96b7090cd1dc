module logic_top #(
    parameter int     LANES       = 1,
    parameter int     PERIOD_PS   = 12500,
    parameter longint STOP_CYCLES = 2000000
) (
    output logic                  clk_ref,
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
    input  logic                  wake,      // raised by the testbench to resume its test
    input  logic [31:0]           apply,     // counted up by the testbench after it drives the bus or rst_n
    input  logic [LANES-1:0]      live,      // lanes whose controller is clocked
    output logic [31:0]           prdata,
    output logic [LANES-1:0]      pready,
    output logic [LANES-1:0]      pslverr,
    output logic [142*LANES-1:0]  pins,
    output logic [LANES-1:0]      fb_clk,
    output logic [LANES-1:0]      early
);

  logic [31:0]      lane_prdata [LANES];
  logic [LANES-1:0] rst_n_applied;
  logic [LANES-1:0] psel_applied;
  logic             penable_applied;
  logic             pwrite_applied;
  logic [5:0]       paddr_applied;
  logic [31:0]      pwdata_applied;
  logic [LANES-1:0] live_applied;

  // The controllers see the bus and rst_n through copies taken when apply changes, in the same
  // time step as the testbench's writes. Verilator evaluates again, at every time step, any logic
  // that a top-level input reaches without an event control, which with 64 lanes and their
  // feedback edges cost more than everything else in the model.
  always @(apply) begin
    rst_n_applied   = rst_n;
    psel_applied    = psel;
    penable_applied = penable;
    pwrite_applied  = pwrite;
    paddr_applied   = paddr;
    pwdata_applied  = pwdata;
    live_applied    = live;
  end

  always_comb begin
    prdata = '0;
    for (int lane = 0; lane < LANES; lane++)
      if (apb_lane == 8'(lane))
        prdata = lane_prdata[lane];
  end

  // the reference clock runs in the simulator, so that no Python wakes for its edges
  initial begin
    clk_ref = 1'b1;
    forever #(PERIOD_PS / 2) clk_ref = ~clk_ref;
  end

  // The clock never stops on its own, so a case that loses its Python side must not run
  // for ever. Stopping here leaves the case without a result, which counts as a failure.
  initial begin
    #(PERIOD_PS * STOP_CYCLES);
    $display("logic_top: stopped after %0d reference cycles", STOP_CYCLES);
    $finish;
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [7:0]  pvt;
    logic [63:0] acq;
    logic [63:0] trk;
    logic [1:0]  ibias;
    logic        dco_en;
    logic        locked;
    logic        cal_fail;
    logic        mon_flag;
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

    // The detector's sample passes on at the rising edge after it is taken, where the silicon
    // latch passes it at the falling edge. The controller's registers read early at rising edges
    // and its clock gates while the clock is low, where both hold the same value, and the
    // simulator is spared a pass through the controller at every fall.
    always @(posedge clk_ref) early[lane] <= sample[lane];

    // A lane that the case leaves out has its clock stopped, so that a simulation built for more
    // lanes than a case uses costs little more than one built for the case alone.
    logic clk_lane;

    pucon_clock_gate gate_lane (
        .clk   (clk_ref),
        .enable(live_applied[lane]),
        .gated (clk_lane)
    );

    pucon_ctrl ctrl (
        .clk_ref (clk_lane),
        .rst_n   (rst_n_applied[lane]),
        .fb_clk  (fb_clk[lane]),
        .early   (early[lane]),
        .psel    (psel_applied[lane]),
        .penable (penable_applied),
        .pwrite  (pwrite_applied),
        .paddr   (paddr_applied),
        .pwdata  (pwdata_applied),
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
