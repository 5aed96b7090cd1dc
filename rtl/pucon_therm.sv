module pucon_therm #(
    parameter int CELLS = 64,
    localparam int WIDTH = $clog2(CELLS + 1)
) (
    input  logic [WIDTH-1:0] code,
    output logic [CELLS-1:0] cells
);

  // codes above CELLS turn every cell on
  for (genvar i = 0; i < CELLS; i++) begin : unit
    assign cells[i] = (code > WIDTH'(i));
  end

endmodule
