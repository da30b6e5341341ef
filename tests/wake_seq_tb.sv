// Self-checking testbench of the wake-up sequencer.
`timescale 1ns / 1ps

module wake_seq_tb;

  localparam realtime Period = 25.0;        // 40 MHz clock
  localparam realtime BiasLimit = 75.0;     // PD fall to bias_en
  localparam realtime ReadyLimit = 1400.0;  // PD fall to ready
  localparam int LoadDelay = 4;
  localparam int ShortLength = 48;
  localparam int RunClocks = 70;

  logic clk = 1'b1;
  logic clock_running = 1'b0;
  logic pd;
  logic bias_en, load_en, if_short, ready;

  int passed = 0;
  int failed = 0;

  wake_seq dut (.*);

  always #(Period / 2) if (clock_running) clk = !clk;

  // EDGE RECORDS
  bit      recording = 1'b0;
  realtime pd_fall;
  realtime bias_rise, load_rise, short_rise, short_fall, ready_rise;
  int      bias_changes, load_changes, short_changes, ready_changes;
  int      gated_changes;

  always @(dut.gated_clock) gated_changes++;

  always @(bias_en)
    if (recording) begin
      bias_changes++;
      if (bias_en === 1'b1) bias_rise = $realtime;
    end

  always @(load_en)
    if (recording) begin
      load_changes++;
      if (load_en === 1'b1) load_rise = $realtime;
    end

  always @(if_short)
    if (recording) begin
      short_changes++;
      if (if_short === 1'b1) short_rise = $realtime;
      else short_fall = $realtime;
    end

  always @(ready)
    if (recording) begin
      ready_changes++;
      if (ready === 1'b1) ready_rise = $realtime;
    end

  // UNKNOWN AND CLOCK-GATE MONITORS
  bit reset_done = 1'b0;
  int unknown_events = 0;
  int gated_edges_in_pd = 0;
  int clock_edges_in_pd = 0;

  // Icarus 13 returns 1 from $isunknown on a concatenation of known
  // scalars, so the reduction XOR is tested for X instead.
  always @(clk or pd or bias_en or load_en or if_short or ready)
    if (reset_done && (^{bias_en, load_en, if_short, ready}) === 1'bx) unknown_events++;

  always @(posedge dut.gated_clock)
    if (pd) gated_edges_in_pd++;

  always @(posedge clk)
    if (pd) clock_edges_in_pd++;

  // CHECKS
  function automatic void check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t", name, $realtime);
    end
  endfunction

  function automatic bit same_time(input realtime a, input realtime b);
    return (a - b < 0.001) && (b - a < 0.001);
  endfunction

  function automatic void check_all_low(input string name);
    check({bias_en, load_en, if_short, ready} === 4'b0000, {name, ": outputs low"});
  endfunction

  function automatic void check_sequence(input string name, input realtime offset);
    check(bias_changes == 1 && load_changes == 1 && short_changes == 2 && ready_changes == 1,
          {name, ": one edge per output, two on if_short"});
    check(bias_rise > pd_fall && bias_rise - pd_fall <= BiasLimit, {name, ": bias_en delay"});
    check(same_time(bias_rise - pd_fall, 2 * Period - offset), {name, ": bias_en on second edge"});
    check(same_time(load_rise - bias_rise, LoadDelay * Period), {name, ": load_en after bias_en"});
    check(same_time(short_rise, load_rise), {name, ": if_short with load_en"});
    check(same_time(short_fall - short_rise, ShortLength * Period), {name, ": if_short length"});
    check(same_time(ready_rise, short_fall), {name, ": ready with if_short release"});
    check(ready_rise - pd_fall <= ReadyLimit, {name, ": ready delay"});
    check({bias_en, load_en, if_short, ready} === 4'b1101, {name, ": final state"});
  endfunction

  // PD PULSE AND WAKE-UP
  // PD rises at the given offset after a clock edge, stays high for the
  // given width, and the wake-up that follows is checked in full.
  task automatic pulse_and_wake(input realtime offset, input realtime width, input string name);
    @(posedge clk);
    #(offset);
    pd = 1'b1;
    #0.001;
    check_all_low({name, ", at PD rise"});
    #(width - 0.001);

    recording = 1'b0;
    bias_changes = 0;
    load_changes = 0;
    short_changes = 0;
    ready_changes = 0;
    recording = 1'b1;
    pd = 1'b0;
    pd_fall = $realtime;
    repeat (RunClocks) @(posedge clk);
    #1;
    recording = 1'b0;
    check_sequence(name, offset + width - Period * $floor((offset + width) / Period));
  endtask

  // Releases PD and raises it again after the given number of clocks.
  task automatic interrupt(input realtime offset, input int clocks);
    @(posedge clk);
    #(offset);
    pd = 1'b0;
    repeat (clocks) @(posedge clk);
  endtask

  initial begin
    // Reset with the clock stopped high, from unknown register contents
    pd = 1'b1;
    #20;
    check_all_low("reset without clock");
    reset_done = 1'b1;

    // Power-down with the clock running
    clock_running = 1'b1;
    gated_changes = 0;
    repeat (10) @(posedge clk);
    #1;
    check_all_low("power-down with clock");
    check(gated_changes == 0, "gated clock still in power-down");

    // Release at several clock phases
    pulse_and_wake(0.5, 40.0, "release 0.5 ns after edge");
    pulse_and_wake(5.0, 100.0, "release 5 ns after edge");
    pulse_and_wake(13.0, 60.0, "release 13 ns after edge");
    pulse_and_wake(20.0, 200.0, "release 20 ns after edge");
    pulse_and_wake(24.5, 50.0, "release 24.5 ns after edge");

    // Restart from every stage
    interrupt(3.0, 1);
    pulse_and_wake(8.0, 30.0, "restart before bias_en");
    interrupt(3.0, 3);
    pulse_and_wake(8.0, 30.0, "restart before load_en");
    interrupt(3.0, 30);
    pulse_and_wake(8.0, 30.0, "restart during if_short");

    // PD glitches shorter than a clock
    interrupt(3.0, 4);
    pulse_and_wake(2.0, 6.0, "glitch before load_en");
    interrupt(3.0, 40);
    pulse_and_wake(15.0, 8.0, "glitch during if_short");
    pulse_and_wake(10.0, 3.0, "glitch after ready");

    // Ready holds with PD low
    repeat (200) @(posedge clk);
    #1;
    check({bias_en, load_en, if_short, ready} === 4'b1101, "ready holds");

    // Power-down at the end
    pd = 1'b1;
    #0.001;
    check_all_low("final power-down");
    repeat (20) @(posedge clk);

    check(unknown_events == 0, "no unknown output after reset");
    check(clock_edges_in_pd > 20 && gated_edges_in_pd == 0, "clock gated in power-down");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
