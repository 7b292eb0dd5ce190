// Sequencer for the macro bench: it leaves reset within the first picoseconds, so the loop starts
// from the control voltage that the deck sets at lock instead of the parked one (the wake from the
// parked node is the wake bench's), and it raises ready after WAKE_PERIODS.
`timescale 1ns / 1ps

module macro_seq #(
  parameter int WAKE_PERIODS = 2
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

  logic start_clear = 1'b0;
  logic start_clock = 1'b0;

  // reset, then the two edges that release the reset synchronizer and one falling edge for the
  // index, all before the deck's first reference edge
  initial begin
    #0.001 start_clear = 1'b1;
    #0.001 start_clear = 1'b0;
    repeat (2) begin
      #0.001 start_clock = 1'b1;
      #0.001 start_clock = 1'b0;
    end
  end

  skavo_seq_cosim #(.WAKE_PERIODS(WAKE_PERIODS)) sequencer (
    .clk_ref    (clk_ref | start_clock),
    .rst_n      (rst_n & ~start_clear),
    .pd         (pd),
    .trigger    (trigger),
    .park       (park),
    .run        (run),
    .hold       (hold),
    .ready      (ready),
    .amp_reset  (amp_reset),
    .valid      (valid),
    .cell_index (cell_index),
    .select_list(select_list)
  );

endmodule
