// Tone testbench of the real-number mixer model, which writes the IF waveform after READY.
`timescale 1ps / 1fs

module model_tb;

  localparam real     Pi = 3.141592653589793;
  localparam realtime ClockHalf = 12500.0;    // 40 MHz
  localparam realtime PowerDown = 100000.0;
  localparam realtime RecordStart = 1700000.0;
  localparam realtime RecordStop = 2100000.0;
  localparam realtime RecordStep = 10.0;
  localparam real     LoFrequency = 2.38e9;
  localparam real     LoAmplitude = 0.1;      // V, -10 dBm square into 100 ohm

  real   rf_amp1 = 0.0, rf_freq1 = 2.4e9;
  real   rf_amp2 = 0.0, rf_freq2 = 2.405e9;
  string waves = "model_waves.txt";

  real  rf, lo, ifp, ifn;
  logic pd;
  logic clk = 1'b0;
  logic ready;

  csmixer_model dut (.*);

  // SOURCES
  always #(ClockHalf) clk = !clk;

  initial begin
    real seconds;

    void'($value$plusargs("rf_amp1=%f", rf_amp1));
    void'($value$plusargs("rf_freq1=%f", rf_freq1));
    void'($value$plusargs("rf_amp2=%f", rf_amp2));
    void'($value$plusargs("rf_freq2=%f", rf_freq2));
    void'($value$plusargs("waves=%s", waves));

    forever begin
      seconds = $realtime * 1e-12;
      rf = rf_amp1 * $cos(2.0 * Pi * rf_freq1 * seconds) + rf_amp2 * $cos(2.0 * Pi * rf_freq2 * seconds);
      lo = $sin(2.0 * Pi * LoFrequency * seconds) >= 0.0 ? LoAmplitude : -LoAmplitude;
      #1;
    end
  end

  // SEQUENCE AND RECORD
  initial begin
    int fd;

    // PD rises from unknown, so the sequencer's asynchronous reset sees an edge
    pd = 1'b1;
    #(PowerDown) pd = 1'b0;
    #(RecordStart - PowerDown);
    if (ready !== 1'b1) $fatal(1, "model_tb: READY not high at the start of the record");

    fd = $fopen(waves, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", waves);
    $fdisplay(fd, "time ifp ifn rf");
    while ($realtime <= RecordStop) begin
      $fdisplay(fd, "%.6e %.9e %.9e %.9e", $realtime * 1e-12, ifp, ifn, rf);
      #(RecordStep);
    end
    $fclose(fd);
    $finish;
  end

endmodule
