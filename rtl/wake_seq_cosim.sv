// Wake-up sequencer with one input and one output vector for d_cosim.

// d_cosim connects the most significant bit first, so the instance lists
// its nodes as [pd clk] and [bias_en load_en if_short ready].
module wake_seq_cosim (
    input  logic [1:0] pins_in,   // pd, clk
    output logic [3:0] pins_out   // bias_en, load_en, if_short, ready
);

  wake_seq sequencer (
      .clk     (pins_in[0]),
      .pd      (pins_in[1]),
      .bias_en (pins_out[3]),
      .load_en (pins_out[2]),
      .if_short(pins_out[1]),
      .ready   (pins_out[0])
  );

endmodule
