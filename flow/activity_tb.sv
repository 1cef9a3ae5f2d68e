`timescale 1ns / 1ps

module alltap_enc_activity_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [62:0] therm = '0;
  logic [5:0]  code;
  logic [5:0]  sent [0:2];
  integer      seed = 1361;
  integer      count;
  integer      mismatches = 0;

  alltap_enc dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #50 clk = ~clk;

  // one uniformly random thermometer code a cycle, changing 5 ns after clk as T does
  initial begin
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (400) begin
      @(posedge clk);
      #5 count = $unsigned($random(seed)) % 64;
      therm = (63'd1 << count) - 63'd1;
      sent[2] = sent[1];
      sent[1] = sent[0];
      sent[0] = count;

      // the code of a word is read two edges after the word is driven
      #40 if ($time > 500 && code !== sent[2]) mismatches++;
    end
    $display("gate-level mismatches %0d", mismatches);
    $finish;
  end
endmodule
