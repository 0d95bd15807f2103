==========================
range_ctrl OpenROAD flow
==========================

1 Flow
======

The range-control logic (rtl/range_ctrl.sv) is taken from RTL to GDS by the stock OpenROAD flow scripts on the ihp-sg13g2 platform, with the design configuration flow/config.mk and the constraints flow/constraint.sdc. Yosys reads the SystemVerilog through its built-in slang front end. The flow then places the cells, builds the clock tree, repairs setup and hold at the slow and the fast corner together, routes, inserts fill and streams the GDS. Every file it writes lies under build/flow, and nothing is written in the flow's own folder or in the source tree.

The script flow/run.py removes the results of the previous run, runs the flow on two cores and times the routed design again in OpenROAD, one corner to a session. Each session reads one Liberty view, the committed SDC with the clocks propagated, and the SPEF that the flow extracted with OpenRCX. Cell and net delays are derated by 5% (0.95 early, 1.05 late). A session stops if check_setup reports anything, so an unconstrained endpoint can never drop out of the worst slack. The script prints three figures, which the command bench "flow" in signoff/coolbeam.toml judges against the rows flow_slack_slow, flow_slack_fast and flow_routing. The slack at a corner is the worse of the setup and the hold slack, recovery and removal included. The violation count is the last one of the detailed router, and it must agree with the router's DRC report. A failed step, a missing file or an unreadable line ends the script with exit status 1 and no figure.

2 Settings
==========

The flow settings that differ from the platform's defaults are given in the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so that repair sees both corners
   * - CORE_UTILIZATION
     - 20%
     - The stock power grid needs a core about 55 um wide for its TopMetal straps.
   * - PLACE_DENSITY
     - 0.60
     -
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - Metal1 to Metal5 on the cells' grid, 0.48 um in x and 0.42 um in y
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - layer adjustment 0.3
   * - CTS_CLUSTER_SIZE
     - 8
     - The Liberty fanout limit of 8 binds the clock tree too.
   * - CTS_BUF_DISTANCE
     - 100 um
     -
   * - HOLD_SLACK_MARGIN
     - 0.25 ns
     - It costs 17 hold buffers and leaves 0.22 ns at the fast corner.
   * - SETUP_SLACK_MARGIN
     - 0.1 ns
     -
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells are left out.

3 Constraints
=============

The clock clk has a period of 10 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. The port constraints are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - rst_n
     - not timed from the pin
   * - range_req, boot_dis_req
     - maximum delay 10 ns to the first synchroniser stage, no hold check
   * - range, boot_dis, ready
     - output delay 0 ns to 2.0 ns

The requests are asynchronous and reach only the two-flop synchronisers. rst_n clears the registers at once and is released through range_ctrl's own two-flop reset synchroniser, whose output to the other registers is timed for recovery and removal.

4 Results
=========

The last run was made with ``make flow`` on 2026-12-22 and took 64 s. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst slack (ns)
     - 0.617
     - 0.229
     - at least 0
   * - Setup slack (ns)
     - 6.958
     - 7.447
     -
   * - Hold slack (ns)
     - 0.617
     - 0.229
     -
   * - Detailed-route violations
     - 0
     -
     - at most 0

The routed block holds 73 cells with 1419 um2 of cell area on a die of 11254 um2. Of these, 15 are sg13g2_dfrbpq_1 registers (two for the reset synchroniser, four for the request synchronisers, six for the count, and range, boot_dis and ready), and 18 are sg13g2_dlygate4sd3_1 cells that the flow added for the hold margin at the fast corner. A first run with a hold margin of 0.1 ns left a register-to-register path with 0.090 ns of hold slack at the fast corner, and the margin was raised to 0.25 ns.

5 Limits of the check
=====================

Both corners read the single set of parasitics that OpenRCX extracts for the platform, so neither corner takes a high or a low interconnect variant. The bench judges timing and routing only. The GDS is not checked for DRC or LVS here.
