// ------------------------------------------------------------------
// model_read.sv: the critical reads on the macro model
// ------------------------------------------------------------------
`timescale 1ns/1ps

module model_read;

  localparam real PERIOD_NS = 10.0;
  localparam real HIGH_NS   = 4.0;
  localparam real HOLD_NS   = 2.0;

  logic        CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, RST_N = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  wire  [15:0] Q;
  real         edge_ns, read_edge_ns, read_1_ns, read_0_ns;
  integer      errors = 0;

  zapsram8_model macro (.CLK(CLK), .CEN(CEN), .WEN(WEN), .RST_N(RST_N), .A(A), .D(D), .Q(Q));

  always begin
    #(PERIOD_NS - HIGH_NS) CLK = 1'b1;
    edge_ns = $realtime;
    #(HIGH_NS) CLK = 1'b0;
  end

  // ------------------------------------------------------------------
  // Cycles
  // ------------------------------------------------------------------
  // Each cycle's inputs move HOLD_NS after the rising edge before it.
  task automatic cycle(input logic select, input logic write, input logic [15:0] data);
    CEN = ~select;
    WEN = ~write;
    A   = 4'd15;
    D   = data;
    @(posedge CLK);
    #(HOLD_NS);
  endtask

  // Q is checked just before the next rising edge, while the next
  // cycle's inputs are already moving.
  logic [15:0] expected;
  string       expected_label;

  task automatic expect_q(input logic [15:0] word, input string label);
    expected = word;
    expected_label = label;
    fork
      begin
        #(PERIOD_NS - HOLD_NS - 0.5);
        if (Q !== expected) begin
          $display("error: %0s: Q is %h, not %h", expected_label, Q, expected);
          errors = errors + 1;
        end
      end
    join_none
  endtask

  real changed_ns;
  always @(Q[15]) changed_ns = $realtime;

  initial begin
    #3 RST_N = 1'b1;
    @(posedge CLK);
    #(HOLD_NS);
    cycle(1, 1, 16'h0000);
    cycle(1, 0, 16'h0000);
    expect_q(16'h0000, "read of zeros");
    cycle(1, 1, 16'hffff);
    cycle(1, 0, 16'hffff);
    expect_q(16'hffff, "read of 1 after 0");
    read_edge_ns = edge_ns;
    cycle(1, 0, 16'hffff);
    read_1_ns = changed_ns - read_edge_ns;
    expect_q(16'hffff, "read of 1 after 1");
    cycle(1, 1, 16'h0000);
    cycle(1, 0, 16'h0000);
    expect_q(16'h0000, "read of 0 after 1");
    read_edge_ns = edge_ns;
    cycle(0, 0, 16'h0000);
    read_0_ns = changed_ns - read_edge_ns;
    #(PERIOD_NS);

    if (errors != 0) begin
      $display("error: %0d reads wrong, no figure", errors);
      $fatal(1);
    end
    $display("t_access_ns = %.4f", (read_1_ns > read_0_ns) ? read_1_ns : read_0_ns);
    $display("t_read_1_ns = %.4f", read_1_ns);
    $display("t_read_0_ns = %.4f", read_0_ns);
    $display("t_sense_instant_ns = %.4f", read_1_ns - macro.core.latch_rise_ns);
    $display("t_write_ns = %.4f", macro.core.write_ns);
    $display("t_read_cycle_ns = %.4f", macro.core.read_time_ns());
    $display("t_write_cycle_ns = %.4f", macro.core.write_time_ns());
    $display("t_cycle_ns = %.4f", macro.core.cycle_ns());
    $display("e_read_pj = %.4f", macro.core.read_energy_pj(16));
    $display("e_write_pj = %.4f", macro.core.write_energy_pj());
    $display("e_leakage_pj = %.3e", macro.core.leakage_energy_pj());
    $display("i_standby_ua = %.5f", macro.core.i_standby_ua);
    $finish;
  end

endmodule
