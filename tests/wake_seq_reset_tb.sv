// Reset test of the wake-up sequencer inside the real-number model, from unknown inputs.
`timescale 1ps / 1fs

module wake_seq_reset_tb;

  localparam realtime ClockHalf = 12500.0;  // 40 MHz
  localparam realtime Tick = 0.001;         // one time step of the simulator
  localparam int      WakeEdges = 60;       // READY comes on the 54th edge

  real  rf = 0.0, lo = 0.1, ifp, ifn;
  logic pd = 1'bx, clk = 1'bx;
  logic ready;

  csmixer_model dut (.*);

  // OUTPUT CHECK
  // Each output is tested on its own (Design notes, section Sequencer).
  bit reset_seen = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;

  function automatic void count_unknown(input logic value, input string name);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %s at %0.3f ns", name, $realtime / 1000.0);
    end
  endfunction

  function automatic void check_outputs();
    checks++;
    count_unknown(dut.sequencer.bias_en, "bias_en");
    count_unknown(dut.sequencer.load_en, "load_en");
    count_unknown(dut.sequencer.if_short, "if_short");
    count_unknown(dut.sequencer.ready, "wake_seq ready");
    count_unknown(ready, "READY");
  endfunction

  // Judged one time step after every input change from the first PD rise on.
  always @(pd or clk) begin
    if (pd === 1'b1) reset_seen = 1'b1;
    #(Tick);
    if (reset_seen) check_outputs();
  end

  // CLOCK
  bit clock_running = 1'b0;

  always #(ClockHalf) if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  initial begin
    // PD rises while the clock is still unknown
    #(30000.0);
    pd = 1'b1;
    #(50000.0);

    // clock starts from unknown under PD
    clock_running = 1'b1;
    repeat (10) @(posedge clk);

    // clock unknown again under PD
    clock_running = 1'b0;
    #(ClockHalf / 2);
    clk = 1'bx;
    #(50000.0);
    clock_running = 1'b1;
    repeat (4) @(posedge clk);

    // a whole wake-up, then PD again
    #(5000.0);
    pd = 1'b0;
    repeat (WakeEdges) @(posedge clk);
    #(7000.0);
    pd = 1'b1;
    repeat (4) @(posedge clk);
    #(Tick);

    if (checks < 100) $fatal(1, "wake_seq_reset_tb: only %0d checks ran", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
