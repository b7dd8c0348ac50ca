// Self-checking testbench of the sequencer.

`timescale 1ns / 1ps

module tb_sequencer;

  localparam time Period = 50;
  localparam time FirstEdge = 25;
  localparam time EnableBudget = 150;
  localparam int BufferCycles = 8;
  localparam int ReadyCycles = 36;
  localparam int HoldCycles = 4;
  localparam time Timeout = 40000;

  logic       clk;
  logic       en;
  logic       dvdd_ok;
  logic       bias_ok;
  logic [9:0] code;
  logic [9:0] code_q;
  logic       bias_en;
  logic       buf_en;
  logic       ready;
  logic       trackb;
  logic       track;  // switch closed

  int  failures;
  int  holds;
  time bias_en_rise;
  time buf_en_rise;
  time ready_rise;
  time buf_en_fall;
  time ready_fall;

  sequencer dut (
      .clk    (clk),
      .en     (en),
      .dvdd_ok(dvdd_ok),
      .bias_ok(bias_ok),
      .code   (code),
      .code_q (code_q),
      .bias_en(bias_en),
      .buf_en (buf_en),
      .ready  (ready),
      .trackb (trackb)
  );

  assign track = ~trackb;

  initial begin
    clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  // WATCHDOG
  // A missing edge would leave a wait hanging, so the run ends here instead.
  initial begin
    #Timeout;
    failures++;
    $display("FAIL at %t: sequence did not finish", $time);
    $display("failures = %0d", failures);
    $fatal(1, "sequencer testbench timed out");
  end

  // EDGE TIMES
  always @(posedge bias_en) bias_en_rise <= $time;
  always @(posedge buf_en) buf_en_rise <= $time;
  always @(posedge ready) ready_rise <= $time;
  always @(negedge buf_en) buf_en_fall <= $time;
  always @(negedge ready) ready_fall <= $time;

  // Stimulus changes are placed 10 ns after a clock edge, never on one.
  function automatic time next_edge(time moment);
    return ((moment - FirstEdge) / Period + 1) * Period + FirstEdge;
  endfunction

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  task automatic check_time(input time measured, input time expected, input string what);
    if (measured != expected) begin
      failures++;
      $display("FAIL at %t: %s at %0t, expected %0t", $time, what, measured, expected);
    end
  endtask

  task automatic check_cleared(input string what);
    check(!bias_en && !buf_en && !ready && track && code_q == 10'd0, what);
  endtask

  // OUTPUT SWITCH MONITOR
  // Read 1 ns after every edge. The switch opens on the edge that sees a new
  // code, the register loads on the next edge and on no other, and the switch
  // closes HoldCycles edges after the load. Outside READY it stays closed.
  int         edges_open;
  logic [9:0] code_before;
  logic [9:0] code_sampled;
  logic       track_before;
  logic       ready_before;

  initial begin
    edges_open = -1;
    forever begin
      @(posedge clk);
      code_before  = code_q;
      code_sampled = code;
      track_before = track;
      ready_before = ready;
      #1;
      if (!ready) begin
        check(track, "switch open without ready");
        edges_open = -1;
      end else if (track_before && !track) begin
        check(ready_before, "switch opened on the edge ready rose");
        check(code_sampled != code_before, "switch opened with no new code");
        check(code_q == code_before, "register loaded on the edge the switch opened");
        edges_open = 0;
      end else if (!track_before) begin
        edges_open++;
        if (edges_open == 1) begin
          check(code_q == code_sampled, "register did not load one edge after the switch opened");
          holds++;
        end else begin
          check(code_q == code_before, "register moved after its load with the switch open");
        end
        if (track) begin
          check(edges_open == HoldCycles + 1, $sformatf("switch closed %0d edges after it opened, expected %0d",
                                                        edges_open, HoldCycles + 1));
          edges_open = -1;
        end else begin
          check(edges_open <= HoldCycles, "switch still open after the hold");
        end
      end else if (ready_before) begin
        check(code_q == code_before, "register moved with the switch closed and ready high");
      end
    end
  end

  // A new code, then 10 ns past the edge that loads it, with the switch open.
  task automatic change_code_into_hold;
    repeat (2) @(posedge clk);
    #10 code = ~code;
    repeat (2) @(posedge clk);
    #10;
    check(!track, "switch not open for the code change");
  endtask

  // CODE HOLD WINDOW
  // From the buf_en edge up to and including the ready edge, code_q must keep
  // the code sampled on the buf_en edge, whatever the code input does.
  task automatic watch_hold_window;
    logic [9:0] held_code;
    @(posedge buf_en);
    #1 held_code = code_q;
    for (int cycle = 0; cycle < ReadyCycles; cycle++) begin
      @(posedge clk);
      #1;
      check(code_q == held_code, "code_q moved inside the hold window");
    end
    check(ready, "ready not high at the end of the hold window");
  endtask

  // CODE WALK
  // A new code 10 ns after every fourth edge, so changes land inside and
  // outside the hold window.
  task automatic walk_code(input int steps);
    for (int step = 0; step < steps; step++) begin
      repeat (4) @(posedge clk);
      #10 code = 10'($urandom);
    end
  endtask

  time enable_moment;
  time bias_ok_moment;
  time bias_ok_sync_edge;
  time expected_buf_en;
  time expected_ready;

  initial begin
    // POWER-UP WITH EN HIGH
    // Registers start from whatever +verilator+rand+reset gave them, and the
    // clock runs while dvdd_ok is low.
    $timeformat(-9, 0, " ns", 0);
    failures = 0;
    en      = 1'b1;
    dvdd_ok = 1'b0;
    bias_ok = 1'b0;
    code    = 10'd0;
    repeat (3) @(posedge clk);
    #10;
    check_cleared("outputs not cleared while dvdd_ok is low");

    // FIRST WAKE
    @(posedge clk);
    #10;
    enable_moment = $time;
    dvdd_ok = 1'b1;
    repeat (6) @(posedge clk);
    #10;
    check_time(bias_en_rise, next_edge(enable_moment) + Period, "bias_en after dvdd_ok");
    check(bias_en_rise - enable_moment <= EnableBudget, "enable synchroniser over budget");
    check(!buf_en && !ready, "buf_en or ready without bias_ok");

    code = 10'd1023;
    bias_ok_moment = $time;
    bias_ok = 1'b1;
    bias_ok_sync_edge = next_edge(bias_ok_moment) + Period;
    expected_buf_en = bias_ok_sync_edge + BufferCycles * Period;
    expected_ready = expected_buf_en + ReadyCycles * Period;

    fork
      watch_hold_window();
      walk_code(14);
    join
    repeat (2) @(posedge clk);
    #10;
    check_time(buf_en_rise, expected_buf_en, "buf_en after bias_ok");
    check_time(ready_rise, expected_ready, "ready after buf_en");

    // CODE CHANGES AFTER READY
    // The switch opens on the first edge after the change, code_q follows one
    // edge later, and the switch closes HoldCycles edges after that.
    code = 10'd341;
    @(posedge clk);
    #1;
    check(!track && code_q != 10'd341, "switch not open, or code_q loaded, on the first edge");
    @(posedge clk);
    #1;
    check(!track && code_q == 10'd341, "code_q not loaded on the second edge");
    repeat (HoldCycles) @(posedge clk);
    #1;
    check(track && code_q == 10'd341, "switch not closed after the hold");
    #9 code = 10'd682;
    walk_code(16);
    repeat (2 * HoldCycles) @(posedge clk);
    #10;
    check(track, "switch open with a steady code");
    check(holds >= 8, $sformatf("only %0d holds seen after ready", holds));

    // BIAS_OK FALLING
    #9;
    bias_ok_moment = $time;
    bias_ok = 1'b0;
    repeat (4) @(posedge clk);
    #10;
    check_time(ready_fall, next_edge(bias_ok_moment) + 2 * Period, "ready after bias_ok fell");
    check_time(buf_en_fall, next_edge(bias_ok_moment) + 2 * Period,
               "buf_en after bias_ok fell");
    check(bias_en, "bias_en dropped with bias_ok");

    // RESTART FROM BIAS_OK
    bias_ok_moment = $time;
    bias_ok = 1'b1;
    expected_buf_en = next_edge(bias_ok_moment) + Period + BufferCycles * Period;
    expected_ready = expected_buf_en + ReadyCycles * Period;
    fork
      watch_hold_window();
      walk_code(12);
    join
    repeat (2) @(posedge clk);
    #10;
    check_time(buf_en_rise, expected_buf_en, "buf_en after bias_ok returned");
    check_time(ready_rise, expected_ready, "ready after bias_ok returned");

    // EN LOW DURING A HOLD
    change_code_into_hold();
    en = 1'b0;
    #1;
    check_cleared("outputs not cleared at once by en low");
    repeat (3) @(posedge clk);
    #10;
    check_cleared("outputs left reset with en low");

    // WAKE WITH BIAS_OK ALREADY HIGH
    enable_moment = $time;
    en = 1'b1;
    expected_buf_en = next_edge(enable_moment) + 3 * Period + BufferCycles * Period;
    expected_ready = expected_buf_en + ReadyCycles * Period;
    fork
      watch_hold_window();
      walk_code(13);
    join
    repeat (2) @(posedge clk);
    #10;
    check_time(bias_en_rise, next_edge(enable_moment) + Period, "bias_en after en");
    check_time(buf_en_rise, expected_buf_en, "buf_en with bias_ok already high");
    check_time(ready_rise, expected_ready, "ready with bias_ok already high");

    // EN LOW DURING THE COUNT
    repeat (3) @(posedge clk);
    #10 en = 1'b0;
    #1;
    check_cleared("outputs not cleared at once by en low");
    #50 en = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(bias_en && !buf_en && !ready, "wrong state early in the second count");

    // DVDD_OK LOW DURING A HOLD
    // A third wake with bias_ok already high, then a code change and DVDD loss
    // while the switch is open.
    wait (ready);
    change_code_into_hold();
    dvdd_ok = 1'b0;
    #1;
    check_cleared("outputs not cleared at once by dvdd_ok low");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
