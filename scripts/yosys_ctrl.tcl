# ------------------------------------------------------------------------------
# yosys_ctrl.tcl  map yb_ctrl to sky130_fd_sc_hd cells
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set source  $::env(RTL)
set netlist $::env(NETLIST)

# Cells kept out of the netlist: low-power cells with extra supply pins, probes,
# delay and clock-tree cells, clock gates, latches, scan and enable flops.
set dont_use {
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__probe*
    sky130_fd_sc_hd__dly*
    sky130_fd_sc_hd__clk*
    sky130_fd_sc_hd__dl*
    sky130_fd_sc_hd__sdl*
    sky130_fd_sc_hd__sdf*
    sky130_fd_sc_hd__sed*
    sky130_fd_sc_hd__edf*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# Elaborate
# read_slang lists the ports of this module out of their declared order, and the
# SPICE subcircuit takes its pin order from the netlist, so read_verilog is used.
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top yb_ctrl
synth -top yb_ctrl -flatten
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH*}

# Map to cells
dfflibmap -liberty $liberty {*}$dont_use_args
opt_clean
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Outputs that share a net (CEN with BEN, OT with CSEL) get their own buffer,
# because a SPICE subcircuit cannot tie two ports together.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Check and write
check -assert
select -assert-none {t:$*}
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
