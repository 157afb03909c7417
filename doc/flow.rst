===============================
damsac controller layout flow
===============================

1. Design
=========

The controller (rtl/damsac_ctrl.sv) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts (ORFS) flow of the sky130hd platform. ``make flow`` runs tools/flow.py in build/flow, and the sign-off bench ``flow`` runs the same script in its own run folder. Each run starts from an empty folder, and every output of the flow stays in that folder.

The script runs ORFS to the end of the finishing stage (6_final.odb and 6_final.gds), then times the routed design in two further OpenROAD sessions, one for each Liberty corner, with flow/sta.tcl. It prints the figures as ``name = number`` lines and exits non-zero when a stage fails or a figure cannot be read.

2. Settings
===========

The flow settings are in flow/config.mk and the constraints in flow/damsac_ctrl.sdc. The table lists the settings that differ from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNERS
     - slow fast
     - setup and hold are repaired at both corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - 1.60 V and 100 °C, below the converter's 1.62 V and 70 °C
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the kit's fastest Liberty, 1.95 V and -40 °C (the converter reaches 1.98 V)
   * - SLOW_RCX_RULES, FAST_RCX_RULES
     - rules.openrcx.sky130A.max.calibre, .min.calibre
     - extraction for the timing sessions (read by flow/sta.tcl)
   * - HOLD_SLACK_MARGIN
     - 0.15 ns
     - hold repair leaves some slack at the fast corner
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     - small block, routes without congestion
   * - NUM_CORES
     - 2
     - the machine is shared
   * - TMPDIR
     - /tmp
     - ABC hangs under a long TMPDIR

The clock is 2500 ns (400 kHz). Every timing check carries a derate of 0.95 on early and 1.05 on late delays, on cells and nets. Inputs are driven by a sky130_fd_sc_hd__buf_2, and every output carries 20 fF. The port delays are given in the table below. comp is timed from the falling clock edge, because the latch decides after the falling edge that strobes it and the decision is taken at the next rising edge. The phase outputs change at both edges, so the same budget applies after each edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Clock edge
     - Max delay (ns)
     - Min delay (ns)
   * - rst_n, bits[3:0]
     - rising
     - 500
     - 0
   * - comp
     - falling
     - 200
     - 0
   * - code[11:0], valid
     - rising
     - 500
     - 0
   * - pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe
     - rising and falling
     - 500
     - 0

3. Figures
==========

The five figures of the specification's flow rows are read from the routed design. The sources of each figure are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - drc_violations
     - detailed router's count after its last iteration (detailedroute__route__drc_errors in 5_2_route.json)
   * - antenna_violations
     - nets reported by check_antennas on 6_final.odb
   * - unrouted_nets
     - signal nets of two or more pins without a wire in 6_final.odb
   * - violations
     - sum of the three counts above
   * - setup_slack_slow_ns, hold_slack_slow_ns
     - worst slack on 6_final.odb with the slow Liberty only and OpenRCX parasitics from sky130A's max calibre rules
   * - setup_slack_fast_ns, hold_slack_fast_ns
     - worst slack on 6_final.odb with the fast Liberty only and OpenRCX parasitics from sky130A's min calibre rules

Both timing sessions read the committed SDC with its derates and propagate the clock. The worst slacks include the recovery and removal checks of the asynchronous reset.

4. Results
==========

The results below come from a run of ``signoff sim signoff/damsac.toml flow`` at this design (the controller at 6 to 12 bits), on the routed layout with extracted parasitics. A run of ``tools/flow.py`` in an empty folder, as ``make flow`` runs it, gave the same figures. The flow's own final report, which loads both corners in one session with the platform's nominal RC rules, gave 747.29 ns setup and 0.18 ns hold slack.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - violations (DRC, antenna, unrouted)
     - 0
     - 0 (0, 0, 0)
   * - setup_slack_slow_ns
     - 0 or more
     - 747.28
   * - hold_slack_slow_ns
     - 0 or more
     - 0.475
   * - setup_slack_fast_ns
     - 0 or more
     - 749.08
   * - hold_slack_fast_ns
     - 0 or more
     - 0.181

At both corners the worst setup paths run from the rising-edge phase flip-flops to the phase outputs (phi_1, pre, phi_s), checked at the falling edge that follows, where the 500 ns output budget leaves about 747 ns of the half cycle. The recovery checks of rst_n at the falling-edge flip-flops follow within 1.3 ns. At both corners the worst hold check is the removal check of rst_n at the rising-edge flip-flops. Its minimum delay is 0 ns, and hold repair has put a delay cell (sky130_fd_sc_hd__dlygate4sd3_1) in its path.

The same run placed the cells listed below in a die of 88.2 by 88.2 um (7781 um²). The standard cells take 3695 um², 51 % of the core, and 645 fill cells complete the rows. The 12-bit mode added ten flip-flops to the 10-bit controller: a fifth counter bit, two decision and two code bits, and the four registered bits pins with the changed and settling flags in place of the first-frame flag.

.. list-table::
   :header-rows: 1

   * - Cell class
     - Count
   * - Flip-flops
     - 58
   * - Multi-input logic
     - 178
   * - Inverters
     - 8
   * - Timing repair buffers
     - 42
   * - Clock buffers and inverters
     - 16
   * - Tap cells
     - 99
   * - Total
     - 401

The two runs took 128 and 118 s of wall time and 171 and 157 s of CPU time on two cores.

5. Not checked
==============

The flow's LVS (``make lvs``) fails as installed, so the routed layout is not compared with its netlist. The GDS is not checked by KLayout or Magic DRC, and only the detailed router's own rule check is counted. The routed netlist is not simulated and not proven equal to the RTL. The reset is timed as if released after a rising clock edge, so a release at an arbitrary time is not covered. The typical corner is not timed, and the 5 ns edges of the bench's clock are not modelled at the clk port. Power and IR drop are reported by the flow but not judged.
