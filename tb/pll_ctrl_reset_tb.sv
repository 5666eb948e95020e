// Reset test: every output of pll_ctrl must be known during and after reset.
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        dutyc = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_clk = 1'b0;
  logic        reg_write = 1'b0;
  logic [1:0]  reg_address = 2'd0;
  logic [31:0] reg_write_data = 32'd0;
  logic        running = 1'b0;

  wire  [31:0] reg_read_data;
  wire         en, pump_en, preset, bypass, quarter, chop, lock, lor, cal_fail;
  wire  [1:0]  preset_sel, sel0, sel1, sel2, sel3;
  wire  [3:0]  gain;
  wire  [3:0]  band, tap0, tap1, tap2, tap3;
  wire  [4:0]  n, trim;

  pll_ctrl dut (.*);

  // CLOCKS
  always #10   if (running) ref_clk = ~ref_clk;
  always #10.7 if (running) fb = ~fb;
  always #17   if (running) reg_clk = ~reg_clk;

  // UNKNOWN OUTPUT BITS
  wire [115:0] outputs = {reg_read_data, en, pump_en, preset, preset_sel, bypass, quarter, gain, band, n,
                          tap0, tap1, tap2, tap3, sel0, sel1, sel2, sel3, trim, chop, lock, lor, cal_fail};
  logic [115:0] unknown = '0;

  task automatic sample(input string label);
    for (int address = 0; address < 4; address++) begin
      reg_address = 2'(address);
      #1;
      for (int i = 0; i < $bits(outputs); i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end
    $display("%s: %0d unknown output bits so far", label, $countones(unknown));
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #20 sample("in reset, clocks stopped");
    running = 1'b1;
    #500 sample("in reset, clocks running");
    rst_n = 1'b1;
    #2000 sample("2 us after reset");
    #5000 sample("7 us after reset");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
