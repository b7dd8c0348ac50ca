// Wake-up sequencer and code register of the DAC.

module sequencer #(
    parameter int BUFFER_CYCLES = 8,
    parameter int READY_CYCLES  = 36,
    parameter int HOLD_CYCLES   = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       dvdd_ok,
    input  logic       bias_ok,
    input  logic [9:0] code,
    output logic [9:0] code_q,
    output logic       bias_en,
    output logic       buf_en,
    output logic       ready,
    output logic       trackb
);

  localparam int CountWidth = $clog2(READY_CYCLES + 1);

  typedef enum logic [1:0] {
    WAIT_BIAS,
    WAIT_BUFFER,
    WAIT_READY,
    RUNNING
  } state_t;

  logic                  reset_request_n;
  logic [1:0]            enable_sync;
  logic                  reset_n;
  logic [1:0]            bias_sync;
  logic                  bias_ok_sync;
  state_t                state;
  logic [CountWidth-1:0] count;
  logic                  code_hold;
  logic                  switch_open;
  logic                  load_code;

  // RESET SYNCHRONISER
  // Doubles as the EN synchroniser. Its output clears every other register, so
  // they all leave reset together just after a clock edge and never on one.
  assign reset_request_n = en & dvdd_ok;

  always_ff @(posedge clk or negedge reset_request_n) begin
    if (!reset_request_n) enable_sync <= 2'b00;
    else                  enable_sync <= {enable_sync[0], 1'b1};
  end

  assign reset_n = enable_sync[1];
  assign bias_en = enable_sync[1];

  // BIAS_OK SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) bias_sync <= 2'b00;
    else          bias_sync <= {bias_sync[0], bias_ok};
  end

  assign bias_ok_sync = bias_sync[1];

  // WAKE-UP COUNTER
  // The counter starts on the first edge that sees bias_ok_sync high, so
  // buf_en rises BUFFER_CYCLES periods after bias_ok_sync and ready
  // READY_CYCLES periods after buf_en.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= WAIT_BIAS;
      count       <= '0;
      buf_en      <= 1'b0;
      ready       <= 1'b0;
      switch_open <= 1'b0;
    end else if (!bias_ok_sync) begin
      state       <= WAIT_BIAS;
      count       <= '0;
      buf_en      <= 1'b0;
      ready       <= 1'b0;
      switch_open <= 1'b0;
    end else begin
      case (state)
        WAIT_BIAS: begin
          state <= WAIT_BUFFER;
          count <= CountWidth'(1);
        end

        WAIT_BUFFER: begin
          if (count == CountWidth'(BUFFER_CYCLES - 1)) begin
            state  <= WAIT_READY;
            count  <= '0;
            buf_en <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        WAIT_READY: begin
          if (count == CountWidth'(READY_CYCLES - 1)) begin
            state <= RUNNING;
            count <= '0;
            ready <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // A new code opens the output switch on this edge, the register
        // loads it on the next, and the switch closes HOLD_CYCLES edges
        // after that, once the kicks of the trees have died.
        RUNNING: begin
          if (!switch_open) begin
            if (code != code_q) switch_open <= 1'b1;
          end else if (count == CountWidth'(HOLD_CYCLES)) begin
            switch_open <= 1'b0;
            count       <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
      endcase
    end
  end

  // CODE REGISTER
  // The code holds from buf_en rising until ready has risen, so ready always
  // vouches for the code the buffers were settling to. Once ready is high the
  // register loads only on the first edge after the switch has opened, never
  // on the edge that opens it.
  assign code_hold = buf_en & ~ready;
  assign load_code = ready ? (switch_open && count == '0) : !code_hold;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)       code_q <= '0;
    else if (load_code) code_q <= code;
  end

  // OUTPUT SWITCH
  // trackb is high only while the switch is open. A cleared level shifter
  // drives its output low, so the switch also stays closed while DVDD is
  // absent, and no switch edge reaches the held node when the shifters are
  // released in power-down.
  assign trackb = switch_open;

endmodule
