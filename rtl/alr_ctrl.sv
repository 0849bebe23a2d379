// alrslope conversion controller

module alr_ctrl (
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  logic       cmp,
  output logic       hold,
  output logic       rst,
  output logic       acc,
  output logic       exa,
  output logic       exb,
  output logic [5:0] code,
  output logic       ovf,
  output logic       done
);

  typedef enum logic [2:0] {
    OFF        = 3'd0,
    WAKE       = 3'd1,
    IDLE       = 3'd2,
    RESET      = 3'd3,
    ACCUMULATE = 3'd4,
    HALF       = 3'd5,
    EXTRACT    = 3'd6,
    LAST       = 3'd7
  } state_t;

  localparam logic [5:0] WAKE_CYCLES  = 6'd16;
  localparam logic [5:0] RESET_CYCLES = 6'd2;
  localparam logic [5:0] ACC_CYCLES   = 6'd63;  // last index of 64
  localparam logic [5:0] FULL_STEPS   = 6'd63;

  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic       pending, pending_next;
  logic [5:0] code_next;
  logic       ovf_next, done_next;

  logic [1:0] pd_sync;
  logic [2:0] start_sync;
  logic       cmp_sample;
  logic       awake;
  logic       start_edge;

  // Synchronise the release of pd
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else    pd_sync <= {pd_sync[0], 1'b0};
  end

  assign awake = ~pd_sync[1];

  // Synchronise start and find its rising edge
  always_ff @(posedge clk or posedge pd) begin
    if (pd) start_sync <= 3'b000;
    else    start_sync <= {start_sync[1:0], start};
  end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // Sample the comparator mid-cycle
  // The comparator settles about 3 ns after its strobe at clk's rising edge,
  // so cmp is taken on the falling edge and used at the next rising edge.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) cmp_sample <= 1'b0;
    else    cmp_sample <= cmp;
  end

  // Sequence the conversion
  always_comb begin
    state_next   = state;
    count_next   = count;
    pending_next = pending;
    code_next    = code;
    ovf_next     = ovf;
    done_next    = done;

    case (state)
      OFF: begin
        pending_next = pending | start_edge;
        if (awake) begin
          state_next = WAKE;
          count_next = '0;
        end
      end

      WAKE: begin
        if (count == WAKE_CYCLES - 6'd1) begin
          count_next   = '0;
          pending_next = 1'b0;
          if (pending || start_edge) state_next = RESET;
          else                       state_next = IDLE;
        end else begin
          count_next   = count + 6'd1;
          pending_next = pending | start_edge;
        end
      end

      IDLE: begin
        if (start_edge) begin
          state_next = RESET;
          count_next = '0;
          code_next  = '0;
          ovf_next   = 1'b0;
          done_next  = 1'b0;
        end
      end

      RESET: begin
        if (count == RESET_CYCLES - 6'd1) begin
          state_next = ACCUMULATE;
          count_next = '0;
        end else begin
          count_next = count + 6'd1;
        end
      end

      ACCUMULATE: begin
        if (count == ACC_CYCLES) begin
          state_next = HALF;
          count_next = '0;
        end else begin
          count_next = count + 6'd1;
        end
      end

      HALF: begin
        state_next = EXTRACT;
        count_next = '0;
      end

      // The decision read here was strobed one cycle earlier, so every
      // crossing is followed by one more full step and count is the code.
      EXTRACT: begin
        if (!cmp_sample) begin
          state_next = IDLE;
          code_next  = count;
          ovf_next   = 1'b0;
          done_next  = 1'b1;
        end else if (count == FULL_STEPS - 6'd1) begin
          state_next = LAST;
          count_next = FULL_STEPS;
        end else begin
          count_next = count + 6'd1;
        end
      end

      LAST: begin
        state_next = IDLE;
        code_next  = FULL_STEPS;
        ovf_next   = cmp_sample;
        done_next  = 1'b1;
      end

      default: state_next = OFF;
    endcase
  end

  // Register state and result
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state   <= OFF;
      count   <= '0;
      pending <= 1'b0;
      code    <= '0;
      ovf     <= 1'b0;
      done    <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      pending <= pending_next;
      code    <= code_next;
      ovf     <= ovf_next;
      done    <= done_next;
    end
  end

  // Register the mode outputs from the next state
  // Each mode output is its own flip-flop so that no decoding glitch can
  // reach the switches, and hold is set by pd without waiting for clk.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      hold <= 1'b1;
      rst  <= 1'b0;
      acc  <= 1'b0;
      exa  <= 1'b0;
      exb  <= 1'b0;
    end else begin
      hold <= (state_next == OFF);
      rst  <= (state_next == WAKE) || (state_next == IDLE) || (state_next == RESET);
      acc  <= (state_next == ACCUMULATE);
      exa  <= (state_next == HALF) || (state_next == EXTRACT);
      exb  <= (state_next == EXTRACT);
    end
  end

endmodule
