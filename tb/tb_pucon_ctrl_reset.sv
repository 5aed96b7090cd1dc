`timescale 1ns/1ps

module tb_pucon_ctrl_reset;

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

  always #6.25 clk_ref = ~clk_ref;
  always #6.2 fb_clk = ~fb_clk;

  function automatic int unknown_bits();
    logic [173:0] outputs;
    int count;
    outputs = {prdata, pready, pslverr, pvt, acq, trk, ibias, dco_en, locked, cal_fail, mon_flag};
    count = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  int during, after, worst;

  // The flops power up unknown. Reset is asserted with no clock edge, checked,
  // then released and checked again after the synchroniser.
  initial begin
    #3 rst_n = 1'b0;
    #1 during = unknown_bits();
    #40 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 after = unknown_bits();
    worst = (during > after) ? during : after;
    $display("reset_unknowns_during = %0d", during);
    $display("reset_unknowns_after = %0d", after);
    $display("reset_unknowns = %0d", worst);
    $finish;
  end

endmodule
