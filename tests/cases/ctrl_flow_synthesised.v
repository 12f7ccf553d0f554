/* Hand-written case for tests/test_ctrl_flow.py, as Yosys writes it */

module zapsram8_ctrl(CLK, RST_N, A, done, rwl_en, sae, addr);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] A;
  wire [1:0] A;
  input done;
  wire done;
  output rwl_en;
  wire rwl_en;
  output sae;
  wire sae;
  output [1:0] addr;
  wire [1:0] addr;
  wire _0_;
  wire clear_n;
  sky130_fd_sc_hd__nor2b_1 _1_ (
    .A(done),
    .B_N(RST_N),
    .Y(clear_n)
  );
  sky130_fd_sc_hd__dlrtn_1 _2_ (
    .D(A[0]),
    .GATE_N(CLK),
    .Q(addr[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dlrtn_1 _3_ (
    .D(A[1]),
    .GATE_N(CLK),
    .Q(addr[1]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__clkinv_1 _4_ (
    .A(RST_N),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \read.flop  (
    .CLK(CLK),
    .D(_0_),
    .Q(rwl_en),
    .RESET_B(clear_n)
  );
  sky130_fd_sc_hd__buf_1 _5_ (
    .A(rwl_en),
    .X(sae)
  );
endmodule
