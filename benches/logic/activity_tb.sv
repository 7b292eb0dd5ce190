// Activity bench of the synthesized sequencer: a wake from power-down, RUNNING_PERIODS with the line
// running and ready, a trigger and the whole readout. Prints each state's window for the toggle count.
`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD = 32.0;
  localparam int  RUNNING_PERIODS = 32;
  localparam int  READOUT_PERIODS = 128;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  logic trigger = 1'b0;

  logic        park, run, hold, ready, amp_reset, valid;
  logic [31:0] cell_select;
  logic [4:0]  cell_index;

  skavo_seq dut (.*);

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // A window opens a quarter period before a rising edge, so that it holds exactly as many rising
  // and falling edges as periods.
  task automatic window(input string state, input int periods);
    realtime start;
    start = $realtime;
    #(periods * PERIOD);
    $display("window %s %0.3f %0.3f %0d", state, start, $realtime, periods);
  endtask

  string vcd;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
    $dumpfile(vcd);
    $dumpvars(1, dut);

    #100 pd = 1'b0;

    // running: the line writes every period and waits for a trigger
    @(posedge ready);
    repeat (4) @(posedge clk_ref);
    #(PERIOD * 3 / 4);
    window("running", RUNNING_PERIODS);

    // readout: from the edge after the stop to the edge that resumes the line
    #(PERIOD / 8) trigger = 1'b1;
    #(3 * PERIOD) trigger = 1'b0;
    @(posedge hold);
    #(PERIOD * 3 / 4);
    window("readout", READOUT_PERIODS);
    if (!run || hold) $display("error: the line has not resumed after the readout window");

    #PERIOD $finish;
  end

  initial begin
    #20000;
    $display("error: no readout by 20 us");
    $finish;
  end

endmodule
