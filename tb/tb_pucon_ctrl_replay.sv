`timescale 1ns/1ps

module tb_pucon_ctrl_replay #(
    parameter logic [31:0] CTRL_RESET     = 32'h0000_0099,
    parameter logic [31:0] GAINS_RESET    = 32'h0800_328d,
    parameter logic [31:0] PRESET_RESET   = 32'h0020_2028,
    parameter logic [31:0] RECENTRE_RESET = 32'h7000_7000,
    parameter logic [31:0] LOCKCFG_RESET  = 32'h0804_2808,
    parameter logic [31:0] SEARCH_RESET   = 32'h0000_002e,
    parameter int          BIAS_CYCLES    = 160
);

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

  pucon_ctrl #(
      .CTRL_RESET    (CTRL_RESET),
      .GAINS_RESET   (GAINS_RESET),
      .PRESET_RESET  (PRESET_RESET),
      .RECENTRE_RESET(RECENTRE_RESET),
      .LOCKCFG_RESET (LOCKCFG_RESET),
      .SEARCH_RESET  (SEARCH_RESET),
      .BIAS_CYCLES   (BIAS_CYCLES)
  ) dut (.*);

  int stimulus, outputs, fields, cycles;
  int reset_level, early_level, edges, select, enable_level, write_level, address;
  logic [31:0] data;
  string stimulus_name, outputs_name;

  // One stimulus line holds the levels of one reference cycle and the number of
  // feedback edges in it. The outputs after each rising edge are written out.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("outputs=%s", outputs_name)) begin
      $display("replay needs +stimulus= and +outputs=");
      $finish;
    end
    stimulus = $fopen(stimulus_name, "r");
    outputs  = $fopen(outputs_name, "w");
    if (stimulus == 0 || outputs == 0) begin
      $display("replay cannot open its files");
      $finish;
    end
    cycles = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %h\n", reset_level, early_level, edges, select,
                       enable_level, write_level, address, data);
      if (fields != 8)
        break;
      rst_n   = reset_level[0];
      early   = early_level[0];
      psel    = select[0];
      penable = enable_level[0];
      pwrite  = write_level[0];
      paddr   = address[5:0];
      pwdata  = data;
      for (int i = 0; i < 3; i++) begin
        #2 fb_clk = (i < edges);
        #1 fb_clk = 1'b0;
      end
      #1 clk_ref = 1'b1;
      #0.1;
      $fwrite(outputs, "%h %h %h %h %b %b %b %b %h %b %b %h %h %h %h %h %h\n", pvt, acq, trk, ibias, dco_en, locked,
              cal_fail, mon_flag, prdata, pready, pslverr, dut.state, dut.integral, dut.acq_integral,
              dut.fb_sync, dut.monitor.ref_count, dut.monitor.d0);
      #0.9 clk_ref = 1'b0;
      #1;
      cycles++;
    end
    $fclose(outputs);
    $display("replayed %0d cycles", cycles);
    $finish;
  end

endmodule
