`timescale 1ns/1ps

module tb_pucon_ctrl;

  localparam logic [5:0] CTRL     = 6'h00;
  localparam logic [5:0] GAINS    = 6'h04;
  localparam logic [5:0] PRESET   = 6'h08;
  localparam logic [5:0] RECENTRE = 6'h0c;
  localparam logic [5:0] LOCKCFG  = 6'h10;
  localparam logic [5:0] SEARCH   = 6'h14;
  localparam logic [5:0] STATUS   = 6'h18;
  localparam logic [5:0] CODES    = 6'h1c;
  localparam logic [5:0] FREQ_ERR = 6'h20;
  localparam logic [5:0] MONITOR  = 6'h24;

  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] TRACK1 = 4'd4;
  localparam logic [3:0] TRACK2 = 4'd5;
  localparam logic [3:0] MANUAL = 4'd8;

  // cold start, manual, warm start without calibration or re-centring, the same with gear 1 held
  localparam logic [31:0] CTRL_COLD   = 32'h99;
  localparam logic [31:0] CTRL_MANUAL = 32'h85;
  localparam logic [31:0] CTRL_WARM   = 32'h83;
  localparam logic [31:0] CTRL_FIXED  = 32'ha3;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb_clk = 1'b0;
  logic        early = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [7:0]  pvt;
  logic [63:0] acq;
  logic [63:0] trk;
  logic [1:0]  ibias;
  logic        dco_en;
  logic        locked;
  logic        cal_fail;
  logic        mon_flag;

  pucon_ctrl dut (.*);

  real fb_period = 12.5;
  bit  fb_run = 1'b0;
  int  extra_edges = 0;

  always #6.25 clk_ref = ~clk_ref;

  // feedback 3 ns after the reference, so that the counter never samples on an edge
  initial begin
    #3;
    forever begin
      if (fb_run) begin
        fb_clk = 1'b1;
        #(fb_period / 2) fb_clk = 1'b0;
        if (extra_edges > 0) begin
          #1 fb_clk = 1'b1;
          #1 fb_clk = 1'b0;
          extra_edges--;
          #(fb_period / 2 - 2);
        end else begin
          #(fb_period / 2);
        end
      end else begin
        #1;
      end
    end
  end

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data, output bit error);
    @(negedge clk_ref);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk_ref);
    penable = 1'b1;
    #0.1 error = pslverr;
    @(posedge clk_ref);
    @(negedge clk_ref);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data, output bit error);
    @(negedge clk_ref);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge clk_ref);
    penable = 1'b1;
    check(pready === 1'b1, "pready in the access phase");
    data = prdata;
    error = pslverr;
    @(posedge clk_ref);
    @(negedge clk_ref);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_ok(input logic [5:0] address, input logic [31:0] data);
    bit error;
    apb_write(address, data, error);
    check(!error, $sformatf("write to 0x%02h completes without error", address));
  endtask

  task automatic read_ok(input logic [5:0] address, output logic [31:0] data);
    bit error;
    apb_read(address, data, error);
    check(!error, $sformatf("read of 0x%02h completes without error", address));
  endtask

  function automatic int code_of(input logic [63:0] cells);
    int count = 0;
    foreach (cells[i])
      count += cells[i];
    return count;
  endfunction

  // toggling decisions keep the tracking code centred and pass the window test
  bit dither = 1'b0;
  always @(negedge clk_ref)
    if (dither)
      early <= ~early;

  logic [31:0] value;
  bit          error;
  longint      code_sum, output_sum;
  int          high_code, low_code;
  bit          taken;

  initial begin
    #2 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // reset values
    read_ok(CTRL, value);
    check(value == 32'h99, $sformatf("CTRL resets to 0x99, read 0x%h", value));
    read_ok(GAINS, value);
    check(value == 32'h0800_328d, $sformatf("GAINS resets to the shipping gains, read 0x%h", value));
    read_ok(PRESET, value);
    check(value == 32'h0020_2028, $sformatf("PRESET resets to 40, 32, 32, read 0x%h", value));
    read_ok(RECENTRE, value);
    check(value == 32'h7000_7000, $sformatf("RECENTRE resets to 28.0 both ways, read 0x%h", value));
    read_ok(LOCKCFG, value);
    check(value == 32'h0804_2808, $sformatf("LOCKCFG reset, read 0x%h", value));
    read_ok(SEARCH, value);
    check(value == 32'h2e, $sformatf("SEARCH reset, read 0x%h", value));
    read_ok(STATUS, value);
    check(value[3:0] == SETTLE && dco_en, "bias settle with the DCO enabled after reset");
    check(ibias == 2'd2, "ibias trim 2");

    // bus errors
    apb_read(6'h2c, value, error);
    check(error && value == 0, "unmapped read gives pslverr and zero");
    apb_read(6'h01, value, error);
    check(error, "misaligned read gives pslverr");
    apb_write(STATUS, 32'hffff_ffff, error);
    check(error, "write to STATUS gives pslverr");

    // masks
    write_ok(GAINS, 32'hffff_ffff);
    read_ok(GAINS, value);
    check(value == 32'h0fff_ffff, $sformatf("GAINS keeps only its fields, read 0x%h", value));
    write_ok(LOCKCFG, 32'hffff_e8ff);
    read_ok(LOCKCFG, value);
    check(value == 32'h3f0f_283f, $sformatf("LOCKCFG keeps only its fields, read 0x%h", value));
    write_ok(LOCKCFG, 32'h0804_2808);

    // LOSS_RUN outside 40 to 48 and LOCK_CHANGES of zero are refused and change nothing
    write_ok(LOCKCFG, 32'h0804_3001);
    read_ok(LOCKCFG, value);
    check(value == 32'h0804_3001, $sformatf("LOSS_RUN 48 and LOCK_CHANGES 1 accepted, read 0x%h", value));
    write_ok(LOCKCFG, 32'h0804_2808);
    apb_write(LOCKCFG, 32'h0804_2708, error);
    check(error, "LOSS_RUN 39 gives pslverr");
    apb_write(LOCKCFG, 32'h0804_1808, error);
    check(error, "LOSS_RUN 24 gives pslverr");
    apb_write(LOCKCFG, 32'h0804_3108, error);
    check(error, "LOSS_RUN 49 gives pslverr");
    apb_write(LOCKCFG, 32'h0804_2800, error);
    check(error, "LOCK_CHANGES 0 gives pslverr");
    read_ok(LOCKCFG, value);
    check(value == 32'h0804_2808, $sformatf("refused LOCKCFG writes change nothing, read 0x%h", value));

    // manual mode drives the decoded presets
    write_ok(PRESET, {9'd0, 7'd50, 1'b0, 7'd20, 1'b0, 7'd45});
    write_ok(CTRL, CTRL_MANUAL);
    repeat (3) @(posedge clk_ref);
    #0.1;
    check(pvt == 8'b0011_1101, $sformatf("PVT code 45 drives 0x3d, saw 0x%h", pvt));
    check(acq == 64'h0000_0000_000f_ffff, "acquisition code 20 drives the lowest 20 cells");
    check(code_of(trk) == 50 && trk[49] && !trk[50], "tracking code 50 drives the lowest 50 cells");
    read_ok(CODES, value);
    check(value == {9'd0, 7'd50, 1'b0, 7'd20, 1'b0, 7'd45}, "CODES reads the manual codes");
    write_ok(PRESET, {9'd0, 7'd100, 1'b0, 7'd70, 1'b0, 7'd90});
    repeat (3) @(posedge clk_ref);
    #0.1;
    check(pvt == 8'hff && &acq && &trk, "codes above the top saturate");

    // proportional sign in gear 1: an early decision raises the code by KP
    write_ok(PRESET, {9'd0, 7'd32, 1'b0, 7'd32, 1'b0, 7'd40});
    write_ok(GAINS, 32'h0800_328d);
    fb_run = 1'b1;
    dither = 1'b1;
    write_ok(CTRL, CTRL_FIXED);
    repeat (100) @(posedge clk_ref);
    high_code = 0;
    low_code = 0;
    taken = early;
    // the filter acts on the decision that the edge before took
    repeat (32) begin
      @(posedge clk_ref);
      #0.1;
      if (taken)
        high_code += code_of(trk);
      else
        low_code += code_of(trk);
      taken = early;
    end
    check(dut.state == TRACK1, "warm start in tracking gear 1");
    check(high_code - low_code >= 16 * 7 && high_code - low_code <= 16 * 9,
          $sformatf("gear 1 moves the code by 2 KP between early and late, saw %0d over 16 pairs",
                    high_code - low_code));

    // sigma-delta mean in gear 2
    write_ok(CTRL, CTRL_MANUAL);
    write_ok(GAINS, 32'h0000_3a85);
    write_ok(CTRL, CTRL_WARM);
    dither = 1'b0;
    repeat (4) @(posedge clk_ref);
    check(dut.state == TRACK2, "warm start with gear 1 length zero enters gear 2");
    code_sum = 0;
    output_sum = 0;
    taken = early;
    for (int n = 0; n < 1024; n++) begin
      @(negedge clk_ref) early = (n % 4 != 0);
      @(posedge clk_ref);
      #0.1;
      code_sum += code_of(trk);
      output_sum += taken ? dut.integral + 128 : dut.integral - 128;
      taken = early;
    end
    check(code_sum * 1024 - output_sum < 1024 && output_sum - code_sum * 1024 < 1024,
          $sformatf("mean tracking code equals y over 1,024 cycles (%0d against %0d / 1024)", code_sum,
                    output_sum));
    check(code_sum % 1024 != 0, "the mean code keeps a fraction");

    // lock, then a slip of one feedback edge raises the monitor flag and loses lock
    write_ok(GAINS, 32'h0000_328d);
    write_ok(CTRL, CTRL_MANUAL);
    write_ok(CTRL, CTRL_WARM);
    dither = 1'b1;
    repeat (300) @(posedge clk_ref);
    check(locked, "locked after four good windows");
    read_ok(MONITOR, value);
    check(value == 0, $sformatf("slip count zero in lock, read %0d", $signed(value)));
    check(!mon_flag, "no monitor flag in lock");
    extra_edges = 1;
    repeat (8) @(posedge clk_ref);
    check(mon_flag, "one extra feedback edge raises mon_flag");
    check(!locked, "the monitor flag loses lock");
    read_ok(STATUS, value);
    check(value[23:16] == 8'd1 && value[9], "one loss, relocking");

    // a stuck detector loses lock through the one-sided test alone
    write_ok(CTRL, CTRL_MANUAL);
    write_ok(CTRL, CTRL_WARM);
    repeat (300) @(posedge clk_ref);
    check(locked && !mon_flag, "locked again after a warm start");
    dither = 1'b0;
    repeat (600) @(posedge clk_ref);
    check(locked, "locked held through 600 equal decisions");
    repeat (50) @(posedge clk_ref);
    check(!locked && !mon_flag, "640 equal decisions lose lock without a monitor flag");
    dither = 1'b1;

    // frequency error over 2^14 reference cycles
    write_ok(CTRL, CTRL_MANUAL);
    fb_period = 12.5 * 16384.0 / 16394.0;
    repeat (2 * 16384 + 8) @(posedge clk_ref);
    read_ok(FREQ_ERR, value);
    check($signed(value) >= 9 && $signed(value) <= 11, $sformatf("FREQ_ERR reads +10, read %0d", $signed(value)));
    fb_period = 12.5 * 16384.0 / 16364.0;
    repeat (2 * 16384) @(posedge clk_ref);
    read_ok(FREQ_ERR, value);
    check($signed(value) >= -21 && $signed(value) <= -19, $sformatf("FREQ_ERR reads -20, read %0d",
                                                                      $signed(value)));
    check(dut.state == MANUAL, "manual mode holds");

    // restart from CTRL
    write_ok(CTRL, CTRL_COLD | 32'h100);
    read_ok(STATUS, value);
    check(value[3:0] == SETTLE, "RESTART returns to the bias settle");
    read_ok(CTRL, value);
    check(value == CTRL_COLD, "RESTART reads as zero");

    $display("tb_pucon_ctrl: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "pucon_ctrl testbench failed");
    $finish;
  end

endmodule
