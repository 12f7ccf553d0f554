// ------------------------------------------------------------------
// ctrl_bench.sv: self-checking controller bench on the macro model
// ------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_bench;

  localparam real PERIOD_NS     = 10.0;
  localparam real HIGH_NS       = 4.0;
  localparam real HOLD_NS       = 2.0;
  localparam real SHORT_HIGH_NS = 1.0;
  localparam real SHORT_HOLD_NS = 0.5;
  localparam real STOP_NS       = 500.0;
  localparam real CHECK_NS      = 0.5;
  localparam real RESET_AT_NS   = 1.5;
  localparam real RESET_LOW_NS  = 5.0;
  localparam int  RANDOM_CYCLES = 2000;
  localparam int  DEFAULT_SEED  = 1;

  typedef enum {READ, WRITE, DESELECT} kind_t;
  typedef enum {NORMAL, SHORT, STOP_HIGH, STOP_LOW, RESET} shape_t;

  logic        CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, RST_N = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  wire  [15:0] Q;

  zapsram8_model macro (.CLK(CLK), .CEN(CEN), .WEN(WEN), .RST_N(RST_N), .A(A), .D(D), .Q(Q));

  // ------------------------------------------------------------------
  // Reference
  // ------------------------------------------------------------------
  logic [15:0] reference [0:15];
  bit          known     [0:15];
  logic [15:0] expected;
  bit          expected_known;
  bit          expected_read;
  string       expected_label;

  integer failures = 0, reads_checked = 0, writes = 0, cycles = 0;
  integer seed = DEFAULT_SEED, first_seed = DEFAULT_SEED;
  real    reset_at_ns = RESET_AT_NS;
  bit     finished = 1'b0;
  real    next_edge_ns, fall_ns;

  function automatic void fail(input string what);
    $display("failure: %.3f ns %0s", $realtime, what);
    failures = failures + 1;
  endfunction

  // Q must hold the last read's word through every later cycle.
  task automatic check_q();
    if (!expected_known)
      return;
    if ($isunknown(Q))
      fail($sformatf("Q is unknown (%h), not %h, after %0s", Q, expected, expected_label));
    else if (Q !== expected)
      fail($sformatf("Q is %h, not %h, after %0s", Q, expected, expected_label));
    if (expected_read)
      reads_checked = reads_checked + 1;
    expected_read = 1'b0;
  endtask

  // ------------------------------------------------------------------
  // Cycles
  // ------------------------------------------------------------------
  // Each call launches one cycle's inputs at the previous cycle's hold
  // point, checks Q just before the rising edge, gives the edge, and
  // returns at the hold point of the new cycle.
  task automatic step(input kind_t kind, input int row, input logic [15:0] word, input shape_t shape);
    real high_ns, period_ns, hold_ns, edge_ns;
    CEN = (kind == DESELECT);
    WEN = (kind != WRITE);
    A   = row[3:0];
    D   = word;

    if ($realtime < fall_ns)
      #(fall_ns - $realtime);
    CLK = 1'b0;
    #(next_edge_ns - CHECK_NS - $realtime);
    check_q();
    #(next_edge_ns - $realtime);
    CLK = 1'b1;
    edge_ns = $realtime;
    cycles = cycles + 1;

    case (kind)
      READ: begin
        expected       = reference[row];
        expected_known = known[row];
        expected_read  = known[row];
        expected_label = $sformatf("read of row %0d at %.3f ns", row, edge_ns);
      end
      WRITE: begin
        reference[row] = word;
        known[row]     = 1'b1;
        writes = writes + 1;
      end
      default: ;
    endcase

    high_ns = HIGH_NS;
    period_ns = PERIOD_NS;
    hold_ns = HOLD_NS;
    case (shape)
      SHORT: begin
        high_ns = SHORT_HIGH_NS;
        hold_ns = SHORT_HOLD_NS;
      end
      STOP_HIGH: begin
        high_ns = STOP_NS;
        period_ns = STOP_NS + PERIOD_NS - HIGH_NS;
      end
      STOP_LOW:
        period_ns = STOP_NS;
      RESET:
        reset_in_access(kind, row);
      default: ;
    endcase
    fall_ns = edge_ns + high_ns;
    next_edge_ns = edge_ns + period_ns;
    #(hold_ns);
  endtask

  // RST_N falls 1.5 ns after the edge rather than at the hold point, so
  // that it lands before the access's done at tt; +reset_at_ns=R moves
  // the instant. A read's word and a write's row are unknown after the
  // reset.
  task automatic reset_in_access(input kind_t kind, input int row);
    fork
      begin
        #(reset_at_ns) RST_N = 1'b0;
        #(RESET_LOW_NS) RST_N = 1'b1;
      end
    join_none
    if (kind == READ) begin
      expected_known = 1'b0;
      expected_read  = 1'b0;
    end else if (kind == WRITE) begin
      known[row] = 1'b0;
      writes = writes - 1;
    end
  endtask

  // D is unknown outside writes, so a write that takes another cycle's
  // data stores x.
  task automatic read(input int row, input shape_t shape = NORMAL);
    step(READ, row, 16'hxxxx, shape);
  endtask

  task automatic write(input int row, input logic [15:0] word, input shape_t shape = NORMAL);
    step(WRITE, row, word, shape);
  endtask

  task automatic deselect(input shape_t shape = NORMAL);
    step(DESELECT, 0, 16'hxxxx, shape);
  endtask

  // ------------------------------------------------------------------
  // Patterns
  // ------------------------------------------------------------------
  function automatic logic [15:0] checkerboard(input int row);
    return row[0] ? 16'haaaa : 16'h5555;
  endfunction

  function automatic logic [15:0] row_word(input int row);
    logic [3:0] bits;
    bits = row[3:0];
    return {bits, ~bits, bits ^ 4'h5, ~bits ^ 4'h9};
  endfunction

  task automatic write_all(input int pattern);
    for (int row = 0; row < 16; row++)
      case (pattern)
        0: write(row, checkerboard(row));
        1: write(row, ~checkerboard(row));
        default: write(row, row_word(row));
      endcase
  endtask

  task automatic read_all(input bit descending = 1'b0);
    for (int index = 0; index < 16; index++)
      read(descending ? 15 - index : index);
  endtask

  // ------------------------------------------------------------------
  // Directed cycles
  // ------------------------------------------------------------------
  task automatic directed();
    // every row
    write_all(0);
    read_all();
    write_all(1);
    read_all(1'b1);
    write_all(2);
    read_all();

    // back to back
    write(3, 16'h0000);
    read(3);
    write(3, 16'hffff);
    read(3);
    read(4);
    write(4, 16'h0ff0);
    read(4);
    read(12);
    read(3);
    write(5, 16'hc3c3);
    write(6, 16'h3c3c);
    read(5);
    read(6);
    write(7, 16'h8001);
    read(8);
    read(7);

    // deselected cycles
    read(9);
    deselect();
    deselect();
    read(10);
    deselect();
    write(9, 16'h7ffe);
    deselect();
    read(9);
    deselect();

    // stops
    read(11, STOP_HIGH);
    read(12);
    write(11, 16'h1248, STOP_HIGH);
    read(11);
    deselect(STOP_HIGH);
    read(13);
    write(13, 16'h4821, STOP_LOW);
    read(13);
    deselect(STOP_LOW);
    deselect();
    read(14);
    read(15, STOP_LOW);
    read(0);

    // short high phase
    write(1, 16'hedb7, SHORT);
    read(1, SHORT);
    read(2, SHORT);
    deselect();
    read(1, SHORT);
    write(2, 16'h1357, SHORT);
    read(2, SHORT);
    deselect(SHORT);
    read(2);
    read(1, SHORT);
    read(0);

    // reset in a read
    read(6);
    read(5, RESET);
    deselect();
    read_all();

    // reset in a write
    write(8, 16'h0000);
    write(8, 16'hffff, RESET);
    deselect();
    read_all();
    write(8, 16'h5aa5);
    read(8);
    read_all(1'b1);
  endtask

  // ------------------------------------------------------------------
  // Random cycles
  // ------------------------------------------------------------------
  task automatic random_cycles(input int count);
    int     choice, row;
    shape_t shape;
    for (int cycle = 0; cycle < count; cycle++) begin
      choice = $unsigned($random(seed)) % 100;
      row    = $unsigned($random(seed)) % 16;
      if ($unsigned($random(seed)) % 10 == 0)
        shape = SHORT;
      else
        shape = NORMAL;
      if (choice < 40)
        read(row, shape);
      else if (choice < 80)
        write(row, $random(seed), shape);
      else
        deselect(shape);
    end
  endtask

  // ------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------
  function automatic void summary();
    $display("failures = %0d", failures);
    $display("reads_checked = %0d", reads_checked);
    $display("writes = %0d", writes);
    $display("cycles = %0d", cycles);
    $display("seed = %0d", first_seed);
  endfunction

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("reset_at_ns=%f", reset_at_ns));
    first_seed = seed;
    for (int row = 0; row < 16; row++) begin
      reference[row] = 'x;
      known[row]     = 1'b0;
    end
    expected_known = 1'b0;
    expected_read  = 1'b0;
    fall_ns        = 0.0;
    next_edge_ns   = PERIOD_NS;
    #3 RST_N = 1'b1;

    directed();
    random_cycles(RANDOM_CYCLES);
    deselect();
    #(next_edge_ns - CHECK_NS - $realtime);
    check_q();

    if (reads_checked == 0)
      fail("no read was checked");
    finished = 1'b1;
    summary();
    $finish;
  end

  // The run can end early only through a $finish or $fatal elsewhere.
  final
    if (!finished) begin
      fail($sformatf("run ended after %0d cycles", cycles));
      summary();
    end

endmodule
