// ------------------------------------------------------------------
// zapsram8_ctrl.sv: request latches and self-timed access flops
// ------------------------------------------------------------------
`timescale 1ns/1ps

module zapsram8_ctrl (
  input  logic       CLK,
  input  logic       CEN,
  input  logic       WEN,
  input  logic       RST_N,
  input  logic [3:0] A,
  input  logic       done,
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
  logic       clear_n;
  logic       read_q;
  logic       write_q;
  logic       write_tail;
  logic       read_tail;
  logic       request;

  // ------------------------------------------------------------------
  // Request latches
  // ------------------------------------------------------------------
  always_latch
    if (!RST_N)
      cen_l = 1'b1;
    else if (!CLK)
      cen_l = CEN;

  // Reset moves WEN and A only while idle is high, so that a reset during
  // a write cannot change the row of a wordline that is still falling.
  always_latch
    if (!RST_N && idle)
      wen_l = 1'b1;
    else if (!CLK)
      wen_l = WEN;

  always_latch
    if (!RST_N && idle)
      a_l = 4'b0000;
    else if (!CLK)
      a_l = A;

  // ------------------------------------------------------------------
  // Access flops
  // ------------------------------------------------------------------
  // Each flop is set at the rising edge and cleared by the core's done,
  // so an access ends on its own whatever the clock does next.
  assign clear_n = RST_N & ~done;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n)
      read_q <= 1'b0;
    else
      read_q <= ~cen_l & wen_l;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n)
      write_q <= 1'b0;
    else
      write_q <= ~cen_l & ~wen_l;

  // The drivers hold the write bitlines from the write's start until idle
  // rises after it, so no wordline still falling sees both bitlines low.
  always_latch
    if (idle && !write_q)
      write_tail = 1'b0;
    else if (write_q)
      write_tail = 1'b1;

  // ------------------------------------------------------------------
  // Enables
  // ------------------------------------------------------------------
  // read_tail marks a high phase in which a read ran. It keeps the
  // request off until CLK falls, so a read that ends in the high phase
  // parks its bitlines, and the fall of CLK cannot cut a precharge short
  // when the next cycle is deselected. CLK alone clears it, so that the
  // clock meets no data net in a gate, where it would be timed as a gated
  // clock. RST_N stands for a 1: a reset holds cen_l, and with it the
  // request, off until CLK falls, so read_tail need not clear on reset.
  always_latch
    if (!CLK)
      read_tail = 1'b0;
    else if (read_q)
      read_tail = RST_N;

  // In the low phase the CEN latch is open, so the request holds only
  // where the CEN pin agrees with it, and the bitlines park otherwise.
  // Precharge and park are complementary requests in both phases. Park
  // also waits for the access flops, because idle is still high while a
  // short high phase ends before the access has reached its wordline.
  assign request = CLK ? (~cen_l & ~read_tail) : (~cen_l & ~CEN);

  assign rwl_en = read_q;
  assign sae    = read_q;
  assign wwl_en = write_q;
  assign wde    = write_q | write_tail;
  assign pre_n  = ~(request & ~read_q & (idle | wde));
  assign park   = ~request & idle & ~read_q & ~write_q;
  assign addr   = a_l;

endmodule
