// Sequencer of the Skavo sampling memory.
// After power-down or reset it releases the parked control node, runs the delay-locked line and raises
// ready WAKE_PERIODS reference periods later. A synchronized trigger sampled while ready stops the
// launcher, holds the detector and reads the 32 cells out, each with one reset and three amplify
// periods, then the line resumes and ready returns RESUME_PERIODS later. The amplifier stays in reset
// whenever it is not reading, and the select drivers take their timing from amp_reset, so the selects
// here only name the cell. The state is decoded from the output flops and one 7-bit counter, to keep
// the flip-flops (and the power-down leakage) few.
`timescale 1ns / 1ps

module skavo_seq #(
  parameter int WAKE_PERIODS   = 60,
  parameter int RESUME_PERIODS = 16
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
  output logic [31:0] cell_select,
  output logic        valid,
  output logic [4:0]  cell_index
);

  // The counter runs up and ends every wait and the whole readout at all ones, so a wait is loaded
  // as 128 minus its length (at most 128 periods).
  localparam logic [6:0] WAKE_START   = 7'(128 - WAKE_PERIODS);
  localparam logic [6:0] RESUME_START = 7'(128 - RESUME_PERIODS);

  if (WAKE_PERIODS < 1 || WAKE_PERIODS > 128 || RESUME_PERIODS < 1 || RESUME_PERIODS > 128)
    $error("wait lengths must be 1 to 128 periods");

  logic       park_meta;
  logic       trigger_meta, trigger_sync;
  logic       readout, window;
  logic [6:0] count;

  // reset synchronizer: sets at once, releases on the second edge
  wire clear = pd | ~rst_n;

  always_ff @(posedge clk_ref or posedge clear)
    if (clear) {park, park_meta} <= 2'b11;
    else       {park, park_meta} <= {park_meta, 1'b0};

  // trigger synchronizer
  always_ff @(posedge clk_ref)
    {trigger_sync, trigger_meta} <= {trigger_meta, trigger};

  // states, decoded from the output flops
  wire starting = hold & ~readout;
  wire stopping = ~run & ~hold;
  wire last     = &count;

  // Everything else is reset by park, so park is high whenever the sequencer is in reset.
  always_ff @(posedge clk_ref or posedge park) begin
    if (park) begin
      run       <= 1'b0;
      hold      <= 1'b1;
      ready     <= 1'b0;
      amp_reset <= 1'b0;
      readout   <= 1'b0;
      valid     <= 1'b0;
      count     <= '0;
    end else if (starting) begin
      run       <= 1'b1;
      hold      <= 1'b0;
      amp_reset <= 1'b1;
      count     <= WAKE_START;
    end else if (ready) begin
      if (trigger_sync) begin
        run   <= 1'b0;
        ready <= 1'b0;
      end
    end else if (run) begin
      if (last) ready <= 1'b1;
      else      count <= count + 1'b1;
    end else if (stopping) begin
      // This edge has no launch, so the last pulse's stage-32 edge has no partner. The amplifier is
      // already in reset, so nothing switches at the array while cells 31 and 32 sample.
      hold    <= 1'b1;
      readout <= 1'b1;
      count   <= '0;
    end else begin
      // phase 0 resets the amplifier, phases 1 to 3 amplify, valid marks phase 3
      count <= count + 1'b1;
      case (count[1:0])
        2'd0: amp_reset <= 1'b0;
        2'd2: valid <= 1'b1;
        2'd3: begin
          valid     <= 1'b0;
          amp_reset <= 1'b1;
          if (last) begin
            run     <= 1'b1;
            hold    <= 1'b0;
            readout <= 1'b0;
            count   <= RESUME_START;
          end
        end
        default: ;
      endcase
    end
  end

  // The index and its window are loaded on the falling edge in the middle of each reset period. The
  // drivers turn the selects off 3 to 8 ns after amp_reset rises and on again after it falls, so a
  // decoder glitch while the index moves never reaches a cell, and the select of the cell just read
  // outlasts valid. Both clear with park, so cell[4:0] is known in power-down with the clock stopped.
  always_ff @(negedge clk_ref or posedge park)
    if (park) begin
      cell_index <= '0;
      window     <= 1'b0;
    end else begin
      cell_index <= readout ? count[6:2] : '0;
      window     <= readout;
    end

  always_comb
    cell_select = window ? 32'd1 << cell_index : '0;

endmodule
