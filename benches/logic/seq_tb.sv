// Self-checking bench of the sequencer. A cycle model written from the sequencer's timing (reset
// synchronizer, trigger synchronizer, 60-period wake, readout of 32 cells in four periods each,
// 16-period resume) runs beside the RTL, and both are compared just before every clock edge. Random
// scenarios (fixed seed) put trigger, pd and rst_n at random phases against clk_ref, in every state,
// and back to back. Property checks that do not use the model run on every output change.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 32.0;
  localparam int  WAKE = 60;
  localparam int  RESUME = 16;
  localparam int  SCENARIOS = 400;

  int seed = 20261222;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic trigger = 1'b0;

  logic        park, run, hold, ready, amp_reset, valid;
  logic [31:0] cell_select;
  logic [4:0]  cell_index;

  // the synthesized netlist has the default wait lengths built in
`ifdef GATES
  skavo_seq dut (.*);
`else
  skavo_seq #(.WAKE_PERIODS(WAKE), .RESUME_PERIODS(RESUME)) dut (.*);
`endif

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  // reference model
  typedef enum {PARKED, WAKING, READY, STOPPED, READING, RESUMING} state_t;

  state_t      state;
  logic        m_park, m_meta, m_run, m_hold, m_ready, m_reset, m_valid, m_window;
  logic        m_trig1, m_trig2;
  logic [4:0]  m_index, m_cell;
  int          m_wait, m_phase;

  wire clear = pd | ~rst_n;

  task automatic model_clear();
    m_park = 1; m_meta = 1;
    m_run = 0; m_hold = 1; m_ready = 0; m_reset = 0; m_valid = 0;
    m_window = 0; m_index = 0;
    state = PARKED;
  endtask

  initial model_clear();

  always @(posedge clear) model_clear();

  always @(posedge clk_ref) begin
    logic trig;
    trig = m_trig2;
    m_trig2 = m_trig1;
    m_trig1 = trigger;
    if (!clear) begin
      if (m_park) begin
        m_park = m_meta;
        m_meta = 0;
      end else begin
        case (state)
          PARKED: begin
            m_run = 1; m_hold = 0; m_reset = 1;
            m_wait = WAKE;
            state = WAKING;
          end
          WAKING, RESUMING: begin
            m_wait--;
            if (m_wait == 0) begin
              m_ready = 1;
              state = READY;
            end
          end
          READY:
            if (trig) begin
              m_run = 0; m_ready = 0;
              state = STOPPED;
            end
          STOPPED: begin
            // cell 1's reset period begins one period after the stop edge
            m_hold = 1;
            m_cell = 0; m_phase = 0;
            state = READING;
          end
          READING: begin
            case (m_phase)
              0: m_reset = 0;
              2: m_valid = 1;
              3: begin
                m_valid = 0; m_reset = 1;
                if (m_cell == 31) begin
                  m_run = 1; m_hold = 0;
                  m_wait = RESUME;
                  state = RESUMING;
                end else m_cell++;
              end
            endcase
            m_phase = (m_phase + 1) % 4;
          end
        endcase
      end
    end
  end

  always @(negedge clk_ref)
    if (!m_park) begin
      m_window = state == READING;
      m_index = state == READING ? m_cell : 5'd0;
    end

  // compare just before every edge
  always @(clk_ref) begin
    #(PERIOD / 2 - 0.001);
    if ({park, run, hold, ready, amp_reset, valid} !== {m_park, m_run, m_hold, m_ready, m_reset, m_valid})
      fail($sformatf("park run hold ready amp_reset valid %b%b%b%b%b%b, model %b%b%b%b%b%b",
                     park, run, hold, ready, amp_reset, valid,
                     m_park, m_run, m_hold, m_ready, m_reset, m_valid));
    if (cell_index !== m_index)
      fail($sformatf("cell %0d, model %0d", cell_index, m_index));
    if (cell_select !== (m_window ? 32'd1 << m_index : 32'd0))
      fail($sformatf("selects %h, model window %b cell %0d", cell_select, m_window, m_index));
  end

  // properties that hold without the model
  realtime reset_rose = 0;
  realtime run_rose = 0;
  int      valid_count = 0;
  int      readouts = 0;
  int      expected_wait = WAKE;
  logic    ready_before = 0;

  always @(posedge amp_reset) reset_rose = $realtime;

  // The drivers pass a select only while amp_reset is low, so the decoder may move only while
  // amp_reset has been high for half a period; the netlist's decoder glitches then, harmlessly.
  logic [31:0] select_before = '0;

  always @(cell_select) begin
    if (!amp_reset && !$onehot0(cell_select))
      fail($sformatf("selects not one-hot while amp_reset is low: %h", cell_select));
    if ((cell_select & ~select_before) != 0 && (!amp_reset || $realtime - reset_rose < PERIOD / 2 - 0.1))
      fail($sformatf("select %h rose with amp_reset %b, %0.3f ns after it rose", cell_select,
                     amp_reset, $realtime - reset_rose));
    select_before = cell_select;
  end

  always @(run, hold)
    if (run && hold) fail("run and hold both high");

  // ready comes 60 periods after run rises from power-down, 16 after a complete readout
  always @(posedge run) begin
    run_rose = $realtime;
    expected_wait = valid_count == 32 ? RESUME : WAKE;
    if (valid_count == 32) readouts++;
    valid_count = 0;
  end

  always @(posedge ready) begin
    int periods;
    periods = $rtoi(($realtime - run_rose) / PERIOD + 0.5);
    if (periods != expected_wait)
      fail($sformatf("ready %0d periods after run, expected %0d", periods, expected_wait));
  end

  always @(negedge clk_ref) ready_before = ready;

  always @(negedge run)
    if (!park) begin
      if (!ready_before) fail("run fell without being ready");
      valid_count = 0;
    end

  always @(posedge park) valid_count = 0;

  always @(posedge valid) begin
    if (amp_reset) fail("valid during reset");
    if (cell_index != valid_count[4:0]) fail($sformatf("valid for cell %0d, expected %0d", cell_index, valid_count));
    if (cell_select != 32'd1 << cell_index) fail("valid without its cell's select");
    valid_count++;
  end

  // asynchronous power-down and reset
  always @(posedge clear) begin
    #1;
    if (!park || run || ready || valid || !hold || amp_reset || cell_select != 0)
      fail("outputs not in power-down at once after pd or rst_n");
  end

  // scenarios
  int    hits[6];
  string state_names[6] = '{"PARKED", "WAKING", "READY", "STOPPED", "READING", "RESUMING"};

  // a random wait, in nanoseconds to the picosecond, that never ends on a clock edge, where bench and
  // model would race
  task automatic wait_random(input int periods_max);
    real delay;
    delay = $urandom_range(periods_max * 32000, 100) / 1000.0;
    if ($abs(($realtime + delay) / (PERIOD / 2) - $rtoi(($realtime + delay) / (PERIOD / 2) + 0.5)) < 0.01)
      delay += 0.5;
    #(delay);
  endtask

  task automatic pulse_trigger();
    wait_random(1);
    trigger = 1;
    wait_random(2);
    @(posedge clk_ref);
    wait_random(1);
    trigger = 0;
  endtask

  task automatic release_all();
    wait_random(2);
    if ($urandom_range(1, 0)) begin
      pd = 0;
      wait_random(1);
      rst_n = 1;
    end else begin
      rst_n = 1;
      wait_random(1);
      pd = 0;
    end
  endtask

  task automatic clear_in(input state_t when);
    wait (state == when);
    case (when)
      READING: wait_random(128);
      WAKING: wait_random(60);
      RESUMING: wait_random(16);
      default: wait_random(1);
    endcase
    hits[int'(state)]++;
    if ($urandom_range(1, 0)) pd = 1;
    else rst_n = 0;
    wait_random(3);
  endtask

  initial begin
    void'($urandom(seed));
    #1 pd = 1;
    for (int n = 0; n < SCENARIOS; n++) begin
      int kind;
      release_all();
      kind = $urandom_range(6, 0);
      case (kind)
        0: clear_in(WAKING);
        1: begin
          // trigger before ready, then a capture
          pulse_trigger();
          wait (state == READY);
          hits[int'(READY)]++;
          pulse_trigger();
          wait (state == RESUMING);
          clear_in(RESUMING);
        end
        2: begin
          // triggers during readout are ignored
          wait (state == READY);
          pulse_trigger();
          wait (state == READING);
          repeat (3) pulse_trigger();
          clear_in(READING);
        end
        3: begin
          // back-to-back captures: trigger held high across each ready
          wait (state == READY);
          trigger = 1;
          repeat (3) begin
            wait (state == RESUMING);
            wait (state == READY);
          end
          trigger = 0;
          clear_in(READY);
        end
        4: begin
          wait (state == READY);
          pulse_trigger();
          clear_in(STOPPED);
        end
        5: clear_in(PARKED);
        default: begin
          wait (state == READY);
          pulse_trigger();
          wait (state == READY);
          pulse_trigger();
          clear_in(READING);
        end
      endcase
      if ($urandom_range(1, 0)) pd = 1;
      if ($urandom_range(1, 0)) rst_n = 0;
    end

    // every state must have seen pd or rst_n, and readouts must have completed
    for (int k = 0; k < 6; k++) begin
      $display("cleared in %s: %0d", state_names[k], hits[k]);
      if (hits[k] == 0) fail($sformatf("no pd or rst_n in state %s", state_names[k]));
    end
    $display("readouts = %0d", readouts);
    if (readouts < 100) fail("fewer than 100 complete readouts");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
