// Real-number model of the current-steering downconversion mixer macro.
`timescale 1ps / 1fs

module csmixer_model #(
    parameter string   PARAM_FILE = "model/params/typical.txt",
    parameter realtime Step = 1.0  // ps, under a fifth of the LO edge time
) (
    input  real  rf,     // differential RF pin voltage
    input  real  lo,     // differential LO voltage
    output real  ifp,
    output real  ifn,
    input  logic pd,
    input  logic clk,
    output logic ready
);

  // PARAMETERS
  real gm;              // S
  real gm3;             // S/V^2
  real limit_current;   // A, differential
  real efficiency;      // against an ideal square commutation
  real load_ohm;
  real load_farad;
  real ota_gain;
  real ota_bandwidth;   // Hz
  real output_cm;       // V
  real wake_tau;        // s
  real short_ratio;

  // A plusarg names another parameter file, so one compiled bench serves every corner.
  task automatic read_parameters();
    string path, line, name;
    real   value;
    int    fd, found;

    path = PARAM_FILE;
    void'($value$plusargs("params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "csmixer_model: cannot open parameter file %s", path);

    found = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "csmixer_model: unreadable line in %s: %s", path, line);
      if      (name == "gm_s")                 gm = value;
      else if (name == "gm3_s_per_v2")         gm3 = value;
      else if (name == "limit_current_a")      limit_current = value;
      else if (name == "switching_efficiency") efficiency = value;
      else if (name == "load_ohm")             load_ohm = value;
      else if (name == "load_farad")           load_farad = value;
      else if (name == "ota_gain")             ota_gain = value;
      else if (name == "ota_bandwidth_hz")     ota_bandwidth = value;
      else if (name == "output_cm_v")          output_cm = value;
      else if (name == "wake_tau_s")           wake_tau = value;
      else if (name == "short_ratio")          short_ratio = value;
      else $fatal(1, "csmixer_model: unknown parameter %s in %s", name, path);
      found++;
    end
    $fclose(fd);

    if (found != 11) $fatal(1, "csmixer_model: %s holds %0d of 11 parameters", path, found);
    if (gm <= 0 || limit_current <= 0 || load_ohm <= 0 || load_farad <= 0 || ota_bandwidth <= 0 || wake_tau <= 0)
      $fatal(1, "csmixer_model: a parameter in %s that must be positive is not", path);
  endtask

  // SEQUENCER
  logic bias_en, load_en, if_short;

  wake_seq sequencer (
      .clk,
      .pd,
      .bias_en,
      .load_en,
      .if_short,
      .ready
  );

  // SIGNAL PATH
  real drive;           // pin voltage seen by the cubic
  real rf_current;      // into the quad emitters
  real quad_signal;     // after the soft limit
  real if_current;      // at the collectors
  real collector;       // differential collector voltage
  real amplified;       // IF amplifier output before the short
  real differential;
  real common_mode;
  real enabled;         // share of the tail and bleed current, 0 to 1

  // one-step decay factors
  real load_decay, ota_decay, wake_decay;
  real turning;         // V, where a compressing cubic peaks

  function automatic real clip(input real value, input real limit);
    return value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  initial begin
    read_parameters();
    load_decay = $exp(-Step * 1e-12 / (load_ohm * load_farad));
    ota_decay  = $exp(-Step * 1e-12 * 2.0 * 3.141592653589793 * ota_bandwidth);
    wake_decay = $exp(-Step * 1e-12 / wake_tau);
    turning    = gm3 < 0.0 ? $sqrt(gm / (-3.0 * gm3)) : 1.0e9;

    collector   = 0.0;
    amplified   = 0.0;
    common_mode = 0.0;
    enabled     = 0.0;

    forever begin
      #(Step);

      // TRANSCONDUCTOR
      // The drive is held at the cubic's turning point so the current never falls as the RF rises.
      drive      = clip(rf, turning);
      rf_current = gm * drive + gm3 * drive ** 3;

      // QUAD
      // Rapp limit of smoothness 4. The bleed cascode gives up current as the quad-emitter
      // node rises, so the limit lies above twice the standing quad current and is fitted to
      // the transistors' gain at -10 dBm. Its first term is of ninth order, so gm3 alone
      // still sets the IM3 at -30 dBm.
      quad_signal = rf_current / (1.0 + (rf_current / limit_current) ** 8) ** 0.125;
      if_current  = enabled * efficiency * (lo >= 0.0 ? quad_signal : -quad_signal);

      // LOAD AND IF FILTER
      collector = load_decay * collector + (1.0 - load_decay) * load_ohm * if_current;

      // IF AMPLIFIER
      amplified    = ota_decay * amplified + (1.0 - ota_decay) * ota_gain * collector;
      differential = if_short ? short_ratio * amplified : amplified;

      // WAKE-UP
      // The amplifier and its common mode start at bias_en, the tail and bleed at load_en.
      common_mode = wake_decay * common_mode + (1.0 - wake_decay) * (bias_en ? output_cm : 0.0);
      enabled     = wake_decay * enabled + (1.0 - wake_decay) * (load_en ? 1.0 : 0.0);

      ifp = common_mode + differential / 2.0;
      ifn = common_mode - differential / 2.0;
    end
  end

endmodule
