// ------------------------------------------------------------------
// zapsram8_ctrl_cosim.sv: controller with clock edge count for d_cosim
// ------------------------------------------------------------------
`timescale 1ns/1ps

module zapsram8_ctrl_cosim (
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
  output logic [3:0] addr,
  output logic [7:0] edges
);

  zapsram8_ctrl ctrl (.*);

  initial edges = 8'd0;

  always @(posedge CLK)
    edges <= edges + 8'd1;

endmodule
