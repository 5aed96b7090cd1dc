`timescale 1ns/1ps

module tb_pucon_ctrl_activity;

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

  int stimulus, outputs, fields, cycles, from, depth;
  int reset_level, early_level, edges, select, enable_level, write_level, address;
  logic [31:0] data;
  string stimulus_name, outputs_name, vcd_name;

  // One stimulus line holds the levels of one reference cycle and the number of feedback
  // edges in it, as for the replay testbench, on the 12.5 ns reference period. The outputs
  // are written 2 ns after each rising edge, after the unit delay of a netlist's flip-flops.
  // The controller's signals are dumped from cycle +from= to the end, +depth= levels down (all
  // by default, and 1 for the nets of a netlist without the cells' insides).
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("outputs=%s", outputs_name) ||
        !$value$plusargs("vcd=%s", vcd_name) || !$value$plusargs("from=%d", from)) begin
      $display("activity needs +stimulus=, +outputs=, +vcd= and +from=");
      $fatal(1);
    end
    if (!$value$plusargs("depth=%d", depth))
      depth = 0;
    stimulus = $fopen(stimulus_name, "r");
    outputs  = $fopen(outputs_name, "w");
    if (stimulus == 0 || outputs == 0) begin
      $display("activity cannot open its files");
      $fatal(1);
    end
    cycles = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %h\n", reset_level, early_level, edges, select,
                       enable_level, write_level, address, data);
      if (fields != 8) begin
        $display("activity: stimulus line %0d not understood", cycles + 1);
        $fatal(1);
      end
      if (cycles == from) begin
        $dumpfile(vcd_name);
        $dumpvars(depth, dut);
      end
      rst_n   = reset_level[0];
      early   = early_level[0];
      psel    = select[0];
      penable = enable_level[0];
      pwrite  = write_level[0];
      paddr   = address[5:0];
      pwdata  = data;
      for (int i = 0; i < 3; i++) begin
        #1 fb_clk = (i < edges);
        #1 fb_clk = 1'b0;
      end
      #0.25 clk_ref = 1'b1;
      #2 $fwrite(outputs, "%h %h %h %h %b %b %b %b %h %b %b\n", pvt, acq, trk, ibias, dco_en, locked, cal_fail,
                 mon_flag, prdata, pready, pslverr);
      #4.25 clk_ref = 1'b0;
      cycles++;
    end
    $fclose(stimulus);
    $fclose(outputs);
    if (cycles <= from) begin
      $display("activity: %0d cycles end before the dump from cycle %0d", cycles, from);
      $fatal(1);
    end
    // the last values again, so that the dump ends at the end of the last cycle
    $dumpall;
    $dumpflush;
    $display("activity: %0d cycles, dumped from %0d", cycles, from);
    $finish;
  end

endmodule
