// ------------------------------------------------------------------
// zapsram8_core_model.sv: real-number timing model of the core
// ------------------------------------------------------------------
`timescale 1ns/1ps

module zapsram8_core_model (
  input  logic        pre_n,
  input  logic        park,
  input  logic        rwl_en,
  input  logic        sae,
  input  logic        wwl_en,
  input  logic        wde,
  input  logic [3:0]  addr,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        done,
  output logic        idle
);

  // ------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------
  // Every figure comes from the block runs at the corner, through the file
  // named by +parameters=FILE. Times in ns, capacitance in fF, current in
  // uA, charge in pC, so that fF x V / uA is ns.
  real vdd_v, v_trip, v_detect;
  real i_cell_ua, i_cell_replica_ua, c_rbl_ff, c_rbl_replica_ff;
  real ctrl_read_ns, ctrl_sense_ns, ctrl_pre_ns, ctrl_clear_ns, ctrl_sense_clear_ns;
  real ctrl_write_ns, ctrl_wde_ns, ctrl_write_clear_ns;
  real charge_ctrl_read_pc, charge_ctrl_write_pc, charge_ctrl_idle_pc;
  real precharge_ns, read_wordline_ns, replica_wordline_ns, precharge_wordline_ns, precharge_replica_ns;
  real sense_inverter_ns, detector_ns, done_to_sense_ns, sense_enable_ns, latch_rise_ns, latch_fall_ns;
  real idle_fall_ns, wordline_fall_ns, done_fall_ns, idle_rise_read_ns;
  real write_wordline_ns, write_ns, write_done_ns, write_done_fall_ns, idle_rise_write_ns;
  real charge_read_ones_pc, charge_write_pc, charge_read_zeros_pc;
  real i_standby_ua;
  integer loaded;

  task automatic load_parameters;
    string path, name, line;
    real value;
    integer file, count, seen;
    begin
      if (!$value$plusargs("parameters=%s", path))
        $fatal(1, "zapsram8_core_model: no +parameters=FILE");
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "zapsram8_core_model: cannot open %0s", path);
      seen = 0;
      while (!$feof(file)) begin
        count = $fgets(line, file);
        if (count > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s %f", name, value) == 2) begin
          seen = seen + 1;
          if (name == "vdd_v"                  ) vdd_v                  = value;
          else if (name == "v_trip"                 ) v_trip                 = value;
          else if (name == "v_detect"               ) v_detect               = value;
          else if (name == "i_cell_ua"              ) i_cell_ua              = value;
          else if (name == "i_cell_replica_ua"      ) i_cell_replica_ua      = value;
          else if (name == "c_rbl_ff"               ) c_rbl_ff               = value;
          else if (name == "c_rbl_replica_ff"       ) c_rbl_replica_ff       = value;
          else if (name == "ctrl_read_ns"           ) ctrl_read_ns           = value;
          else if (name == "ctrl_sense_ns"          ) ctrl_sense_ns          = value;
          else if (name == "ctrl_pre_ns"            ) ctrl_pre_ns            = value;
          else if (name == "ctrl_clear_ns"          ) ctrl_clear_ns          = value;
          else if (name == "ctrl_sense_clear_ns"    ) ctrl_sense_clear_ns    = value;
          else if (name == "ctrl_write_ns"          ) ctrl_write_ns          = value;
          else if (name == "ctrl_wde_ns"            ) ctrl_wde_ns            = value;
          else if (name == "ctrl_write_clear_ns"    ) ctrl_write_clear_ns    = value;
          else if (name == "charge_ctrl_read_pc"    ) charge_ctrl_read_pc    = value;
          else if (name == "charge_ctrl_write_pc"   ) charge_ctrl_write_pc   = value;
          else if (name == "charge_ctrl_idle_pc"    ) charge_ctrl_idle_pc    = value;
          else if (name == "precharge_ns"           ) precharge_ns           = value;
          else if (name == "read_wordline_ns"       ) read_wordline_ns       = value;
          else if (name == "replica_wordline_ns"    ) replica_wordline_ns    = value;
          else if (name == "precharge_wordline_ns"  ) precharge_wordline_ns  = value;
          else if (name == "precharge_replica_ns"   ) precharge_replica_ns   = value;
          else if (name == "sense_inverter_ns"      ) sense_inverter_ns      = value;
          else if (name == "detector_ns"            ) detector_ns            = value;
          else if (name == "done_to_sense_ns"       ) done_to_sense_ns       = value;
          else if (name == "sense_enable_ns"        ) sense_enable_ns        = value;
          else if (name == "latch_rise_ns"          ) latch_rise_ns          = value;
          else if (name == "latch_fall_ns"          ) latch_fall_ns          = value;
          else if (name == "idle_fall_ns"           ) idle_fall_ns           = value;
          else if (name == "wordline_fall_ns"       ) wordline_fall_ns       = value;
          else if (name == "done_fall_ns"           ) done_fall_ns           = value;
          else if (name == "idle_rise_read_ns"      ) idle_rise_read_ns      = value;
          else if (name == "write_wordline_ns"      ) write_wordline_ns      = value;
          else if (name == "write_ns"               ) write_ns               = value;
          else if (name == "write_done_ns"          ) write_done_ns          = value;
          else if (name == "write_done_fall_ns"     ) write_done_fall_ns     = value;
          else if (name == "idle_rise_write_ns"     ) idle_rise_write_ns     = value;
          else if (name == "charge_read_ones_pc"    ) charge_read_ones_pc    = value;
          else if (name == "charge_write_pc"        ) charge_write_pc        = value;
          else if (name == "charge_read_zeros_pc"   ) charge_read_zeros_pc   = value;
          else if (name == "i_standby_ua"           ) i_standby_ua           = value;
          else seen = seen - 1;
        end
      end
      $fclose(file);
      if (seen != 42)
        $fatal(1, "zapsram8_core_model: %0s gives %0d of the 42 parameters", path, seen);
      loaded = 1;
    end
  endtask

  initial load_parameters();

  // ------------------------------------------------------------------
  // Bitline equations
  // ------------------------------------------------------------------
  // A bitline swings from VDD to its sensing trip point at the cell's
  // effective read current: t = C_RBL (VDD - V_trip) / I_cell.
  function automatic real bitline_ns();
    return c_rbl_ff * (vdd_v - v_trip) / i_cell_ua;
  endfunction

  function automatic real replica_bitline_ns();
    return c_rbl_replica_ff * (vdd_v - v_detect) / i_cell_replica_ua;
  endfunction

  // ------------------------------------------------------------------
  // Energy and cycle
  // ------------------------------------------------------------------
  // Energy per access is switching plus leakage over the cycle T, and T is
  // the slower of read and write, each timed from CLK to idle.
  function automatic real read_time_ns();
    return ctrl_read_ns + replica_wordline_ns + replica_bitline_ns() + detector_ns + ctrl_clear_ns
           + idle_rise_read_ns;
  endfunction

  function automatic real write_time_ns();
    return ctrl_write_ns + write_done_ns + ctrl_write_clear_ns + idle_rise_write_ns;
  endfunction

  function automatic real cycle_ns();
    return (read_time_ns() > write_time_ns()) ? read_time_ns() : write_time_ns();
  endfunction

  // Each column whose bitline discharges adds one sixteenth of the measured
  // difference between a read of ones and a read of zeros.
  function automatic real leakage_energy_pj();
    return vdd_v * i_standby_ua * cycle_ns() * 1e-3;
  endfunction

  function automatic real read_switching_pj(input integer discharged);
    return vdd_v * (charge_ctrl_read_pc + charge_read_zeros_pc
                    + discharged * (charge_read_ones_pc - charge_read_zeros_pc) / 16.0);
  endfunction

  function automatic real write_switching_pj();
    return vdd_v * (charge_ctrl_write_pc + charge_write_pc);
  endfunction

  function automatic real read_energy_pj(input integer discharged);
    return read_switching_pj(discharged) + leakage_energy_pj();
  endfunction

  function automatic real write_energy_pj();
    return write_switching_pj() + leakage_energy_pj();
  endfunction

  // ------------------------------------------------------------------
  // Storage
  // ------------------------------------------------------------------
  logic [15:0] memory [0:15];
  logic [15:0] data_latched;
  logic [3:0]  decoded;
  logic [3:0]  read_row;

  initial begin
    for (int row = 0; row < 16; row++)
      memory[row] = 'x;
    Q = 'x;
  end

  // core_ctrl passes the address only while idle is high
  always @(addr or idle)
    if (idle !== 1'b0)
      decoded = addr;

  // write drivers hold their data while wde is high
  always @(D or wde)
    if (wde !== 1'b1)
      data_latched = D;

  // ------------------------------------------------------------------
  // Wordlines
  // ------------------------------------------------------------------
  // A read wordline rises once both its enable and the end of precharge
  // have reached it, so each path keeps its own delay.
  logic rwl_en_far, pre_far, rwl_en_replica, pre_replica, wwl_far;
  logic read_wordline, replica_wordline, write_wordline;

  assign #(read_wordline_ns,      wordline_fall_ns) rwl_en_far     = rwl_en;
  assign #(precharge_wordline_ns, wordline_fall_ns) pre_far        = pre_n;
  assign #(replica_wordline_ns,   wordline_fall_ns) rwl_en_replica = rwl_en;
  assign #(precharge_replica_ns,  wordline_fall_ns) pre_replica    = pre_n;
  assign #(write_wordline_ns,     wordline_fall_ns) wwl_far        = wwl_en;

  assign read_wordline    = rwl_en_far & pre_far;
  assign replica_wordline = rwl_en_replica & pre_replica;
  assign write_wordline   = wwl_far;


  // ------------------------------------------------------------------
  // Read bitlines
  // ------------------------------------------------------------------
  // low[c] is high once column c's bitline is below the sense trip point.
  // Precharge restores it and park clamps it low, each after precharge_ns.
  logic [15:0] low, word_read;
  logic        replica_low, precharge_far, park_far;

  initial begin
    low = 'x;
    replica_low = 1'bx;
  end

  assign #(precharge_ns) precharge_far = ~pre_n;
  assign #(precharge_ns) park_far      = park;

  always @(precharge_far or park_far or read_wordline or replica_wordline)
    if (park_far === 1'b1) begin
      low = '1;
      replica_low = 1'b1;
    end else if (precharge_far === 1'b1 && read_wordline === 1'b0 && replica_wordline === 1'b0) begin
      low = '0;
      replica_low = 1'b0;
    end

  // Reads never overlap, so each process waits out its own bitline.
  always @(posedge read_wordline) begin
    read_row  = decoded;
    word_read = memory[decoded];
    #(bitline_ns());
    if (read_wordline)
      low = low | word_read;
  end

  always @(posedge replica_wordline) begin
    #(replica_bitline_ns());
    if (replica_wordline)
      replica_low = 1'b1;
  end

  // ------------------------------------------------------------------
  // done and idle
  // ------------------------------------------------------------------
  // Every delay is inertial, so a pulse shorter than its delay (an access
  // cut short by reset) never leaves done or idle stuck.
  logic read_done, write_done;
  real  done_release_ns;

  always @(done_fall_ns or wordline_fall_ns)
    done_release_ns = (done_fall_ns > wordline_fall_ns) ? done_fall_ns - wordline_fall_ns : 0.0;

  assign #(detector_ns, done_release_ns)      read_done  = replica_low & replica_wordline;
  assign #(write_done_ns, write_done_fall_ns) write_done = wwl_en;

  assign done = read_done | write_done;

  logic busy_read, busy_sense, busy_write;

  assign #(idle_fall_ns, idle_rise_read_ns)  busy_read  = rwl_en;
  assign #(idle_fall_ns, idle_rise_read_ns)  busy_sense = sae;
  assign #(idle_fall_ns, idle_rise_write_ns) busy_write = wwl_en;

  assign idle = ~(busy_read | busy_sense | busy_write);

  // ------------------------------------------------------------------
  // Sense and output latches
  // ------------------------------------------------------------------
  // core_ctrl ends sense enable on done, and its fall at the latches is the
  // sense instant. SO is held low while sense enable is low.
  logic sae_late, done_late, sense_enable;
  logic [15:0] sense_out, master;

  assign #(sense_enable_ns)  sae_late  = sae;
  assign #(done_to_sense_ns) done_late = done;

  assign sense_enable = sae_late & ~done_late;

  assign #(sense_inverter_ns) sense_out = low & {16{sense_enable}};

  always @(sense_enable or sense_out)
    if (sense_enable === 1'b1)
      master = sense_out;
    else if (sense_enable !== 1'b0)
      master = 'x;

  always @(negedge sense_enable)
    for (int column = 0; column < 16; column++)
      if (master[column] !== Q[column])
        Q[column] <= #(master[column] ? latch_rise_ns : latch_fall_ns) master[column];

  // ------------------------------------------------------------------
  // Write
  // ------------------------------------------------------------------
  // The cell flips write_ns after its wordline rises. A wordline that is
  // high while the drivers have let both bitlines go leaves the row unknown.
  logic [3:0]  row_written;
  logic [15:0] word_written;

  always @(posedge write_wordline) begin
    row_written  = decoded;
    word_written = data_latched;
    #(write_ns);
    if (write_wordline === 1'b1 && wde === 1'b1)
      memory[row_written] = word_written;
  end

  always @(write_wordline or wde)
    if (write_wordline === 1'b1 && wde !== 1'b1)
      memory[decoded] = 'x;

endmodule
