// Reset test of the sequencer: no output may be unknown once reset is applied.

`timescale 1ns / 1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        en;
  logic        dvdd_ok;
  logic        bias_ok;
  logic [9:0]  code;
  logic [9:0]  code_q;
  logic        bias_en;
  logic        buf_en;
  logic        ready;
  logic        trackb;
  logic [13:0] outputs;
  logic        watching = 1'b0;
  int          unknown = 0;

  sequencer dut (.*);

  assign outputs = {code_q, bias_en, buf_en, ready, trackb};

  always #25 clk = ~clk;

  task automatic check(input string when);
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t", i, when, $time);
      end
    end
  endtask

  // OUTPUT MONITOR
  // Every change of an output after the first reset is checked, so an output
  // that goes unknown between the stimulus steps is counted too.
  always @(outputs) begin
    if (watching) check("on a change");
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // POWER-ON RESET WITH EN HIGH
    en      = 1'b1;
    dvdd_ok = 1'b0;
    bias_ok = 1'bx;
    code    = 10'bx;
    #1 check("with dvdd_ok low");
    watching = 1'b1;
    #200;

    // EN LOW
    dvdd_ok = 1'b1;
    en      = 1'b0;

    // RELEASE AND WAKE
    #1 bias_ok = 1'b0;
    code    = 10'd1023;
    #100 en = 1'b1;
    #300 bias_ok = 1'b1;
    repeat (60) @(posedge clk);
    #1 check("after wake-up");
    if (!ready) begin
      unknown++;
      $display("ready did not rise after wake-up");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
