// Hand-written case for tests/test_ctrl_flow.py: ctrl_flow_final.v with
// its NOR gate resized
module zapsram8_ctrl (A,
    CLK,
    RST_N,
    addr,
    done,
    rwl_en,
    sae);
 input [1:0] A;
 input CLK;
 input RST_N;
 output [1:0] addr;
 input done;
 output rwl_en;
 output sae;

 wire _0_;
 wire net7;

 sky130_fd_sc_hd__nor2b_2 _1_ (.A(done),
    .B_N(RST_N),
    .Y(net7));
 sky130_fd_sc_hd__dlrtn_1 _2_ (.D(A[0]),
    .GATE_N(CLK),
    .Q(addr[0]),
    .RESET_B(RST_N));
 sky130_fd_sc_hd__dlrtn_1 _3_ (.D(A[1]),
    .GATE_N(CLK),
    .Q(addr[1]),
    .RESET_B(RST_N));
 sky130_fd_sc_hd__clkinv_1 _4_ (.A(RST_N),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtp_1 \read.flop  (.CLK(CLK),
    .D(_0_),
    .Q(rwl_en),
    .RESET_B(net7));
 sky130_fd_sc_hd__buf_1 _5_ (.A(rwl_en),
    .X(sae));
endmodule
