Controller layout flow
======================

The conversion controller (rtl/mastif_ctrl.sv) is taken through the stock OpenROAD-flow-scripts
flow on sky130hd, from the RTL to a routed and filled layout (6_final.odb). The script then times
the routed layout at a slow and a fast corner and counts the violations the detailed router left.
The run is a bench of the sign-off configuration:

   signoff sim signoff/mastif.toml flow

``make flow`` runs the same script, tools/run_flow.py. It copies flow/ and the RTL to
build/flow, runs the flow there, times the result and prints the three figures below. Every run
starts from an empty build/flow, and it fails when the flow fails or a report is missing or
cannot be read.

Clocks and constraints
----------------------

The controller has two clocks, both 1 MHz. The clock gate passes clk out as gck to the analog
phase generator, and p1 comes back from it to clock every register through a kit clock buffer.
The timer cannot follow that loop, so flow/mastif_ctrl.sdc creates clk and p1 as two clocks on
their own ports and leaves gck without an output delay. en is asynchronous to clk, so no path from
it is timed. It only reaches the clock gate's latch, the reset synchroniser and bias_en, and a gck
pulse that the latch cuts short as en changes reaches registers that en holds in reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Clock
     - Delay
   * - clk, p1
     - clk, p1
     - period 1000 ns
   * - en (in), bias_en (out)
     - none
     - false path
   * - bias_ok, cmp (in)
     - p1
     - 200 ns
   * - int_rst, bs, sel, swap, vsel, count, ready (out)
     - p1
     - 200 ns

Settings
--------

The flow repairs timing at both corners (CORNERS = slow fast). The slow corner uses the kit's
ss Liberty at -40 C and 1.60 V, because there is none at 1.7 V, and the fast corner the ff one at
100 C and 1.95 V. The floorplan sets 40 % core utilization (CORE_UTILIZATION) and the placer a
density of 0.60 (PLACE_DENSITY). The router's seed is fixed (OR_SEED = 1), and repeated runs give the same
figures.

The RTL places some kit cells by hand: the clock gate, the clock buffer on p1 and the drivers of
the long wires into the analog blocks. A hook before the floorplan (flow/keep_cells.tcl) marks
all 28 of them dont-touch, and DONT_BUFFER_PORTS = 1 keeps the flow from adding port buffers
behind them. The hook fails if it finds a different number of these cells.

Timing and figures
------------------

After the flow, flow/timing.tcl reads 6_final.odb with the parasitics the flow extracted
(6_final.spef) and the same SDC, propagates the clocks and sets a 5 % derate (early 0.95,
late 1.05) on every cell and net. It reports the worst path of each path group at each corner,
for max and for min delay. The script takes the worst over both corners and all groups.
setup_slack_ns thus also covers recovery, clock-gating and output checks, and hold_slack_ns
covers removal and clock-gating hold. route_violations is the count in the detailed router's DRC report
(5_route_drc.rpt), which must agree with the router's last count in its log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst path
   * - setup_slack_ns
     - 297.736
     - 299.295
     - bs_q, clocked on the falling edge of p1, to the output bs
   * - hold_slack_ns
     - 0.172
     - 0.145
     - removal at count[11] as sync[1] releases the reset

The detailed router reached zero violations in its fourth pass (route_violations = 0). The
routed layout is 85 um square and holds 263 cells besides taps and fill, 52 of them flip-flops.

The tightest hold check is the release of the synchronised reset, because rst_n leaves sync[1] on
the same p1 edge that clocks the counters.

One run took 95 s of wall time and 127 s of CPU time on 2 cores (NUM_CORES = 2, which the script
uses unless the environment sets it).
