// ==============================================================================
// window_count.sv    divider cycles counted over one reference window
// ==============================================================================
`timescale 1ns/1ps

module window_count #(
  parameter int WINDOW  = 2000,
  parameter int TIMEOUT = WINDOW + 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic        div_rst_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic        timeout,
  output logic [15:0] count
);

  // ---------------------------------------------------------------------------
  // Reference domain: gate, wait for the acknowledge, time out
  // ---------------------------------------------------------------------------
  // The acknowledge follows the gate's end by a few divider cycles even at the
  // lowest band, so the wait ends 64 cycles after the gate. A stopped divider
  // must be seen before the accumulator, running off at Ki a cycle, reaches
  // its limit.
  typedef enum logic [1:0] {IDLE, GATE, WAIT} phase_t;

  phase_t      phase;
  logic [12:0] timer;
  logic        gate;
  logic [2:0]  ack_sync;
  logic        ack_event;
  logic [15:0] held;
  logic        ack;

  assign ack_event = ack_sync[2] ^ ack_sync[1];
  assign busy      = (phase != IDLE);

  // ack_sync[2] keeps the last level seen, so a late acknowledge of an
  // abandoned window is consumed and never taken for the next one
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ack_sync <= '0;
    else
      ack_sync <= {ack_sync[1:0], ack};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= IDLE;
      timer   <= '0;
      gate    <= 1'b0;
      done    <= 1'b0;
      timeout <= 1'b0;
      count   <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase   <= GATE;
            timer   <= '0;
            gate    <= 1'b1;
            timeout <= 1'b0;
          end
        GATE: begin
          timer <= timer + 13'd1;
          if (timer == 13'(WINDOW - 1)) begin
            gate  <= 1'b0;
            phase <= WAIT;
          end
        end
        default: begin
          timer <= timer + 13'd1;
          // held has been stable for two flops of this domain when the
          // acknowledge arrives, so the bus is sampled without a synchroniser
          if (ack_event) begin
            count <= held;
            done  <= 1'b1;
            phase <= IDLE;
          end else if (timer == 13'(TIMEOUT - 1)) begin
            count   <= '0;
            timeout <= 1'b1;
            done    <= 1'b1;
            phase   <= IDLE;
          end
        end
      endcase
    end

  // ---------------------------------------------------------------------------
  // Divider domain: count while the gate is seen, hold, acknowledge
  // ---------------------------------------------------------------------------
  logic [1:0]  gate_sync;
  logic        gate_seen;
  logic [15:0] counter;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_sync <= '0;
      gate_seen <= 1'b0;
      counter   <= '0;
      held      <= '0;
      ack       <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      if (gate_sync[1] && !gate_seen) begin
        counter   <= 16'd1;
        gate_seen <= 1'b1;
      end else if (gate_sync[1]) begin
        if (counter != 16'hFFFF)
          counter <= counter + 16'd1;
      end else if (gate_seen) begin
        held      <= counter;
        gate_seen <= 1'b0;
        ack       <= ~ack;
      end
    end

endmodule
