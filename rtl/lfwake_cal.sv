`timescale 1ns / 1ps

// Power-up calibration of the LF wake-up receiver. While the couplers are shorted (CAL) a
// successive-approximation search sets the 6-bit trim code that nulls the combined multiplier and
// comparator offset. Each bit is a trial, cycles for the low-pass to settle and a comparator
// answer that passes a two-flop synchroniser before it is used: four cycles for the two bits whose
// trial moves the code by 16 or 8 codes, where the low-pass at -40 C (15.6 us) leaves 3% of the
// move after two cycles, three for the others. The mid-scale code of the wait is the first trial.
// The threshold step is then applied, the short released, and READY with the hysteresis follows
// once that transient has settled.
// In reset, and so while EN is low, every output is low: the analog gates they drive, on the
// analog supply, then draw nothing whichever of the two supplies is the higher. CAL and the
// mid-scale code follow on the first clock edge after the reset is released.
module lfwake_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    input  logic       cal_bypass,
    output logic [5:0] trim,
    output logic       cal,
    output logic       thr_en,
    output logic       hyst_en,
    output logic       ready
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam int WAIT_CYCLES = 2;
  localparam int SETTLE_CYCLES = 3;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    SETTLE,
    DONE
  } state_t;

  // reset release synchroniser
  logic arst_n;
  logic [1:0] reset_sync;
  logic rst_n;

  assign arst_n = en & bias_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // comparator synchroniser, first stage; the search register is the second
  logic cmp_sampled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sampled <= 1'b0;
    else cmp_sampled <= cmp;
  end

  // search sequencer
  state_t state;
  logic [2:0] count;
  logic [1:0] phase;
  logic [5:0] bit_mask;
  logic [1:0] last_phase;

  // trials that move the code by 16 or 8 codes get a fourth cycle
  assign last_phase = (bit_mask[4] | bit_mask[3]) ? 2'd3 : 2'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= WAIT;
      count    <= '0;
      phase    <= '0;
      bit_mask <= MID_SCALE;
      trim     <= '0;
      cal      <= 1'b0;
      thr_en   <= 1'b0;
      hyst_en  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          trim <= MID_SCALE;
          cal  <= 1'b1;
          if (count == 3'(WAIT_CYCLES - 1)) begin
            count <= '0;
            phase <= '0;
            if (cal_bypass) begin
              state  <= SETTLE;
              thr_en <= 1'b1;
              cal    <= 1'b0;
            end else begin
              state <= SEARCH;
              trim  <= bit_mask;
            end
          end else begin
            count <= count + 3'd1;
          end
        end

        // trial at phase 0, comparator sampled at the last phase, decision on the next edge
        SEARCH: begin
          if (phase == last_phase) begin
            phase    <= '0;
            bit_mask <= bit_mask >> 1;
            trim     <= (cmp_sampled ? trim : trim & ~bit_mask) | (bit_mask >> 1);
            if (bit_mask[0]) begin
              state  <= SETTLE;
              thr_en <= 1'b1;
              cal    <= 1'b0;
            end
          end else begin
            phase <= phase + 2'd1;
          end
        end

        SETTLE: begin
          if (count == 3'(SETTLE_CYCLES - 1)) begin
            state   <= DONE;
            ready   <= 1'b1;
            hyst_en <= 1'b1;
          end else begin
            count <= count + 3'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
