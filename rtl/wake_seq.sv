// Wake-up sequencer that enables the mixer bias, shorts the IF outputs and raises READY.

module wake_seq (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic load_en,
    output logic if_short,
    output logic ready
);

  localparam int LoadDelay = 4;     // clocks from bias_en to load_en
  localparam int ShortLength = 48;  // clocks with the IF outputs shorted
  localparam int ReadyCount = LoadDelay + ShortLength;

  logic       gated_clock;
  logic       pd_released;
  logic [5:0] count;

  // CLOCK GATE
  // The enable latch is transparent only while the clock is low, so a PD
  // edge never cuts a clock pulse short. The registers need no clock in
  // power-down because PD resets them directly. PD also holds the gate's
  // own clock input high, so the gate cell's clock nodes stay still and draw
  // nothing from DVDD while the 40 MHz clock runs in power-down.
  clock_gate gate (
      .clk        (clk | pd),
      .enable     (!pd),
      .gated_clock(gated_clock)
  );

  // PD RELEASE
  // The second synchroniser stage is bias_en itself, which keeps the
  // worst-case delay from PD falling to two clocks.
  always_ff @(posedge gated_clock or posedge pd)
    if (pd) begin
      pd_released <= 1'b0;
      bias_en     <= 1'b0;
    end else begin
      pd_released <= 1'b1;
      bias_en     <= pd_released;
    end

  // SEQUENCE
  // These registers hold their state until bias_en is high, so the
  // asynchronous release of PD never meets a changing input here.
  always_ff @(posedge gated_clock or posedge pd)
    if (pd) begin
      count    <= '0;
      load_en  <= 1'b0;
      if_short <= 1'b0;
      ready    <= 1'b0;
    end else if (bias_en && !ready) begin
      count <= count + 1'b1;

      if (count == 6'(LoadDelay - 1)) begin
        load_en  <= 1'b1;
        if_short <= 1'b1;
      end

      if (count == 6'(ReadyCount - 1)) begin
        if_short <= 1'b0;
        ready    <= 1'b1;
      end
    end

endmodule
