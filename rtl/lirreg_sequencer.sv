// ------------------------------------------------------------------------------
// lirreg_sequencer.sv  --  wake-up sequencer for the regulator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lirreg_sequencer #(
  parameter int READY_CLOCKS = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic power_good,
  output logic bias_en,
  output logic amp_en,
  output logic gate_en,
  output logic ready
);

  localparam int AMP_CLOCKS  = 16;
  localparam int GATE_CLOCKS = 8;
  localparam int COUNT_WIDTH = $clog2(READY_CLOCKS > AMP_CLOCKS ? READY_CLOCKS : AMP_CLOCKS);

  typedef enum logic [2:0] {
    OFF,
    BIAS_ON,
    AMP_ON,
    GATE_ON,
    READY_ON,
    STOP_AMP,
    STOP_BIAS
  } state_t;

  logic                   en_meta;
  logic                   en_sync;
  logic                   power_good_meta;
  logic                   power_good_sync;
  state_t                 state;
  state_t                 state_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;

  // ----------------------------------------------------------------------------
  // Synchronisers
  // ----------------------------------------------------------------------------

  // rst_n is released without a synchroniser. Past the first flop of each
  // synchroniser, every flop holds its reset value on the first edge after
  // release, because en_sync and power_good_meta are still low then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      power_good_meta <= 1'b0;
      power_good_sync <= 1'b0;
    end else begin
      power_good_meta <= power_good;
      power_good_sync <= power_good_meta;
    end
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_comb begin
    state_next = state;
    count_next = '0;

    case (state)
      OFF:
        if (en_sync) state_next = BIAS_ON;

      BIAS_ON:
        if (!en_sync)
          state_next = OFF;
        else if (count == COUNT_WIDTH'(AMP_CLOCKS - 1))
          state_next = AMP_ON;
        else
          count_next = count + 1'b1;

      AMP_ON:
        if (!en_sync)
          state_next = STOP_BIAS;
        else if (count == COUNT_WIDTH'(GATE_CLOCKS - 1))
          state_next = GATE_ON;
        else
          count_next = count + 1'b1;

      // The count runs only while power good holds, and starts again from
      // zero after every low clock.
      GATE_ON:
        if (!en_sync)
          state_next = STOP_AMP;
        else if (!power_good_sync)
          count_next = '0;
        else if (count == COUNT_WIDTH'(READY_CLOCKS - 1))
          state_next = READY_ON;
        else
          count_next = count + 1'b1;

      // A late-settling power_good_meta can be taken low by ready and high by
      // power_good_sync on the same edge, so a low on either leaves the state.
      READY_ON:
        if (!en_sync)
          state_next = STOP_AMP;
        else if (!ready || !power_good_sync)
          state_next = GATE_ON;

      // Shutdown runs through to OFF even if en returns meanwhile. A restart
      // then always begins from off.
      STOP_AMP:  state_next = STOP_BIAS;
      STOP_BIAS: state_next = OFF;

      default:   state_next = OFF;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // ----------------------------------------------------------------------------
  // Output flops
  // ----------------------------------------------------------------------------

  // Outputs are decoded from the next state into their own flops, so they
  // change on the same edge as the state and never glitch.
  // Ready also takes power_good_meta, which has had a full clock to settle, as
  // power_good_sync has. The ready flop is thus the second synchroniser stage
  // of a fall, and ready drops by the second edge after power good falls.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      amp_en  <= 1'b0;
      gate_en <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= state_next != OFF;
      amp_en  <= state_next == AMP_ON || state_next == GATE_ON
              || state_next == READY_ON || state_next == STOP_AMP;
      gate_en <= state_next == GATE_ON || state_next == READY_ON;
      ready   <= state_next == READY_ON && power_good_meta;
    end
  end

endmodule
