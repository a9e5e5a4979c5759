# wake_seq on ihp-sg13g2 through the stock OpenROAD-flow-scripts flow (flow/run.sh runs it,
# with ATRELO_ROOT the project's root and WORK_HOME under its build/flow).
export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ATRELO_ROOT)/rtl/wake_seq.sv
export SDC_FILE      = $(ATRELO_ROOT)/flow/constraint.sdc
# the RTL is SystemVerilog (always_latch, size casts): yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# the flow repairs at both corners it is judged at: the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) Liberty, not the platform's copies
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# a little over-repair of hold, so that the signoff-style one-corner sessions stay positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# about 45 flops and a latch, placed inside the macro: the project's power grid (flow/pdn.tcl:
# Metal1 follow-pins and one Metal4 pair to the die's edges, no ring, no TopMetal) and a core
# margin of a few um instead of the platform's 17.5 um ring margin
export PDN_TCL          = $(ATRELO_ROOT)/flow/pdn.tcl
# the pins' edges inside the macro (flow/io.tcl)
export IO_CONSTRAINTS   = $(ATRELO_ROOT)/flow/io.tcl
export CORE_MARGIN      = 4
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, and buffers
# along the root
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100
# The tree is built on the gated clock alone (the clock gate's output, gclk): clk keeps
# running while en is low, and a tree on it (the stock flow gave it eight buf_4, for the
# latch and the gate's input) drew 3 uA at ff_hot in power-down. Small buffers: at 8 MHz
# the leaves' slew does not matter, their leakage does. CTS_ARGS replaces the stock
# arguments, so the settings above are passed again here.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) -buf_list "$(CTS_BUF_LIST)" \
  -clk_nets gclk

# tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
# router layer adjustment of 0.3
export MAKE_TRACKS   = $(ATRELO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ATRELO_ROOT)/flow/fastroute.tcl

# fill without decap cells (the platform's list has decap_4 and decap_8): the gaps that placement
# leaves at 60% utilisation took about 4.5 pF of them, and the rail still dipped 61.7 mV at the
# load of the wake's counts against the 60 mV row seq_rail_droop (signoff sim of seq_active at tt,
# 2026-12-24 23:54 to 2026-12-25 00:01 UTC, on a scratch copy); the rail's decoupling is
# seq_pwr's, about 40 pF (its MIM pair and the thick-oxide MOS under it)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the transistor netlist of the routed block is written from the kit's CDL
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
