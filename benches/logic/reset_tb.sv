// Reset test of the sequencer: every flip-flop starts unknown, and every output must be known from
// 1 ns after pd or rst_n asserts, with the clock stopped and running, through the wake, a capture
// and its readout. Prints the number of samples with an unknown output bit.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 32.0;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic trigger = 1'b0;
  logic clock_on = 1'b0;

  logic        park, run, hold, ready, amp_reset, valid;
  logic [31:0] cell_select;
  logic [4:0]  cell_index;

  skavo_seq dut (.*);

  always #(PERIOD / 2) if (clock_on) clk_ref = ~clk_ref;

  int unknown = 0;
  int samples = 0;
  logic checking = 1'b0;

  always #0.5 if (checking) begin
    logic [42:0] outputs;
    outputs = {park, run, hold, ready, amp_reset, valid, cell_select, cell_index};
    samples++;
    if (^outputs === 1'bx) begin
      unknown++;
      if (unknown <= 20)
        $display("UNKNOWN %0.1f ns: park %b run %b hold %b ready %b amp_reset %b valid %b cell %b selects %h",
                 $realtime, park, run, hold, ready, amp_reset, valid, cell_index, cell_select);
    end
  end

  task automatic capture();
    wait (ready);
    #40 trigger = 1;
    #70 trigger = 0;
    wait (run);
    #(PERIOD * 20);
  endtask

  initial begin
    // power-up in power-down with the clock stopped
    #1 pd = 1;
    #1 checking = 1;
    #200 clock_on = 1;
    #100 pd = 0;
    capture();

    // rst_n with the clock running, from inside a readout
    wait (ready);
    #40 trigger = 1;
    #70 trigger = 0;
    #(PERIOD * 40.3) rst_n = 0;
    #(PERIOD * 3) rst_n = 1;
    capture();

    // pd with the clock stopped low, then released before the clock returns
    #3 pd = 1;
    wait (!clk_ref);
    clock_on = 0;
    #500 pd = 0;
    #300 clock_on = 1;
    capture();

    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #1ms;
    $display("reset test did not finish");
    $display("unknown_outputs = %0d", unknown + 1);
    $finish;
  end

endmodule
