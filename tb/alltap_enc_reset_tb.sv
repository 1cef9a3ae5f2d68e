`timescale 1ns / 1ps

module alltap_enc_reset_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [62:0] therm = 'x;
  logic [5:0]  code;
  integer      unknown = 0;

  alltap_enc dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #50 clk = ~clk;

  task automatic sample;
    @(negedge clk);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(code[bit_index])) unknown++;
  endtask

  // therm stays unknown through reset, so the reset alone must clear both registers
  initial begin
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) sample();

    therm = 63'h0000_0000_ffff_ffff;
    rst_n = 1'b1;
    repeat (4) sample();

    $display("unknown outputs after reset: %0d", unknown);
    $finish;
  end
endmodule
