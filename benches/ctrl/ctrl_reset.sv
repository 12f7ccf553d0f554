// ------------------------------------------------------------------
// ctrl_reset.sv: controller reset with unknown inputs and held clock
// ------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_reset;

  localparam real POWER_UP_NS = 1.0;
  localparam real RESET_NS    = 50.0;
  localparam real RELEASE_NS  = 20.0;
  localparam real SAMPLE_NS   = 0.1;

  // One macro has CLK high and the other CLK low from power-up, so that
  // both start from the unknown state.
  logic        clock_high = 1'b1, clock_low = 1'b0;
  logic        RST_N = 1'bx;
  logic        CEN = 1'bx, WEN = 1'bx;
  logic [3:0]  A = 4'bxxxx;
  logic [15:0] D = 16'hxxxx;
  wire  [15:0] q_high, q_low;

  zapsram8_model macro_high (.CLK(clock_high), .CEN(CEN), .WEN(WEN), .RST_N(RST_N), .A(A), .D(D), .Q(q_high));
  zapsram8_model macro_low  (.CLK(clock_low),  .CEN(CEN), .WEN(WEN), .RST_N(RST_N), .A(A), .D(D), .Q(q_low));

  integer unknown_outputs = 0, follows_input = 0, outputs_checked = 0;
  bit     finished = 1'b0;

  // ------------------------------------------------------------------
  // Output count
  // ------------------------------------------------------------------
  // After release with CLK low the request latches are open, so pre_n,
  // park and addr pass the unknown CEN and A as they should. They are
  // listed apart and not counted.
  task automatic check(input string where, input bit latches_open, input logic pre_n, input logic park,
                       input logic rwl_en, input logic sae, input logic wwl_en, input logic wde,
                       input logic [3:0] addr);
    logic [9:0] values;
    string      names [0:9];
    bit         through_latch [0:9];
    names = '{"pre_n", "park", "rwl_en", "sae", "wwl_en", "wde", "addr[3]", "addr[2]", "addr[1]", "addr[0]"};
    through_latch = '{1, 1, 0, 0, 0, 0, 1, 1, 1, 1};
    values = {pre_n, park, rwl_en, sae, wwl_en, wde, addr};
    for (int index = 0; index < 10; index++) begin
      outputs_checked = outputs_checked + 1;
      if (values[9 - index] !== 1'b0 && values[9 - index] !== 1'b1) begin
        if (latches_open && through_latch[index]) begin
          $display("follows_input: %0s %0s = %b", where, names[index], values[9 - index]);
          follows_input = follows_input + 1;
        end else begin
          $display("unknown: %0s %0s = %b", where, names[index], values[9 - index]);
          unknown_outputs = unknown_outputs + 1;
        end
      end
    end
  endtask

  task automatic check_both(input string instant, input bit released);
    check({"clk_high ", instant}, 1'b0,
          macro_high.controller.pre_n, macro_high.controller.park, macro_high.controller.rwl_en,
          macro_high.controller.sae, macro_high.controller.wwl_en, macro_high.controller.wde,
          macro_high.controller.addr);
    check({"clk_low ", instant}, released,
          macro_low.controller.pre_n, macro_low.controller.park, macro_low.controller.rwl_en,
          macro_low.controller.sae, macro_low.controller.wwl_en, macro_low.controller.wde,
          macro_low.controller.addr);
  endtask

  // ------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------
  function automatic void summary();
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("follows_input = %0d", follows_input);
    $display("outputs_checked = %0d", outputs_checked);
  endfunction

  initial begin
    #(POWER_UP_NS) RST_N = 1'b0;
    #(RESET_NS - SAMPLE_NS);
    check_both("end_of_reset", 1'b0);
    #(SAMPLE_NS) RST_N = 1'b1;
    #(RELEASE_NS);
    check_both("after_release", 1'b1);
    finished = 1'b1;
    summary();
    $finish;
  end

  // A run that stops before both samples counts every output unknown.
  final
    if (!finished) begin
      $display("unknown: run ended at %.3f ns before its samples", $realtime);
      unknown_outputs = unknown_outputs + 40 - outputs_checked;
      summary();
    end

endmodule
