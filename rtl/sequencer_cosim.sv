// Sequencer with packed ports for d_cosim, whose port list is one vector each way.

module sequencer_cosim (
    input  logic [13:0] inputs,  // {code[9:0], bias_ok, dvdd_ok, en, clk}
    output logic [13:0] outputs  // {code_q[9:0], trackb, ready, buf_en, bias_en}
);

  sequencer core (
      .clk    (inputs[0]),
      .en     (inputs[1]),
      .dvdd_ok(inputs[2]),
      .bias_ok(inputs[3]),
      .code   (inputs[13:4]),
      .code_q (outputs[13:4]),
      .trackb (outputs[3]),
      .ready  (outputs[2]),
      .buf_en (outputs[1]),
      .bias_en(outputs[0])
  );

endmodule
