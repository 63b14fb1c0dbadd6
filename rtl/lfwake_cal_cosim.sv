`timescale 1ns / 1ps

// d_cosim wrapper: one input and one output vector; the deck lists each vector from its top bit down
module lfwake_cal_cosim (
    input  logic [4:0] in_bits,
    output logic [9:0] out_bits
);

  lfwake_cal calibration (
      .clk       (in_bits[0]),
      .en        (in_bits[1]),
      .bias_ok   (in_bits[2]),
      .cmp       (in_bits[3]),
      .cal_bypass(in_bits[4]),
      .trim      (out_bits[5:0]),
      .cal       (out_bits[6]),
      .thr_en    (out_bits[7]),
      .hyst_en   (out_bits[8]),
      .ready     (out_bits[9])
  );

endmodule
