# Controller flow

The controller RTL (rtl/, top module nelquad_ctrl) is taken from SystemVerilog to a routed block by
the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, installed under $FLOW_HOME. The script
flow/run.sh runs the flow's `finish` target with the configuration flow/config.mk and the
constraints flow/nelquad_ctrl.sdc, checks the GDS with the kit's KLayout DRC deck, and times the
routed block at the slow and fast corners with flow/report.tcl. Synthesis uses the Yosys
SystemVerilog reader read_slang. The flow writes into build/flow/, which is emptied at every run.

You can run it with `make flow`, or as the sign-off's command bench with
`signoff sim signoff/nelquad.toml flow`. Both run benches/flow.py, which starts flow/run.sh, reads
the reports and prints these figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack over the slow and fast corners, with recovery |
| hold_slack_ns | worst hold slack over the slow and fast corners, with removal |
| violations | detailed routing violations plus antenna violations plus KLayout DRC markers |
| area_um2 | die area of the routed block, power ring included |
| cell_area_um2 | area of the standard cells without fill |
| cells | standard cells without fill |
| core_en_load_pf, full_en_load_pf, half_en_load_pf | capacitance on each enable output at slow, the enable buffer's input and the routed wire |
| core_en_slew_ns, full_en_slew_ns, half_en_slew_ns | 20 to 80 % transition at each enable output at slow |
| core_en_violations, full_en_violations, half_en_violations | slew and capacitance limits of the output's cell that the enable exceeds at slow, 0 to 2 |
| enable_violations | the three counts above summed, held at 0 by the project's own row flow_enable_limits |
| cpu_s | CPU seconds of the flow's processes (user and system) |

The bench fails with a message when a report is missing, a line it needs cannot be read, or
check_setup finds an unconstrained endpoint, a port without a delay, an unclocked register or a loop.
`python3 benches/flow.py --read` reads the last run in build/flow/ without running the flow again.
The flow needs openroad, yosys and klayout on the path and nothing from HOME.

## Files

| File | Contents |
|---|---|
| flow/run.sh | the flow, the DRC run and the timing report, in this order |
| flow/config.mk | the flow's design configuration |
| flow/nelquad_ctrl.sdc | clocks, port delays, derates and exceptions |
| flow/tracks.tcl | routing tracks on the cells' grid |
| flow/fastroute.tcl | global routing layers and their adjustment |
| flow/report.tcl | worst slack at each corner, the die and the enable outputs' load and slew at slow, after the flow |

## Constraints

| Clock | Port | Period | Source |
|---|---|---|---|
| clk90 | clk90 | 11.111 ns | the 180 MHz reference divided by 2 |
| fb2 | fb2 | 9.846 ns | the VCO divided by 64, taken at 6.5 GHz |

fb2 runs at 90 MHz in lock but follows the VCO before it. It is constrained at 6.5 GHz, above the
top of band 0 at ff (6.374 GHz at 0.85 V, Quadrature core, Tuning), so that a vctrl above the
window is covered too. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

Every cell and net delay is derated by 5 %, early by 0.95 and late by 1.05
(set_timing_derate in the SDC), so the flow repairs and reports with the derate. The inputs are
driven by sg13g2_buf_4 and the outputs carry 10 fF, except core_en, full_en and half_en. Each of
these drives only the input of an enable buffer in the analog top, 5.7 fF at slow from the charge
over the swing in a short ngspice run (Bias and enables, Enable buffers), so they carry 6 fF. The
flow places an sg13g2_buf_1 at every output port, and at slow the enables see 7.7 to 10.1 fF with
the routed wire, against the 0.3 pF that the cell is rated for.

| Ports | Constraint | Reason |
|---|---|---|
| reg_addr, reg_wdata, reg_we | input delay 0 to 2.22 ns on clk90 | the register port comes from clk90 logic outside, given 20 % of the cycle |
| vwin_lo, vwin_hi | input delay 2.78 to 10.33 ns on clk90 | the window comparators decide on the falling edges of ref, a quarter and three quarters of a clk90 cycle after its edge, and are read 2 ns later in their own bench, so 2 ns is allowed for them to settle |
| every output | output delay 0 to 2.22 ns on clk90 | 20 % of the cycle for the analog blocks and the register port |
| rst_n | false path | asserted asynchronously and released through a two-flop synchroniser in each domain |
| seq | max delay 11.111 ns, no hold check | asynchronous to clk90 and read through a two-flop synchroniser |

