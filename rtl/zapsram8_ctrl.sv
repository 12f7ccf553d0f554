// ------------------------------------------------------------------
// zapsram8_ctrl.sv: request latches and core enables
// ------------------------------------------------------------------
`timescale 1ns/1ps

module zapsram8_ctrl (
  input  logic       CLK,
  input  logic       CEN,
  input  logic       WEN,
  input  logic       RST_N,
  input  logic [3:0] A,
  input  logic       idle,
  output logic       pre_n,
  output logic       park,
  output logic       rwl_en,
  output logic       sae,
  output logic       wwl_en,
  output logic       wde,
  output logic [3:0] addr
);

  logic       cen_l;
  logic       wen_l;
  logic [3:0] a_l;
  logic       open_l;
  logic       read;
  logic       write;

  // ------------------------------------------------------------------
  // Request latches
  // ------------------------------------------------------------------
  assign open_l = ~CLK & idle;

  always_latch
    if (!RST_N)
      cen_l = 1'b1;
    else if (open_l)
      cen_l = CEN;

  // Reset moves WEN and A only while idle is high, so that a reset during
  // a write cannot change the row of a wordline that is still falling.
  always_latch
    if (!RST_N && idle)
      wen_l = 1'b1;
    else if (open_l)
      wen_l = WEN;

  always_latch
    if (!RST_N && idle)
      a_l = 4'b0000;
    else if (open_l)
      a_l = A;

  // ------------------------------------------------------------------
  // Enables
  // ------------------------------------------------------------------
  assign read   = ~cen_l &  wen_l;
  assign write  = ~cen_l & ~wen_l;

  assign rwl_en = CLK & read;
  assign sae    = CLK & read;
  assign wwl_en = CLK & write;
  // wde follows the latched WEN rather than write, so that a reset in a
  // write's high phase still holds the bitlines until the wordlines fall.
  assign wde    = ~wen_l & ((CLK & ~cen_l) | ~idle);
  assign pre_n  = ~(~CLK & ~cen_l & idle);
  assign park   = cen_l & idle;
  assign addr   = a_l;

endmodule
