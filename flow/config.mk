# Dolmen read logic on sky130hd

DOLMEN_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
DOLMEN_ROOT := $(patsubst %/,%,$(dir $(DOLMEN_FLOW)))
DOLMEN_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dolmen_rd
export DESIGN_NICKNAME = dolmen_rd
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(DOLMEN_ROOT)/rtl/*.sv))
export SDC_FILE = $(DOLMEN_FLOW)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DOLMEN_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DOLMEN_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Repair setup to 0.1 ns of slack, not 0: detailed routing moves the slack of the placed and
# globally routed design by a few tens of ps either way, and repairs to 0 ended 0.02 to 0.10 ns
# short at the slow corner after routing.
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export REMOVE_ABC_BUFFERS = 1

# Keep the side pins clear of the power grid. With the default margin of 1 um the grid's last met4
# strap lies at the core edge, and the met3 vias down to each rail sat within spacing of the met3
# pins beside them, which the router could not clear.
export CORE_MARGIN = 4

# Keep the delay cells out of repair. The resizer took clkdlybuf4s15_1, about 1 ns at the slow
# corner, for every port buffer and most fan-out buffers, and with matching footprints it could
# never size them up. The wclk delay line below places its cells by name.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* \
  sky130_fd_sc_hd__dlymetal6s*

# Place without timing, which took 7 of the 9 placement minutes and gained nothing against the
# paths that fail
export GPL_TIMING_DRIVEN = 0

# Delay line ahead of each wclk tree
export PRE_CTS_TCL = $(DOLMEN_FLOW)/pre_cts.tcl
export WCLK_DELAY_CELL = sky130_fd_sc_hd__clkdlybuf4s50_1
export WCLK_DELAY_CELLS = 3

# Port budgets follow the tree, so timing is repaired after the SDC is read again on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DOLMEN_FLOW)/post_cts.tcl
export DOLMEN_SDC = $(DOLMEN_FLOW)/constraint.sdc

# Antenna diodes ahead of detailed routing
export POST_GLOBAL_ROUTE_TCL = $(DOLMEN_FLOW)/post_grt.tcl

# The platform's DRC deck asks for four threads: keep KLayout on two of this run's cores
DOLMEN_CPUS := $(shell python3 -c "import os; print(','.join(map(str, sorted(os.sched_getaffinity(0))[:2])))")
export KLAYOUT_CMD = taskset -c $(DOLMEN_CPUS) klayout
