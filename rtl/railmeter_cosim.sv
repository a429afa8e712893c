// ============================================================================
// railmeter_cosim.sv    d_cosim wrapper with the bench-side trim store
// ============================================================================

`timescale 1ns/1ps

// The wrapper is bench-side and left out of synthesis, which reads every
// file in rtl/ and would otherwise take it as the top level.
`ifndef SYNTHESIS

module railmeter_cosim (
  input  logic [7:0]  din,
  output logic [16:0] dout
);

  // --------------------------------------------------------------------------
  // Vector bits
  // --------------------------------------------------------------------------
  logic        clk;
  logic        enable;
  logic        ring_en;
  logic        ref_clk;
  logic        r1_clk;
  logic        r2_clk;
  logic        range;
  logic        cal;
  logic        window_done;
  logic        done;
  logic [14:0] code;

  assign {clk, enable, ring_en, ref_clk, r1_clk, r2_clk, range, cal} = din;
  assign dout = {window_done, done, code};

  // --------------------------------------------------------------------------
  // Trim store
  // --------------------------------------------------------------------------
  // The store stands for the fuses of a system. It is loaded from the code
  // bus on the first clk edge that sees done after a calibration and is not
  // cleared by enable.
  // A calibration that timed out leaves the store as it was.
  // +railmeter_store:CODE starts the store with a calibration's code, as
  // though that calibration had run before, so that a conversion can run in
  // a deck of its own.
  logic [4:0]  store_proc   = 5'd16;
  logic [9:0]  store_offset = 10'd0;
  logic        done_seen    = 1'b0;
  logic [2:0]  status;
  integer      store_preset;

  initial
    if ($value$plusargs("railmeter_store:%d", store_preset))
      {store_proc, store_offset} = store_preset[14:0];

  always @(posedge clk) begin
    done_seen <= done;
    if (done && !done_seen && cal && !status[2])
      {store_proc, store_offset} <= code;
  end

  railmeter_ctrl u_ctrl (
    .clk         (clk),
    .enable      (enable),
    .ring_en     (ring_en),
    .ref_clk     (ref_clk),
    .r1_clk      (r1_clk),
    .r2_clk      (r2_clk),
    .range       (range),
    .cal         (cal),
    .proc_code   (store_proc),
    .offset      (store_offset),
    .window_done (window_done),
    .code        (code),
    .status      (status),
    .done        (done)
  );

  // --------------------------------------------------------------------------
  // Conversion log
  // --------------------------------------------------------------------------
  // One line per finished conversion, times in ns, -1 for an edge that never
  // came. The file is named by +railmeter_log:PATH, else railmeter_cosim.log.
  // The plusarg takes a colon because ngspice rejects "=" inside sim_args.
  integer fd;
  integer conversion = 0;
  string  log_path;
  real    start_time = -1.0;
  real    ref_rise   = -1.0;
  real    ref_fall   = -1.0;
  real    ref_first  = -1.0;
  real    ref_last   = -1.0;
  real    r1_rise    = -1.0;
  real    r1_fall    = -1.0;
  real    r1_first   = -1.0;
  real    r1_last    = -1.0;
  real    r2_rise    = -1.0;
  real    r2_fall    = -1.0;
  real    r2_first   = -1.0;
  real    r2_last    = -1.0;

  initial begin
    if (!$value$plusargs("railmeter_log:%s", log_path))
      log_path = "railmeter_cosim.log";
    fd = $fopen(log_path, "w");
  end

  always @(posedge enable) begin
    start_time = $realtime;
    ref_rise   = -1.0;  ref_fall = -1.0;  ref_first = -1.0;  ref_last = -1.0;
    r1_rise    = -1.0;  r1_fall  = -1.0;  r1_first  = -1.0;  r1_last  = -1.0;
    r2_rise    = -1.0;  r2_fall  = -1.0;  r2_first  = -1.0;  r2_last  = -1.0;
  end

  always @(posedge u_ctrl.gate)            ref_rise = $realtime;
  always @(negedge u_ctrl.gate)            ref_fall = $realtime;
  always @(posedge u_ctrl.u_r1.gate_copy)  r1_rise  = $realtime;
  always @(negedge u_ctrl.u_r1.gate_copy)  r1_fall  = $realtime;
  always @(posedge u_ctrl.u_r2.gate_copy)  r2_rise  = $realtime;
  always @(negedge u_ctrl.u_r2.gate_copy)  r2_fall  = $realtime;

  // Counted edges are those that see the gate copy high before the edge.
  always @(posedge ref_clk)
    if (u_ctrl.gate) begin
      if (ref_first < 0.0) ref_first = $realtime;
      ref_last = $realtime;
    end
  always @(posedge r1_clk)
    if (u_ctrl.u_r1.gate_copy) begin
      if (r1_first < 0.0) r1_first = $realtime;
      r1_last = $realtime;
    end
  always @(posedge r2_clk)
    if (u_ctrl.u_r2.gate_copy) begin
      if (r2_first < 0.0) r2_first = $realtime;
      r2_last = $realtime;
    end

  // The store holds the position input through a conversion, and a stored
  // position never passes 28, so it is the registered position.
  always @(posedge clk) begin
    if (done && !done_seen && fd != 0) begin
      conversion = conversion + 1;
      $fwrite(fd, "conversion %0d start %0.3f end %0.3f cal %0d range %0d proc %0d offset %0d",
              conversion, start_time, $realtime, u_ctrl.cal_hold, u_ctrl.fast,
              store_proc, u_ctrl.offset_hold);
      $fwrite(fd, " ref %0.3f %0.3f %0.3f %0.3f", ref_rise, ref_fall, ref_first, ref_last);
      $fwrite(fd, " r1 %0.3f %0.3f %0.3f %0.3f", r1_rise, r1_fall, r1_first, r1_last);
      $fwrite(fd, " r2 %0.3f %0.3f %0.3f %0.3f", r2_rise, r2_fall, r2_first, r2_last);
      $fwrite(fd, " c1 %0d c2 %0d code %0d\n", u_ctrl.c1_hold, u_ctrl.c2_hold, code);
      $fflush(fd);
    end
  end

endmodule

`endif
