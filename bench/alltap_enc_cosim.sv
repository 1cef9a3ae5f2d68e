`timescale 1ns / 100ps

// Icarus's bridge to d_cosim packs each port into one 32-bit word, so T is split into two
// vectors of at most 32 bits. The ports keep their declared order, which the deck follows.
module alltap_enc_cosim (
  input  wire [1:0]  clock_reset,
  input  wire [30:0] therm_upper,
  input  wire [31:0] therm_lower,
  output wire [5:0]  code
);
  alltap_enc encoder (
    .clk(clock_reset[1]),
    .rst_n(clock_reset[0]),
    .therm({therm_upper, therm_lower}),
    .code(code)
  );
endmodule
