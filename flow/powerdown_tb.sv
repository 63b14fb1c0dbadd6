`timescale 1ns / 1ps

// Routed netlist held in power-down, for the leakage from its register and net states
module powerdown_tb;

  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;

  logic clk = 1'b0;
  logic [5:0] trim;
  logic cal;
  logic thr_en;
  logic hyst_en;
  logic ready;

  lfwake_cal dut (
      .clk(clk),
      .en(1'b0),
      .bias_ok(1'b0),
      .cmp(1'b0),
      .cal_bypass(1'b0),
      .trim(trim),
      .cal(cal),
      .thr_en(thr_en),
      .hyst_en(hyst_en),
      .ready(ready)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  initial begin
    #(CLOCK_PERIOD * 2.0);
    $dumpfile("powerdown.vcd");
    $dumpvars(0, dut);
    #(CLOCK_PERIOD * 8.0);
    $display("powerdown_outputs_low = %0d",
             {trim, cal, thr_en, hyst_en, ready} === 10'd0 ? 1 : 0);
    $finish;
  end

endmodule