The clocks are asynchronous. Every clk90 to fb2 path ends on the first stage of a two-flop
synchroniser (the two counter gates, the watchdog's toggle and its acknowledge). Every fb2 to clk90
path starts at a Gray-coded counter bit or the watchdog flag, each into a two-flop synchroniser, or is
the watchdog flag's path to the locked, hold and cp_en outputs, which it gates directly because it
acts while clk90 is stopped. Both directions carry set_max_delay -ignore_clock_latency of one fb2
period and no hold check. The bound keeps the Gray code's bits within one fb2 cycle of each other, so
that a sampled count is the old or the new value.

## Changes to the RTL

Two changes were made in rtl/nelquad_ctrl.sv for the flow's timing:

- vwin_lo and vwin_hi go into clk90 flops, and the sequencer reads them one cycle (11.1 ns) later.
- STATUS.locked is taken from the clk90 lock flag and the synchronised watchdog flag, so no fb2
  signal reaches a clk90 flop without a synchroniser. The locked output is still gated by the
  watchdog flag directly.

After both, `signoff sim signoff/nelquad.toml logic` read failures 0, oob_flagged 1 and
unknown_outputs 0 (12.2 CPU seconds), and `make logic-sweep` passed every target with the worst lock
at 15.91 us (5.68 GHz), as before.

## Flow settings

The flow runs with CORNERS = slow fast, so placement, clock tree and routing repair timing at both
corners with a hold margin of 0.1 ns, and report.tcl reads the same two corners after routing. The
slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast corner sg13g2_stdcell_fast_1p32V_m40C.
Both corners take the one set of parasitics that the flow extracts with its own rules.

| Setting | Value | Reason |
|---|---|---|
| NUM_CORES | 2 | the share of the machine that the bench may take |
| CORE_UTILIZATION, PLACE_DENSITY | 25 %, 0.45 | less detailed routing CPU, see Design failures |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | a free site beside each cell for Metal2 access to its Metal1 pins |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | tracks on the site width and on a ninth of the row, where the cells' pins lie |
| FASTROUTE_TCL | layer adjustment 0.3 | leaves 30 % of each layer's tracks to the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

The KLayout DRC runs the kit's sg13g2_minimal deck with its density rules off. Those rules are the
global densities of Activ, Metal1 to Metal5 and TopMetal1 and TopMetal2 and their coverage in 800 um
windows, which are judged on the chip with its fill. The block has no fill of its own, and its Activ
density is set by its cells. The flow's LVS target does not work as installed, so no LVS is run.

## Results

Every figure below is from the flow bench (`python3 benches/flow.py`) run on 23 December 2026 in a
checkout of the RTL as it is now (routed layout, parasitics extracted by the flow, both corners from
that one set), with two other flows running beside it. The flow bench in the clean-clone run of
`.ci/run` started at 12:13 that day read the same slack, violations, area and cells in 317.8 CPU
seconds. The worst setup path is vwin_hi
into its clk90 flop at fast, where the clock tree is quickest against the port's input delay. The
worst hold path is the watchdog's toggle into its half-rate flop at fast, after the flow's hold
repair.

| Figure | Slow | Fast | Run |
|---|---|---|---|
| setup slack, 5 % derate | 0.834 ns | 0.711 ns | bench flow |
| hold slack, 5 % derate | 0.319 ns | 0.103 ns | bench flow |
| setup at slow and hold at fast without the derate | 0.879 ns | 0.104 ns | scratch deck derate.tcl on an earlier run with the former RTL |

| Figure | Value | Run |
|---|---|---|
| setup_slack_ns, hold_slack_ns | 0.711 ns, 0.103 ns | bench flow |
| detailed routing violations | 0 (395, 34 and 40 after the first three passes) | bench flow |
| antenna violations | 0 | bench flow |
| KLayout DRC markers, density rules off | 0 | bench flow |
| violations | 0 | bench flow |
| check_setup findings | none | bench flow |
| die area | 128,734 um2 (358.8 um square) | bench flow |
| cell area | 30,475 um2, 29 % of the core | bench flow |
| cells without fill | 1,778, of which 261 flops | bench flow |
| enable outputs at slow, load and slew | 7.9 fF and 66.2 ps (core_en), 8.4 fF and 68.4 ps (full_en), 8.3 fF and 66.2 ps (half_en), against 0.3 pF and 2.51 ns | bench flow |
| enable_violations | 0 | bench flow |
| slew, capacitance and fanout limits | all met, the tightest a fanout of 8 against 8 | scratch deck cdc.tcl on an earlier run with the former RTL |
| crossings | 4 paths from clk90 to fb2, each into a synchroniser, and 22 from fb2 to clk90 (18 Gray bits and the watchdog flag into synchronisers, the flag to locked, hold and cp_en), the least slack 6.86 ns | scratch deck cdc.tcl on an earlier run with the former RTL |
| CPU | 288.5 s on 2 cores, with two other flows beside it | bench flow |

The synthesised netlist has 1,621 cells, and the flow's repair and clock tree add the rest. The
synthesis maps the flattened design anew with a speed-driven script, so a change of one flop can move
the whole netlist, and the detailed router's CPU follows the netlist and its placement.

`make flow` runs the same bench script and was not run on its own. No LVS was run, the density
rules were not checked, and the typical corner was not timed.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Every output carried 10 fF, so the slack and the limits described a block that drives 10 fF, while core_en, full_en and half_en drove up to 2 pF of switch gate (Bias and enables, Enable buffers) | the analog top had no buffer on the enables | an enable buffer on each of the three in the analog top, whose 6 fF input the flow now loads them with, and the flow reports each one's load, slew and limit violations at slow |
| With the watchdog's half-rate toggle written as a flop enabled by a second one, the controller synthesised to 1,875 cells against 1,620, placed 1,946 on 139,375 um2, and the flow took 448 CPU seconds beside two other flows (697 in the clean-clone run started at 10:49 on 23 December 2026, whose whole run came to 12,930 s) | the speed-driven mapping of the flattened design; an XOR form gave 1,986 cells and 339 s in the same batch | the toggle as a two-flop Johnson counter, which maps to 1,621 cells and took 288.5 s in the same batch, every row met in all three |
| The first DRC run reported 14 markers | all of them were the deck's global density rules over the whole block (Activ, Metal1 to Metal5, their fill coverage, TopMetal1 and TopMetal2), since the block has no fill | the DRC runs with the density rules off, which the chip's fill must meet (written down above) |
| The first run to the routed block took about 1,030 CPU seconds, 736 of them in detailed routing and about 105 in each of the two pin access runs | with the cells abutted at 45 % utilization, pin access and the first routing pass (216 CPU seconds, 517 violations, mostly Metal2 spacing and shorts) were slow | a free site beside each cell cut pin access to about 29 CPU seconds and, at 35 % utilization, the whole flow to 507 CPU seconds, and 25 % gave 461 |
| After routing, STA found a path from the fb2 watchdog flag into the clk90 register read data (reg_rdata[0]) | STATUS.locked was the output locked, which the fb2-domain flag gates with no synchroniser | STATUS.locked is taken from the clk90 lock flag and the synchronised watchdog flag, and the logic bench still passes (failures 0, oob_flagged 1, unknown_outputs 0) |
| With the window comparators taken as settled 2 ns after ref falls, vwin_lo into the sequencer's band register would have had a setup slack of about -1.53 ns at slow (0.47 ns on an earlier run that allowed the comparators no time) | vwin_lo and vwin_hi fed the sequencer's logic directly, and the comparators' decision leaves a quarter of the clk90 cycle less their settling | both go into a clk90 flop at the top level, and the sequencer reads them a cycle later. The logic bench still passes, and the lock-time sweep reads the same worst lock (15.91 us at 5.68 GHz) |
