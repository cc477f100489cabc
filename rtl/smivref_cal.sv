`timescale 1ns / 1ps

module smivref_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       ready,
  input  logic       cmp_dec,
  input  logic       cmp_rdy,
  output logic       done,
  output logic [5:0] trim,
  output logic       hold,
  output logic       inshort,
  output logic       equalize,
  output logic       strobe,
  output logic [5:0] dac
);

  typedef enum logic [3:0] {
    IDLE  = 4'b0001,
    SETUP = 4'b0010,
    RUN   = 4'b0100,
    TRIMMED = 4'b1000
  } state_t;

  state_t state;
  logic start_meta, start_sync, ready_meta, ready_sync;
  logic pending, strobe_en, sar_load, decided;
  logic [5:0] pointer;
  logic last;

  // synchronizers; CLK is 32.768 kHz, so one settling period is ample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end

  wire start_edge = start_meta & ~start_sync;

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      sar_load <= 1'b0;
      pending  <= 1'b0;
      hold    <= 1'b0;
      inshort <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        IDLE, TRIMMED:
          // an edge that comes before READY is kept until READY rises
          if ((pending || start_edge) && ready_sync) begin
            state    <= SETUP;
            sar_load <= 1'b1;
            pending  <= 1'b0;
            hold    <= 1'b1;
            inshort <= 1'b1;
            done    <= 1'b0;
          end else if (start_edge)
            pending <= 1'b1;
        SETUP: begin
          state    <= RUN;
          sar_load <= 1'b0;
        end
        RUN:
          if (last) begin
            state   <= TRIMMED;
            hold    <= 1'b0;
            inshort <= 1'b0;
            done    <= 1'b1;
          end
        default:
          state <= IDLE;
      endcase
    end

  // strobe enable changes only while CLK is low, so the gated strobe has no glitch
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      strobe_en <= 1'b0;
    else
      strobe_en <= (state == SETUP || state == RUN) && !last;

  // RDY seen in this CLK high phase
  always_ff @(posedge cmp_rdy or negedge clk)
    if (!clk)
      decided <= 1'b0;
    else
      decided <= 1'b1;

  // the strobe lasts the whole CLK high phase, because the comparator holds DEC and RDY
  // until its strobe falls; releasing it on RDY would clear DEC while the register reads it
  assign strobe = clk & strobe_en;

  // equalize for the rest of CLK high once the comparator has decided
  assign equalize = clk & hold & (decided | ~strobe_en);

  // successive approximation, one step on each comparator ready
  wire sar_clear_n = rst_n & ~sar_load;

  always_ff @(posedge cmp_rdy or negedge sar_clear_n)
    if (!sar_clear_n) begin
      trim    <= 6'b100000;
      pointer <= 6'b100000;
      last    <= 1'b0;
    end else if (!last) begin
      // DEC high means the trial code is already too high
      trim    <= (cmp_dec ? (trim & ~pointer) : trim) | (pointer >> 1);
      pointer <= pointer >> 1;
      last    <= pointer[0];
    end

  // the DAC inverts its MSB line, so all lines low is mid-scale
  assign dac = {~trim[5], trim[4:0]};

endmodule
