export DESIGN_NAME     = pll_top
export DESIGN_NICKNAME = pll_top
export PLATFORM        = ihp-sg13g2

export PLL_FLOW_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLL_ROOT      := $(abspath $(PLL_FLOW_DIR)/..)

# synthesis
# the flow bench synthesises its own copy of rtl/, which its activity run then simulates as RTL
export PLL_RTL            ?= $(PLL_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(filter-out %/pll_logic_cosim.sv,$(wildcard $(PLL_RTL)/*.sv))
export SDC_FILE           = $(PLL_FLOW_DIR)/pll_top.sdc

# with the stock Kogge-Stone map of the carry chains, abc -fast inside synth ran for over
# 11 CPU-minutes without an end, so the arithmetic is mapped by yosys' own Booth pass instead
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1

# cts and post-cts repair read the sdc again under this name, because SDC_FILE is gone by then
export PLL_SDC_FILE = $(PLL_FLOW_DIR)/pll_top.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# At 50% the detailed router started from about 4400 violations and took 13 minutes on four
# threads, at 35% it took 9, with the worst setup slack at slow within 0.3 ns of the denser die
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(PLL_FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves are clustered by 8 at most.
# The free clk_ref flip-flops lie scattered among gated ones, and a diameter of 50 um left their
# clusters at about 5 sinks. Trees of sg13g2_buf_2 drew 1.0 mW in TRACK after the tree, against
# 2.4 mW from sg13g2_buf_8 at 50 um, with no slew violation and hold slack at fast within 3 ps of it.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 100
export CTS_BUF_LIST           = sg13g2_buf_2
export CTS_BUF_DISTANCE       = 200
export SKIP_CTS_REPAIR_TIMING = 1

# The stock arguments with the values above and no dummy loads. On the placed logic, 200 um
# between buffers and no dummy loads drew 0.09 mW less in TRACK after the tree than 100 um with
# dummy loads, with the worst setup slack at slow 0.04 ns better and hold at fast 0.04 ns better.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) \
                  -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load
export POST_CTS_TCL           = $(PLL_FLOW_DIR)/post_cts.tcl

# hold repaired to 0.05 ns after the tree came out of routing at -0.3 ps at fast
export HOLD_SLACK_MARGIN      = 0.1

# timing repair
# The band search's multiplier and the PI filter's adders miss setup at slow by several ns,
# which no sizing or buffering recovers, so repair is bounded by count: a tenth of the failing
# endpoints, 200 passes after the tree and none after global routing. Hold is repaired after the
# tree with the margin above.
export TNS_END_PERCENT          = 10
export SKIP_INCREMENTAL_REPAIR  = 1
export PLL_SETUP_REPAIR_PASSES  = 200

# routing
export FASTROUTE_TCL = $(PLL_FLOW_DIR)/fastroute.tcl

# decap cells as fill after routing break the rules, so fill uses filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the flow runs late in CI beside the transistor loop, when most other benches have ended
export NUM_CORES = 4
