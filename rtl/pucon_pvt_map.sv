module pucon_pvt_map (
    input  logic [6:0] code,
    output logic [7:0] cells
);

  logic [6:0] limited;

  // codes above 79 map to the top of the bank
  assign limited = (code > 7'd79) ? 7'd79 : code;

  assign cells[3:0] = limited[3:0];

  pucon_therm #(.CELLS(4)) coarse (
      .code (limited[6:4]),
      .cells(cells[7:4])
  );

endmodule
