// ------------------------------------------------------------------
// zapsram8_model.sv: macro model, controller RTL over the core model
// ------------------------------------------------------------------
`timescale 1ns/1ps

module zapsram8_model (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic        RST_N,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic       done, idle;
  logic       pre_n, park, rwl_en, sae, wwl_en, wde;
  logic [3:0] addr;
  logic       pre_n_core, park_core, rwl_en_core, sae_core, wwl_en_core, wde_core;
  logic [3:0] addr_core;

  zapsram8_ctrl controller (
    .CLK    (CLK),
    .CEN    (CEN),
    .WEN    (WEN),
    .RST_N  (RST_N),
    .A      (A),
    .done   (done),
    .idle   (idle),
    .pre_n  (pre_n),
    .park   (park),
    .rwl_en (rwl_en),
    .sae    (sae),
    .wwl_en (wwl_en),
    .wde    (wde),
    .addr   (addr)
  );

  // ------------------------------------------------------------------
  // Controller delays
  // ------------------------------------------------------------------
  // The RTL has no delay, so each output reaches the core after the delay
  // that the controller's netlist showed at the corner: from CLK for a
  // rising enable, from done for a falling one.
  assign #(core.ctrl_read_ns,  core.ctrl_clear_ns)       rwl_en_core = rwl_en;
  assign #(core.ctrl_sense_ns, core.ctrl_sense_clear_ns) sae_core    = sae;
  assign #(core.ctrl_write_ns, core.ctrl_write_clear_ns) wwl_en_core = wwl_en;
  assign #(core.ctrl_wde_ns)                             wde_core    = wde;
  assign #(core.ctrl_pre_ns)                             pre_n_core  = pre_n;
  assign #(core.ctrl_pre_ns)                             park_core   = park;
  assign #(core.ctrl_pre_ns)                             addr_core   = addr;

  zapsram8_core_model core (
    .pre_n  (pre_n_core),
    .park   (park_core),
    .rwl_en (rwl_en_core),
    .sae    (sae_core),
    .wwl_en (wwl_en_core),
    .wde    (wde_core),
    .addr   (addr_core),
    .D      (D),
    .Q      (Q),
    .done   (done),
    .idle   (idle)
  );

endmodule
