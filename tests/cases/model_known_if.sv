// Stand-in for the real-number model whose IF gain and common mode are set by plusargs.
`timescale 1ps / 1fs

module csmixer_model #(
    parameter string PARAM_FILE = ""
) (
    input  real  rf,
    input  real  lo,
    output real  ifp,
    output real  ifn,
    input  logic pd,
    input  logic clk,
    output logic ready
);

  localparam real     Pi = 3.141592653589793;
  localparam real     RfPeak = 14.15e-3;
  localparam realtime Step = 10.0;

  logic bias_en, load_en, if_short;

  wake_seq sequencer (
      .clk,
      .pd,
      .bias_en,
      .load_en,
      .if_short,
      .ready
  );

  // The bench reads the wake-up time constant of the model.
  real wake_tau = 30e-9;

  // CASE
  // The plusargs set the settled gain (gain_db), the distance from the settled
  // gain and common mode at bias_en (gain_step_db, mode_step_v), which decays
  // with tau_ns, a drift that never settles (mode_slope_v_per_us) and the IF
  // (if_mhz).
  real gain_db = 17.0, gain_step_db = 0.0;
  real mode_v = 1.8, mode_step_v = 0.0, mode_slope = 0.0;
  real tau_ns = 30.0, if_mhz = 20.0;
  bit  no_if;

  initial begin
    void'($value$plusargs("gain_db=%f", gain_db));
    void'($value$plusargs("gain_step_db=%f", gain_step_db));
    void'($value$plusargs("mode_step_v=%f", mode_step_v));
    void'($value$plusargs("mode_slope_v_per_us=%f", mode_slope));
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("if_mhz=%f", if_mhz));
    no_if = $test$plusargs("no_if");
  end

  // OUTPUTS
  realtime bias_time;
  real     since, decay, amplitude, mode;

  always @(posedge bias_en) bias_time = $realtime;

  initial begin
    ifp = 0.0;
    ifn = 0.0;
    forever begin
      #(Step);
      if (bias_en !== 1'b1) begin
        ifp = 0.0;
        ifn = 0.0;
      end else begin
        since = ($realtime - bias_time) * 1e-12;
        decay = $exp(-since / (tau_ns * 1e-9));
        mode = mode_v - mode_step_v * decay + mode_slope * since * 1e6;
        amplitude = no_if || !load_en ? 0.0 : RfPeak * 10.0 ** ((gain_db + gain_step_db * decay) / 20.0);
        if (if_short) amplitude = 0.01 * amplitude;
        amplitude = amplitude * $cos(2.0 * Pi * if_mhz * 1e6 * $realtime * 1e-12);
        ifp = mode + amplitude / 2.0;
        ifn = mode - amplitude / 2.0;
      end
    end
  end

endmodule
