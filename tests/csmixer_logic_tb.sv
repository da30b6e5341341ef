// Self-checking testbench of the wake-up sequence through the real-number model.
`timescale 1ps / 1fs

module csmixer_logic_tb;

  localparam real     Pi = 3.141592653589793;
  localparam realtime ClockHalf = 12500.0;       // 40 MHz
  localparam realtime ClockPeriod = 2.0 * ClockHalf;
  localparam realtime Tick = 0.001;              // one time step of the simulator

  // RF at the pins for -30 dBm available from the 100 ohm source: 28.3 mV peak
  // EMF, of which the matched pins see half.
  localparam real     RfFrequency = 2.40e9;
  localparam real     RfPeak = 14.15e-3;         // V, differential
  localparam realtime LoHalf = 210.084;          // 2.38 GHz square
  localparam real     LoAmplitude = 0.1;         // V, -10 dBm into 100 ohm
  localparam real     IfFrequency = RfFrequency - 1.0 / (2.0 * LoHalf * 1e-12);
  localparam realtime IfPeriod = 50000.0;        // one period of the 20 MHz IF

  // WAKE-UP TIMING
  // Counted in rising CLK edges after PD falls. bias_en rises on the second
  // edge, load_en and if_short on the sixth, and if_short falls with READY
  // rising on the 54th, 52 clocks after bias_en.
  localparam int BiasEdge = 2;
  localparam int LoadDelay = 4;
  localparam int ShortLength = 48;
  localparam int ReadyEdge = BiasEdge + LoadDelay + ShortLength;
  localparam int RunEdges = ReadyEdge + 2;

  // WAKE-UP FIGURES
  // The final values come from three windows 200 ns apart, the last ending
  // 1.05 us after READY, and are extrapolated where they still move.
  localparam realtime CheckEnd = 2.0e6;          // after PD falls
  localparam realtime WindowSpacing = 200000.0;
  localparam real     GainError = 1.0;           // dB
  localparam real     ModeError = 20e-3;         // V
  localparam real     GainSettled = 0.05;        // dB
  localparam real     ModeSettled = 0.5e-3;      // V
  localparam real     SettlingRatio = 0.9;       // largest ratio of the steps, a time constant of 1.9 us

  // The model's output common mode decays with its wake-up time constant, so
  // the power-down outputs are judged ten time constants after PD rises.
  localparam real     DownConstants = 10.0;
  localparam real     DownLevel = 1e-3;          // V
  localparam realtime ClockStop = 100000.0;

  real  rf = 0.0, lo = LoAmplitude, ifp, ifn;
  logic pd, clk = 1'b0;
  logic ready;

  csmixer_model dut (.*);

  wire bias_en = dut.sequencer.bias_en;
  wire load_en = dut.sequencer.load_en;
  wire if_short = dut.sequencer.if_short;

  int failures = 0;

  function automatic void check(input bit condition, input string name);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.3f ns", name, $realtime / 1000.0);
    end
  endfunction

  // CLOCK
  // The clock toggles on a fixed grid, so stopping and restarting it never
  // gives a short pulse.
  bit clock_running = 1'b1;

  always #(ClockHalf) if (clock_running) clk = !clk;

  // LO AND RF
  bit rf_on = 1'b0;

  always #(LoHalf) lo = -lo;

  always begin
    wait (rf_on);
    while (rf_on) begin
      rf = RfPeak * $sin(2.0 * Pi * RfFrequency * $realtime * 1e-12);
      #1;
    end
    rf = 0.0;
  end

  // EDGE RECORDS
  int      edge_count;
  realtime edge_time, pd_rise_time;
  int      bias_rise_edge, load_rise_edge, short_rise_edge, short_fall_edge, ready_rise_edge;
  int      bias_changes, load_changes, short_changes, ready_changes;
  int      off_edge_changes;
  realtime bias_fall_time, load_fall_time, short_fall_time, ready_fall_time;

  always @(posedge clk) begin
    edge_count++;
    edge_time = $realtime;
  end

  always @(negedge pd) begin
    edge_count = 0;
    bias_changes = 0;
    load_changes = 0;
    short_changes = 0;
    ready_changes = 0;
    off_edge_changes = 0;
    bias_rise_edge = -1;
    load_rise_edge = -1;
    short_rise_edge = -1;
    short_fall_edge = -1;
    ready_rise_edge = -1;
  end

  always @(posedge pd) pd_rise_time = $realtime;

  // Every change while PD is low must fall on a clock edge.
  function automatic void note_change();
    if (pd === 1'b0 && $realtime != edge_time) off_edge_changes++;
  endfunction

  always @(bias_en) begin
    note_change();
    bias_changes++;
    if (bias_en === 1'b1) bias_rise_edge = edge_count;
    else bias_fall_time = $realtime;
  end

  always @(load_en) begin
    note_change();
    load_changes++;
    if (load_en === 1'b1) load_rise_edge = edge_count;
    else load_fall_time = $realtime;
  end

  always @(if_short) begin
    note_change();
    short_changes++;
    if (if_short === 1'b1) short_rise_edge = edge_count;
    else begin
      short_fall_edge = edge_count;
      short_fall_time = $realtime;
    end
  end

  always @(ready) begin
    note_change();
    ready_changes++;
    if (ready === 1'b1) ready_rise_edge = edge_count;
    else ready_fall_time = $realtime;
  end

  // PARTIAL STATES
  // Judged one time step after any change, once the sequencer has settled.
  bit      monitoring = 1'b0;
  int      short_clocks;

  always @(bias_en or load_en or if_short or ready or pd) begin
    #(Tick);
    if (monitoring) begin
      check(!load_en || bias_en, "load_en without bias_en");
      check(!if_short || load_en, "if_short without load_en");
      check(!ready || (bias_en && load_en && !if_short), "READY without bias_en and load_en, or with if_short");
      check(pd !== 1'b1 || {bias_en, load_en, if_short, ready} === 4'b0000, "an output high with PD high");
    end
  end

  always @(posedge if_short) short_clocks = 0;

  always @(posedge clk) if (if_short) short_clocks++;

  // if_short and READY change in one time step, so the check waits for both.
  always @(posedge ready) begin
    realtime rise_time;

    rise_time = $realtime;
    #(Tick);
    if (monitoring)
      check(short_clocks == ShortLength && short_fall_time == rise_time, "READY without the full SHORT");
  end

  // MEASUREMENTS
  // A running Fourier sum of ifp - ifn at the IF over whole IF periods, and the
  // mean common mode, on the model's own 1 ps step.
  task automatic measure(input realtime length, output real gain_db, output real mode);
    real real_sum = 0.0, imaginary_sum = 0.0, mode_sum = 0.0, phase, difference;
    int  samples;

    samples = int'(length);
    for (int index = 0; index < samples; index++) begin
      #1;
      phase = 2.0 * Pi * IfFrequency * $realtime * 1e-12;
      difference = ifp - ifn;
      real_sum += difference * $cos(phase);
      imaginary_sum += difference * $sin(phase);
      mode_sum += (ifp + ifn) / 2.0;
    end

    gain_db = 20.0 * $log10(2.0 * $sqrt(real_sum ** 2 + imaginary_sum ** 2) / samples / RfPeak);
    mode = mode_sum / samples;
  endtask

  // Settled value from three equally spaced samples of a decaying response.
  // Where the last step is within the given size the last sample stands,
  // otherwise the limit comes from Aitken's extrapolation, which needs steps
  // that shrink geometrically and fast enough to be told from a drift.
  task automatic final_value(input real first, input real second, input real third, input real settled,
                            input string name, output real limit);
    real ratio;

    limit = third;
    if (third - second <= settled && second - third <= settled) return;
    ratio = second == first ? 0.0 : (third - second) / (second - first);
    check(ratio > 0.0 && ratio < SettlingRatio, {name, " settling"});
    if (ratio > 0.0 && ratio < SettlingRatio) limit = third + (third - second) * ratio / (1.0 - ratio);
  endtask

  // STEPS
  task automatic at_phase(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic run_edges(input int count);
    repeat (count) @(posedge clk);
    #(Tick);
  endtask

  function automatic void check_down(input string name);
    check({bias_en, load_en, if_short, ready} === 4'b0000, {name, ": every output low"});
  endfunction

  // The state that the sequence must have reached after a given number of
  // clock edges since PD fell.
  function automatic logic [3:0] expected_state(input int edges);
    return {edges >= BiasEdge, edges >= BiasEdge + LoadDelay,
            edges >= BiasEdge + LoadDelay && edges < ReadyEdge, edges >= ReadyEdge};
  endfunction

  function automatic void check_progress(input string name);
    check({bias_en, load_en, if_short, ready} === expected_state(edge_count), {name, ": state so far"});
    check(off_edge_changes == 0, {name, ": every change so far on a clock edge"});
  endfunction

  function automatic void check_sequence(input string name);
    check(bias_rise_edge >= 1 && bias_rise_edge <= BiasEdge, {name, ": bias_en within 2 clocks"});
    check(load_rise_edge == bias_rise_edge + LoadDelay, {name, ": load_en 4 clocks after bias_en"});
    check(short_rise_edge == load_rise_edge, {name, ": if_short with load_en"});
    check(short_fall_edge == short_rise_edge + ShortLength, {name, ": if_short for 48 clocks"});
    check(ready_rise_edge == short_fall_edge, {name, ": READY on the edge that releases if_short"});
    check(ready_rise_edge == ReadyEdge, {name, ": READY on the 54th clock edge"});
    check(bias_changes == 1 && load_changes == 1 && short_changes == 2 && ready_changes == 1,
          {name, ": one edge on each output, two on if_short"});
    check(off_edge_changes == 0, {name, ": every change on a clock edge"});
    check({bias_en, load_en, if_short, ready} === 4'b1101, {name, ": final state"});
  endfunction

  // PD falls now, and the sequence is checked once it has had time to end.
  task automatic wake_and_check(input string name);
    pd = 1'b0;
    run_edges(RunEdges);
    check_sequence(name);
  endtask

  // PD rises now, and every output that was high must fall in this time step.
  task automatic raise_pd(input string name);
    logic [3:0] awake;

    awake = {bias_en, load_en, if_short, ready};
    pd = 1'b1;
    #(Tick);
    check_down(name);
    check(!awake[3] || bias_fall_time == pd_rise_time, {name, ": bias_en falls with PD"});
    check(!awake[2] || load_fall_time == pd_rise_time, {name, ": load_en falls with PD"});
    check(!awake[1] || short_fall_time == pd_rise_time, {name, ": if_short falls with PD"});
    check(!awake[0] || ready_fall_time == pd_rise_time, {name, ": READY falls with PD"});
  endtask

  task automatic raise_pd_and_wait(input string name);
    check(ifp > DownLevel && ifn > DownLevel, {name, ": IF outputs awake before PD rises"});
    raise_pd(name);
    #(DownConstants * dut.wake_tau * 1e12);
    check(ifp < DownLevel && ifp > -DownLevel && ifn < DownLevel && ifn > -DownLevel,
          {name, ": IF outputs at 0 V"});
  endtask

  // A PD pulse shorter than a clock while the macro wakes or is awake, after
  // which the sequence must start again from the pulse's falling edge.
  task automatic high_glitch(input int clock_edge, input realtime offset, input realtime width, input string name);
    run_edges(clock_edge - 1);
    at_phase(offset);
    check_progress(name);
    raise_pd(name);
    #(width - Tick);
    pd = 1'b0;
  endtask

  // A PD pulse low for less than a clock in power-down, which must leave the
  // macro down.
  task automatic low_glitch(input realtime offset, input realtime width, input string name);
    at_phase(offset);
    pd = 1'b0;
    #(width);
    pd = 1'b1;
    run_edges(4);
    check_down(name);
  endtask

  task automatic stop_clock(input string name, input logic level);
    logic [3:0] held;
    int count_held;

    clock_running = 1'b0;
    held = {bias_en, load_en, if_short, ready};
    count_held = dut.sequencer.count;
    #(ClockStop);
    check(clk === level, {name, ": clock held"});
    check({bias_en, load_en, if_short, ready} === held && dut.sequencer.count == count_held,
          {name, ": nothing advances"});
    clock_running = 1'b1;
  endtask

  // SCENARIOS
  initial begin
    real gains[3], modes[3], gain_final, mode_final;

    // POWER-DOWN
    pd = 1'b1;
    run_edges(10);
    check_down("power-down");
    check(ifp == 0.0 && ifn == 0.0, "power-down: IF outputs at 0 V");
    monitoring = 1'b1;

    // WAKE-UP WITH RF
    at_phase(7000.0);
    pd = 1'b0;
    rf_on = 1'b1;
    #(CheckEnd - IfPeriod);
    for (int index = 0; index < 3; index++) begin
      if (index > 0) #(WindowSpacing - IfPeriod);
      measure(IfPeriod, gains[index], modes[index]);
    end
    rf_on = 1'b0;
    check_sequence("first wake-up");
    check(gains[2] > 0.0, "IF present after the wake-up");
    final_value(gains[0], gains[1], gains[2], GainSettled, "gain", gain_final);
    final_value(modes[0], modes[1], modes[2], ModeSettled, "common mode", mode_final);
    check(gains[0] - gain_final < GainError && gain_final - gains[0] < GainError,
          "gain within 1 dB of its final value 2 us after PD falls");
    check(modes[0] - mode_final < ModeError && mode_final - modes[0] < ModeError,
          "common mode within 20 mV of its final value 2 us after PD falls");
    if ($test$plusargs("figures"))
      $display("gain %.4f, %.4f, %.4f dB, final %.4f dB; common mode %.6f, %.6f, %.6f V, final %.6f V",
               gains[0], gains[1], gains[2], gain_final, modes[0], modes[1], modes[2], mode_final);

    // PD RAISED AFTER READY
    at_phase(3000.0);
    raise_pd("PD raised after READY");

    // PD GLITCHES IN POWER-DOWN
    low_glitch(2000.0, 5000.0, "PD low for 5 ns with CLK high");
    low_glitch(13000.0, 9000.0, "PD low for 9 ns with CLK low");
    low_glitch(20000.0, 10000.0, "PD low for 10 ns across a rising edge");
    low_glitch(8000.0, 24000.0, "PD low for 24 ns across a falling and a rising edge");
    low_glitch(24990.0, 20.0, "PD low for 20 ps across a rising edge");

    // PD RAISED MID-WAKE
    at_phase(11000.0);
    pd = 1'b0;
    run_edges(30);
    at_phase(9000.0);
    check_progress("PD raised during SHORT");
    raise_pd_and_wait("PD raised during SHORT");
    at_phase(16000.0);
    wake_and_check("wake-up after PD raised during SHORT");

    // CLOCK STOPPED DURING THE WAKE-UP
    // once low with PD falling in the stop, once high before load_en, once low during SHORT
    at_phase(5000.0);
    raise_pd("PD raised before the clock stops");
    run_edges(2);
    at_phase(ClockHalf + 1000.0);
    clock_running = 1'b0;
    #(3000.0);
    pd = 1'b0;
    #(ClockStop);
    check_down("PD fallen with the clock stopped");
    check(edge_count == 0 && dut.sequencer.pd_released === 1'b0, "PD fallen with the clock stopped: nothing advances");
    clock_running = 1'b1;
    run_edges(3);
    #(1000.0);
    stop_clock("clock stopped high before load_en", 1'b1);
    run_edges(27);
    #(ClockHalf + 1000.0);
    stop_clock("clock stopped low during SHORT", 1'b0);
    run_edges(RunEdges - 30);
    check_sequence("wake-up with the clock stopped three times");

    // PD GLITCHES DURING THE WAKE-UP
    // Each glitch restarts the sequence, and the next glitch comes during the restart.
    high_glitch(1, 13000.0, 3000.0, "PD high for 3 ns after READY");
    high_glitch(4, 3000.0, 8000.0, "PD high for 8 ns before load_en");
    high_glitch(20, 20000.0, 10000.0, "PD high for 10 ns across a rising edge during SHORT");
    high_glitch(1, 24990.0, 20.0, "PD high for 20 ps across the bias_en edge");
    run_edges(RunEdges);
    check_sequence("wake-up after the PD glitches");

    monitoring = 1'b0;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
