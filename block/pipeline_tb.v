// ----------------------------------------------------------------------
// pipeline_tb.v   routed pipeline against a reference model
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module pipeline_tb;

  localparam real    HALF_PERIOD = 50.0;
  localparam real    CHECK_AFTER = 20.0;
  localparam real    DATA_AFTER  = 25.0;
  localparam integer EDGES       = 64;
  localparam integer SEED        = 1;

  reg        clk = 1'b0;
  reg  [3:0] d;
  wire [3:0] q;
  wire       ready;

  pipeline dut (.clk(clk), .d(d), .q(q), .ready(ready));

  // Registers of the routed netlist.  block/simulate.tcl gives escaped
  // names plain ones (\lane[0].reg_a becomes lane_0__reg_a), because
  // Icarus cannot annotate an instance whose name holds a dot.
  wire [3:0] register_a = {dut.lane_3__reg_a.Q, dut.lane_2__reg_a.Q,
                           dut.lane_1__reg_a.Q, dut.lane_0__reg_a.Q};
  wire [3:0] register_b = {dut.lane_3__reg_b.Q, dut.lane_2__reg_b.Q,
                           dut.lane_1__reg_b.Q, dut.lane_0__reg_b.Q};
  wire       ready_a    = dut.ready_reg_a.Q;
  wire       ready_b    = dut.ready_reg_b.Q;

  // reference model
  reg [3:0] model_a = 4'bx;
  reg [3:0] model_b = 4'bx;
  reg       model_ready_a = 1'bx;
  reg       model_ready_b = 1'bx;

  integer seed = SEED;
  integer edges = 0;
  integer passed = 0;
  integer failed = 0;
  integer skipped = 0;
  reg [15:0] covered = 16'b0;
  reg [8*1024:1] sdf;
  integer handle;
  integer lane;
  integer value;
  integer missing;
  real    edge_time = -1.0;
  real    output_min = 1.0e9;
  real    output_max = 0.0;

  // A lane number of -1 marks a single-bit signal.
  task check(input [8*12:1] name, input integer lane_number, input actual, input expected);
    reg [8*24:1] signal;
    begin
      if (lane_number < 0)
        $sformat(signal, "%0s", name);
      else
        $sformat(signal, "%0s lane %0d", name, lane_number);
      if (expected === 1'bx) begin
        if (edges > 1) begin
          failed = failed + 1;
          $display("pipeline_tb: edge %0d: model value of %0s unknown", edges, signal);
        end else begin
          skipped = skipped + 1;
        end
      end else if (actual === expected) begin
        passed = passed + 1;
      end else begin
        failed = failed + 1;
        $display("pipeline_tb: edge %0d (%0s, %0.1f ns): %0s is %b, expected %b",
                 edges, clk ? "rising" : "falling", edge_time, signal, actual, expected);
      end
    end
  endtask

  // SDF
  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) begin
      failed = failed + 1;
      $display("pipeline_tb: no +sdf=FILE given");
    end else begin
      handle = $fopen(sdf, "r");
      if (handle == 0) begin
        failed = failed + 1;
        $display("pipeline_tb: cannot open the SDF %0s", sdf);
      end else begin
        $fclose(handle);
        $sdf_annotate(sdf, dut);
      end
    end
  end

  // clock, 10 MHz
  always #(HALF_PERIOD) clk = ~clk;

  initial d = $random(seed);

  // Both edges capture, so the model steps on each, and d moves only
  // DATA_AFTER past an edge, well clear of both.
  always @(posedge clk or negedge clk) begin
    edges = edges + 1;
    edge_time = $realtime;
    model_b = {model_a[3:2], ~model_a[1], model_a[0]};
    model_a = d;
    model_ready_b = model_ready_a;
    model_ready_a = 1'b1;
    for (lane = 0; lane < 4; lane = lane + 1)
      covered[lane * 4 + (clk ? 0 : 2) + d[lane]] = 1'b1;

    #(CHECK_AFTER);
    for (lane = 0; lane < 4; lane = lane + 1) begin
      check("register A", lane, register_a[lane], model_a[lane]);
      check("register B", lane, register_b[lane], model_b[lane]);
      check("q", lane, q[lane], model_b[lane]);
    end
    check("ready_reg_a", -1, ready_a, model_ready_a);
    check("ready_reg_b", -1, ready_b, model_ready_b);
    check("ready", -1, ready, model_ready_b);

    #(DATA_AFTER - CHECK_AFTER);
    d = $random(seed);

    if (edges == EDGES) begin
      missing = 0;
      for (lane = 0; lane < 4; lane = lane + 1)
        for (value = 0; value < 4; value = value + 1)
          if (!covered[lane * 4 + value]) begin
            missing = missing + 1;
            $display("pipeline_tb: lane %0d never took %0d on a %0s edge",
                     lane, value % 2, value < 2 ? "rising" : "falling");
          end
      failed = failed + missing;
      $display("pipeline_tb: %0d edges, %0d checks skipped before the pipeline filled", edges, skipped);
      $display("pipeline_tb: clk to q and ready %0.3f to %0.3f ns", output_min, output_max);
      $display("%0d passed, %0d failed", passed, failed);
      $finish;
    end
  end

  // clock-to-output delays, for the log
  always @(q or ready)
    if (edge_time >= 0.0 && $realtime > edge_time) begin
      if ($realtime - edge_time < output_min) output_min = $realtime - edge_time;
      if ($realtime - edge_time > output_max) output_max = $realtime - edge_time;
    end

endmodule
