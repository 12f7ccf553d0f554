# ------------------------------------------------------------------
# zapsram8_ctrl.tcl: controller synthesis onto sky130_fd_sc_hd
# ------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/syn/zapsram8_ctrl.json
set verilog build/syn/zapsram8_ctrl.v

# Excluded cells
# Power-gating, isolation and keeper cells need supplies or sleep controls of
# their own. The probe cells and the delay gates have no logic use here.
set excluded {*lpflow* *probe* *dlygate* *dlymetal* *clkdly* *_8 *_12 *_16 *_6}
set dont_use {}
foreach pattern $excluded {
  lappend dont_use -dont_use $pattern
}

# ------------------------------------------------------------------
# Language check
# ------------------------------------------------------------------
yosys read_slang rtl/zapsram8_ctrl.sv
yosys design -reset

# ------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------
# read_slang lowers latches itself and drops their asynchronous resets, so
# Yosys's own frontend elaborates the design and proc keeps them as $adlatch.
yosys logger -nowarn {Latch inferred for signal}
yosys read_verilog -sv rtl/zapsram8_ctrl.sv
yosys read_liberty -lib $liberty
yosys hierarchy -check -top zapsram8_ctrl
yosys proc
yosys flatten
yosys opt -full
yosys check -assert
yosys techmap
yosys opt

# ------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------
# The kit has no set latch, so a set latch becomes a reset latch that
# stores the inverse.
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt

# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# rwl_en and sae are one function, so sae gets a buffer of its own rather
# than sharing a net with rwl_en.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
# The benches simulate the JSON through netlist_to_spice.py, and the stock
# flow places and routes the Verilog, so both come from this one design.
file mkdir [file dirname $netlist]
yosys write_json $netlist
yosys write_verilog -noattr -noexpr -nohex -nodec $verilog
