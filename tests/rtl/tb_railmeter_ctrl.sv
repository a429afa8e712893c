// ============================================================================
// tb_railmeter_ctrl.sv    self-checking testbench of the conversion controller
// ============================================================================

`timescale 1ns/1fs

module tb_railmeter_ctrl;

  localparam int PRE_NONE          = 0;
  localparam int PRE_ABORT         = 1;
  localparam int PRE_COMPLETE      = 2;
  localparam int PRE_ABORT_STOPPED = 3;
  localparam int CLK_HALF_NS       = 10;
  localparam int DONE_LIMIT_CYCLES = 6000;
  localparam int HOLD_CYCLES       = 20;
  // Half an offset step: a trim's own counts read 1.20 V to within it
  localparam int TRIM_ROUNDING     = 8;

  // Step table written by benches/rtl.py
  `include "rtl_cases.svh"

  // --------------------------------------------------------------------------
  // Stimulus and device
  // --------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        clk_run = 1'b0;
  logic        enable;
  logic        ring_en;
  logic        ref_clk;
  logic        r1_clk;
  logic        r2_clk;
  logic        range = 1'b0;
  logic        cal = 1'b0;
  logic [4:0]  proc_code = 5'd16;
  logic [9:0]  offset = 10'd0;
  logic        window_done;
  logic [14:0] code;
  logic [2:0]  status;
  logic        done;

  int ref_period_fs = 0;
  int r1_period_fs  = 0;
  int r2_period_fs  = 0;
  int ref_delay_fs  = 0;
  int r1_delay_fs   = 0;
  int r2_delay_fs   = 0;

  assign ring_en = enable & ~window_done;

  always begin
    #(CLK_HALF_NS * 1ns);
    if (clk_run)
      clk = ~clk;
  end

  tb_ring_clock u_ref_ring (.ring_en(ring_en), .period_fs(ref_period_fs), .delay_fs(ref_delay_fs), .clk_out(ref_clk));
  tb_ring_clock u_r1_ring  (.ring_en(ring_en), .period_fs(r1_period_fs),  .delay_fs(r1_delay_fs),  .clk_out(r1_clk));
  tb_ring_clock u_r2_ring  (.ring_en(ring_en), .period_fs(r2_period_fs),  .delay_fs(r2_delay_fs),  .clk_out(r2_clk));

  railmeter_ctrl dut (
    .clk         (clk),
    .enable      (enable),
    .ring_en     (ring_en),
    .ref_clk     (ref_clk),
    .r1_clk      (r1_clk),
    .r2_clk      (r2_clk),
    .range       (range),
    .cal         (cal),
    .proc_code   (proc_code),
    .offset      (offset),
    .window_done (window_done),
    .code        (code),
    .status      (status),
    .done        (done)
  );

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int          failures      = 0;
  int          x_outputs     = 0;
  int          steps_run     = 0;
  int          step_fails    = 0;
  logic        x_watch       = 1'b0;
  logic [14:0] store_code    = {5'd16, 10'd0};
  real         gate_rise     = -1.0;
  real         gate_width    = -1.0;
  string       step_now      = "reset_clock_stopped";
  int          clk_edges     = 0;
  int          gated_edges   = 0;
  int          clk_at_done   = -1;
  int          gated_at_done = -1;

  function automatic int unknown_bits(input logic [19:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 20; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic fail(input string step, input string message);
    failures++;
    step_fails++;
    $display("step %s: FAIL %s", step, message);
  endtask

  // Every output is checked for unknown bits on every clk edge after reset.
  always @(posedge clk)
    if (x_watch)
      x_outputs += unknown_bits({window_done, done, status, code});

  // --------------------------------------------------------------------------
  // Gated clock
  // --------------------------------------------------------------------------
  // The controller's registers, apart from the enable synchroniser and the
  // gate enable, see gated_clk. It must not pulse while enable is low, before
  // the synchronised enable is high, or once done is high, and it must pulse
  // on every clk edge from the third after the rise of enable up to the edge
  // that raises done.
  always @(posedge enable) begin
    clk_edges     = 0;
    gated_edges   = 0;
    clk_at_done   = -1;
    gated_at_done = -1;
  end

  always @(posedge clk)
    clk_edges++;

  always @(posedge dut.gated_clk) begin
    gated_edges++;
    if (enable !== 1'b1)
      fail(step_now, "gated clk edge while enable is low");
    else if (dut.enable_sync !== 1'b1)
      fail(step_now, "gated clk edge before the synchronised enable");
    else if (done !== 1'b0)
      fail(step_now, "gated clk edge after done");
  end

  always @(posedge done) begin
    clk_at_done   = clk_edges;
    gated_at_done = gated_edges;
  end

  always @(posedge dut.gate)
    gate_rise = $realtime;
  always @(negedge dut.gate)
    if (gate_rise >= 0.0)
      gate_width = $realtime - gate_rise;

  task automatic check_cleared(input string step, input string where);
    int unknown;
    unknown = unknown_bits({window_done, done, status, code});
    x_outputs += unknown;
    if (unknown == 0 && {window_done, done, status, code} !== 20'd0)
      fail(step, $sformatf("outputs not cleared %s", where));
  endtask

  task automatic set_periods(input int ref_fs, input int r1_fs, input int r2_fs);
    ref_period_fs = ref_fs;
    r1_period_fs  = r1_fs;
    r2_period_fs  = r2_fs;
  endtask

  task automatic wait_done(input string step, output bit finished, output int cycles);
    finished = 1'b0;
    cycles   = 0;
    while (!finished && cycles < DONE_LIMIT_CYCLES) begin
      @(posedge clk);
      cycles++;
      if (done === 1'b1)
        finished = 1'b1;
    end
    #1ns;
    if (!finished)
      fail(step, $sformatf("done not seen within %0d cycles", DONE_LIMIT_CYCLES));
  endtask

  // --------------------------------------------------------------------------
  // One step
  // --------------------------------------------------------------------------
  task automatic run_step(input int s);
    string name;
    bit    finished;
    int    cycles;
    longint expected_fs;
    longint width_fs;
    logic [14:0] held;
    logic [2:0]  held_status;

    name       = step_name[s];
    step_now   = name;
    step_fails = 0;
    range      = step_fast[s];
    cal        = step_cal[s];
    if (step_use_store[s]) begin
      proc_code = store_code[14:10];
      offset    = store_code[9:0];
    end else begin
      proc_code = step_proc[s];
      offset    = step_offset[s];
    end
    ref_delay_fs = step_ref_delay[s];
    r1_delay_fs  = step_r1_delay[s];
    r2_delay_fs  = step_r2_delay[s];

    // Conversion that is cut short or completed before the main one
    if (step_pre[s] != PRE_NONE) begin
      set_periods(step_pre_ref[s], step_pre_r1[s], step_pre_r2[s]);
      #(3.3ns);
      enable = 1'b1;
      if (step_pre[s] == PRE_COMPLETE) begin
        wait_done(name, finished, cycles);
        if (finished && code !== step_pre_code[s])
          fail(name, $sformatf("first code %0d, expected %0d", code, step_pre_code[s]));
        repeat (3) @(posedge clk);
      end else begin
        fork : window_wait
          @(posedge dut.gate);
          #(20us);
        join_any
        disable window_wait;
        if (dut.gate !== 1'b1)
          fail(name, "window never opened before the abort");
        #(200ns);
        if (done !== 1'b0)
          fail(name, "done high inside the window");
        if (step_pre[s] == PRE_ABORT_STOPPED) begin
          clk_run = 1'b0;
          #(50ns);
        end
      end
      #(1.7ns);
      enable = 1'b0;
      #(1ns);
      check_cleared(name, "during the enable low pulse");
      set_periods(step_ref[s], step_r1[s], step_r2[s]);
      #(step_gap_ps[s] * 1ps - 1ns);
      clk_run = 1'b1;
    end else begin
      set_periods(step_ref[s], step_r1[s], step_r2[s]);
      #(3.3ns);
    end

    // Enable at a set point of the clk period, for the worst-case steps
    if (step_phase_ps[s] >= 0) begin
      @(posedge clk);
      #(step_phase_ps[s] * 1ps);
    end

    // Main conversion
    gate_rise  = -1.0;
    gate_width = -1.0;
    enable     = 1'b1;
    if (step_change[s]) begin
      fork
        begin
          #(400ns);
          range     = step_change_fast[s];
          cal       = step_change_cal[s];
          proc_code = step_change_proc[s];
          offset    = step_change_offset[s];
        end
      join_none
    end

    // done must not come back early with the code of an aborted conversion
    repeat (6) begin
      @(posedge clk);
      if (done !== 1'b0)
        fail(name, "done high just after the enable rise");
    end

    wait_done(name, finished, cycles);
    if (finished) begin
      if (code !== step_code[s])
        fail(name, $sformatf("code %0d, expected %0d", code, step_code[s]));
      if (status !== step_status[s])
        fail(name, $sformatf("status %0d, expected %0d", status, step_status[s]));
      if (step_exact[s] >= 0 && (int'(code) > step_exact[s] + TRIM_ROUNDING ||
                                 int'(code) < step_exact[s] - TRIM_ROUNDING))
        fail(name, $sformatf("code %0d, %0d to within %0d required", code, step_exact[s], TRIM_ROUNDING));
      if (step_same_as_store[s] && code !== store_code)
        fail(name, $sformatf("code %0d differs from the stored %0d", code, store_code));
      if (window_done !== 1'b1)
        fail(name, "window_done low with done");
      $display("gated_clk %s %0d", name, gated_at_done);
      $display("clk_edges %s %0d", name, clk_at_done);
      if (gated_at_done != clk_at_done - 2)
        fail(name, $sformatf("%0d gated clk edges up to done, %0d clk edges", gated_at_done, clk_at_done));
      if (step_timeout[s]) begin
        if (cycles + 6 < 4095 || cycles + 6 > 4105)
          fail(name, $sformatf("time-out after %0d cycles, 4095 to 4105 expected", cycles + 6));
      end else begin
        if (dut.c1_hold !== step_c1[s] || dut.c2_hold !== step_c2[s])
          fail(name, $sformatf("counts %0d %0d, expected %0d %0d",
                               dut.c1_hold, dut.c2_hold, step_c1[s], step_c2[s]));
        expected_fs = longint'(step_fast[s] ? 128 : 1024) * longint'(step_ref[s]);
        width_fs    = longint'(gate_width * 1.0e6);
        if (width_fs != expected_fs)
          fail(name, $sformatf("gate high for %0d fs, expected %0d", width_fs, expected_fs));
      end
      held        = code;
      held_status = status;
      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        if (done !== 1'b1 || window_done !== 1'b1 || code !== held || status !== held_status)
          fail(name, "done, window_done, code or status not held");
      end
      if (step_cal[s] && !step_timeout[s])
        store_code = code;
    end

    #(2.9ns);
    enable = 1'b0;
    #(1ns);
    check_cleared(name, "after enable fell");
    #(200ns);
    steps_run++;
    if (step_fails == 0)
      $display("step %s %s: pass", name, step_group[s]);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    string name;
    load_steps();

    // Reset with the clock stopped: a clean falling edge of enable, nothing else
    enable = 1'b1;
    #(5ns);
    enable = 1'b0;
    #(1ns);
    name = "reset_clock_stopped";
    step_fails = 0;
    check_cleared(name, "after the first enable fall");
    if (step_fails == 0)
      $display("step %s reset: pass", name);
    x_watch = 1'b1;
    clk_run = 1'b1;
    #(100ns);

    for (int s = 0; s < STEP_COUNT; s++)
      run_step(s);

    $display("summary steps %0d failures %0d x_outputs %0d", steps_run, failures, x_outputs);
    $finish;
  end

  // A hung sequence must still end the run with a verdict.
  initial begin
    #(20ms);
    $display("step watchdog: FAIL simulation did not finish");
    $display("summary steps %0d failures %0d x_outputs %0d", steps_run, failures + 1, x_outputs);
    $finish;
  end

endmodule
