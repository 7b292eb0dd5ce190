// Port view of the sequencer for the ngspice d_cosim bridge. The bridge lists each vector MSB first
// and mishandles vectors wider than 32 bits, so the selects come as one 32-bit vector, reversed so
// that the first node in the list is cell 1's select.
`timescale 1ns / 1ps

module skavo_seq_cosim #(
  parameter int WAKE_PERIODS = 60
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        trigger,
  output logic        park,
  output logic        run,
  output logic        hold,
  output logic        ready,
  output logic        amp_reset,
  output logic        valid,
  output logic [4:0]  cell_index,
  output logic [31:0] select_list
);

  logic [31:0] cell_select;

  skavo_seq #(.WAKE_PERIODS(WAKE_PERIODS)) sequencer (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .pd         (pd),
    .trigger    (trigger),
    .park       (park),
    .run        (run),
    .hold       (hold),
    .ready      (ready),
    .amp_reset  (amp_reset),
    .cell_select(cell_select),
    .valid      (valid),
    .cell_index (cell_index)
  );

  always_comb
    for (int k = 0; k < 32; k++) select_list[31 - k] = cell_select[k];

endmodule
