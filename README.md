# nelquad

nelquad is a 5.76 GHz quadrature clock PLL for the quarter-rate transmitter of a 23 Gb/s serial link,
on IHP SG13G2 1.2 V CMOS. It multiplies a 180 MHz reference by 32. Its oscillator is a series-coupled
LC quadrature oscillator (S-QOSC) with a mode-select capacitor at each series node, which makes the two
quadrature modes non-degenerate, so only I-leads-Q meets the start-up condition and no sequence
correction follows the core (Bagheri, Design Techniques in CMOS LC Quadrature Oscillators for Broadband
Applications, sections 4.1 and 4.4.1). A further CML divide-by-2 gives 2.88 GHz quadrature clocks for
11.5 Gb/s lanes (half mode).

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cmim
capacitors, one block a file in `cells/`. A small SystemVerilog controller in `rtl/` starts the core,
checks its sequence, searches the band and tracks drift. A real-number SystemVerilog model of the analog
part (`model/`), fitted at each corner from transistor runs, closes the loop around the controller for
lock time and for the comparison with the transistor loop.

## Block diagram

```
ref 180M -> clkbuf -> ref_buf -> pfd -up/dn-> cp -> lf --vctrl--> qvco + 2 coils --I--> cmlbuf out I -> ck_i 5.76G
                                                ^ hold              ^ band[3:0]   |   +-> cmlbuf int I -> D1 -> D2 -> cml2cmos -> T1 -> T2 -> T3 -> clkbuf -> fb
                                              bias -> every tail                  +-Q--> cmlbuf out Q -> ck_q 5.76G
                                                                                  |   +-> cmlbuf int Q -> D3 -> cmlbuf hout I, Q -> hck_i, hck_q 2.88G
                                                                               seqflop (clock int I, data int Q) -> seq
fb -> T4 -> fb2 90M      ref_buf -> T5 -> clk90 90M      ref -> vwin (vctrl against 11/30 and 19/30 of vdd) -> lo, hi
ctrl (rtl/, clk90): sequencer, band search, lock and loss of lock, drift tracking, watchdog, registers
     -> band[3:0], core_en, cp_en, hold, full_en, half_en, seq_en, locked, error
```

## Results

Every figure below comes from `signoff run` on both configurations as `make test` runs it in
`.ci/run` on a clean clone, at tt (1.2 V, 27 C), ss (1.14 V, 105 C, wcs passives) and ff (1.26 V,
-40 C, bcs passives); the run started at 12:13 on 23 December 2026 and ended with status 0.
`signoff/nelquad.toml` and `signoff/qvco.toml` both read SIGNOFF PASS, with every row met. The items
that are still open stand in `signoff/pending` (the datasheet, the crossed corners, the wiring's share
of the core's noise and others), none of which signoff judges. The Netlist column says what each row
simulated: "extracted core" is the quadrature core's capacitance-only extraction of the drawn layout
with every other cell from its schematic (signoff's own table calls these rows schematic, because the
other cells have no layout), "schematic" has no quadrature core in its bench, and "model" is the
real-number or linear model fitted from the extracted core's runs. A row with mismatch seeds gives the
worst of six seeds at every corner. Only the last line of `signoff`, SIGNOFF PASS, is a sign-off. The
`signoff run` processes took 10,034 s (nelquad) and 301 s (qvco) of user and system CPU, 10,335 s in
all, within the 12,600 that CI allows. The run started at 10:49 on the same day, on the same
transistor benches, read every row alike and took 12,930 s, of which 697 s were the flow's on an
earlier form of the watchdog's toggle (`doc/flow.md`, Design failures) and the rest the machine's
speed in that hour (`doc/loop.md`, Runs at once).

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| lowest band frequency, band 15 at the comparators' low tap plus their 5 mV allowance | at most 5.62 GHz | 5.452 GHz | ff | extracted core | met |
| highest band frequency, band 0 at the high tap less the allowance | at least 5.90 GHz | 6.019 GHz | ss | extracted core | met |
| overlap of adjacent bands inside the same window | at least 30 % of a step | 44.7 % | ss | extracted core | met |
| I leads Q at the outputs, from a Q-leads-I start, bands 0 and 15 | 87 to 93 deg | 88.35 deg (88.35 to 91.54) | ss, seed 1 | extracted core | met |
| sequence flop reads right in both orders | 1 | 1 | every corner | extracted core | met |
| full-rate swing into the serializer input | at least 400 mVppd | 597 mVppd | ss | extracted core | met |
| 2.88 GHz I leads Q | 87 to 93 deg | 92.4 deg (88.1 to 92.4) | ss, seed 3 | schematic | met |
| 2.88 GHz swing | at least 400 mVppd | 807 mVppd | ss | schematic | met |
| reference spur, fb through the product's own output stage | at most -42 dBc | -62.0 dBc | ss | extracted core | met |
| lock on transistors at tt | 1 | 1 | tt | extracted core | met |
| lock on transistors at every corner, static phase error within 50 ps | 1 | 1 (static error +0.1 to +5.4 ps) | tt, ss, ff | extracted core | met |
| power at tt, clock buffers and enable buffers included | at most 45 mW (stretch 30) | 27.5 mW | tt | extracted core | met |
| model against transistors, phase step, on the gain measured at the lock point | at most 20 % | 10.9 % | ff | extracted core and model | met |
| model against transistors over the whole settling run from its own preset, rms difference over the transistors' rms error (own row settle_agree, design review R26) | at most 10 % | 5.22 % | ff | extracted core and model | met |
| bandwidth at the lowest KVCO over the window widened by the comparators' 5 mV allowance | at least 2.0 MHz | 2.10 MHz | ss | model | met |
| bandwidth at the highest KVCO over the same window | at most 4.5 MHz | 3.76 MHz | ff | model | met |
| jitter-transfer peaking | at most 1.5 dB | 1.46 dB | ff | model | met |
| lock from reset, band search included, worst of six targets at four core start phases | at most 20 us | 18.4 us | ss | model | met |
| lock runs judged bad: oscillator beyond 0.1 % of its target, or phase error not settled within 2 ps from 1 to 2 us after the flag (own row model_lock_cases, design review R28) | 0 | 0 | tt, ss, ff | model | met |
| window comparator trip from its tap (the project's own row, vwin_offset) | at most 5 mV | 4.22 mV | ss, seed 5 | schematic | met |
| VCO cycles in every fb cycle that holds core_en's start, the sequence check, a band change and both mode changes, the enables driven through their buffers (own rows modes_count_min, modes_count_max, and _cold at ss and -40 C) | exactly 32 | 32 | tt, ss, ff and ss at -40 C | extracted core | met |
| sequence flop after the start, the band change and each mode change (own rows modes_seq and modes_seq_cold) | 1 | 1 | tt, ss, ff and ss at -40 C | extracted core | met |
| logic bench failures, out-of-band flag, unknown outputs after reset (Icarus), every case on the model bench's fits at tt, ss and ff | 0, 1, 0 | 0, 1, 0 | tt | model | met |
| the controller's cases on the fit the model bench writes at each corner (own rows model_logic and model_logic_oob, design review R25) | 0, 1 | 0, 1 | tt, ss, ff | model | met |
| reference watchdog's loss flags while the reference runs, fb2's edges on clk90's plus a random +-1 or +-0.1 ps, watchdog alone and a whole controller in lock (own row logic_watchdog, design review R34) | 0 | 0 | tt | RTL in Icarus | met |
| controller setup and hold slack at slow and fast with a 5 % derate, routed with the kit's OpenROAD flow | at least 0 ns | 0.711 ns, 0.103 ns | fast | routed controller | met |
| routing, antenna and DRC violations of the routed controller | 0 | 0 | | routed controller | met |
| slew and capacitance limits at slow on core_en, full_en and half_en, each loaded by its enable buffer (own row flow_enable_limits) | 0 | 0 (7.9 to 8.4 fF, 66 to 68 ps) | slow | routed controller | met |
| I leads Q on the drawn core alone (`signoff/qvco.toml`) | 87 to 93 deg | 89.60 deg (89.60 to 89.90) | tt | extracted core | met |
| tank Q at 5.76 GHz with the wiring's resistance over Q with it shorted, codes 0000 and 1111 (own row tank_q_ratio, `signoff/qvco.toml`, tt only) | at least 0.9 | 0.931 (0.931 to 0.953) | tt | resistance extraction | met |
| drawn core DRC errors and LVS (`signoff/qvco.toml`) | 0, match | 0, match | | layout | met |
| integrated random jitter, 10 kHz to 90 MHz, reference noiseless (estimate from the core's impulse sensitivity and every block's .noise, shaped by the linear loop; `doc/noise.md`) | at most 1.5 ps (stretch 1.1) | 0.485 ps (0.213 to 0.485) | ss | extracted core, schematic cells and model | met, stretch met |

The loop's own figures (lock point, gain, settling error, step correction, static phase error) are in
`doc/loop.md`, the model bench's (KVCO over the pickable bands, the comparators' allowance, vctrl
load, hold settling, the mode shift) in `doc/loop_model.md`, the window comparators and the detector
buffers in `doc/logic_cells.md`, the enables and the modes bench in `doc/bias.md`, and the
controller's cases in `doc/controller.md`, the controller's flow in `doc/flow.md`. The crossed
corners (slow and cold, fast and hot at low supply, passives against transistors) and the oscillator's
drift and supply pushing are run outside CI (`make crossed`, `make drift`) and recorded in
`doc/corners.md`, with the failures found there listed in `signoff/pending`.

The quadrature core is drawn (`make layout`, `layout/qvco.tcl`, `doc/layout.md`) in 51,861 um2. It
passes the kit's DRC and LVS, and the tank bench holds its tanks' Q on a resistance extraction. Every
bench that holds the core, in `signoff/nelquad.toml` and in `signoff/qvco.toml`, simulates its
capacitance-only extraction, with 129.6 to 130.5 fF of wiring a tank node, and the loop is fitted from
the extracted core's own runs. The bands are judged at the window comparators' taps, where the loop
can settle (design review R22). The level converter behind D2 is coupled at DC, so fb runs from
the first cycles after core_en at ss and -40 C as at every sign-off corner (design review R24), and the
controller's core_en, full_en and half_en reach their switch gates through transistor buffers in the
clock generator (`cells/enbuf.spice`, design review R23).

![Drawn quadrature core: each tank's devices on one row between its two TopMetal1 plates, the coupling devices at the centre, the Q half mirroring the I half](doc/layout.png)

The CPU seconds of each bench in the run started at 12:13, summed over its runs as `make cpu` prints
them, are as follows.

| Bench | Runs | tt | ss | ff | ss at -40 C | All |
|---|---|---|---|---|---|---|
| loop | 3 | 1,637 | 1,377 | 1,835 | | 4,848 |
| noise | 3 | 446 | 365 | 388 | | 1,199 |
| core | 21 | 287 | 272 | 332 | | 891 |
| model | 3 | 168 | 159 | 182 | | 509 |
| tuning | 3 | 148 | 128 | 162 | | 437 |
| modes | 4 | 102 | 97 | 112 | 99 | 409 |
| pfdcp | 3 | 135 | 126 | 138 | | 399 |
| vwin | 18 | 133 | 118 | 118 | | 369 |
| flow | 1 | 318 | | | | 318 |
| halfrate | 21 | 24 | 19 | 17 | | 60 |
| logic | 1 | 55 | | | | 55 |
| drawn, extracted core (`signoff/qvco.toml`) | 3 | 29 | 27 | 32 | | 87 |
| tank, resistance extraction (`signoff/qvco.toml`) | 1 | 16 | | | | 16 |
| fault_pump_mirror (model bench at three corners) | 3 | | | | | 340 |
| fault_watchdog_toggle (logic bench) | 1 | | | | | 46 |
| fault_override_holdoff (logic bench) | 1 | | | | | 42 |
| fault_lock_windows (logic bench) | 1 | | | | | 21 |
| fault_search_compare (logic bench) | 1 | | | | | 10 |
| fault_mode_select (layout and drawn bench at three corners) | 3 | | | | | 82 |
| fault_thin_tank (layout and tank bench at tt) | 1 | | | | | 15 |
| fault_coupling_wire (layout and LVS) | 0 | | | | | |
| total | 96 | | | | | 10,153 |

The machine's speed moves the total by 10 % or more between runs of the same code (`doc/loop.md`,
Runs at once). The pfdcp, tuning, core, halfrate, modes and vwin benches were shortened for the noise
bench, each against a side-by-side run of its former deck with the same figures (their notes' tables
of levers). The ten-cycle runs and the modes bench use ngspice's KLU solver. The benches hold ngspice
to one run a core across every bench that signoff runs at once; NQ_SLOTS sets another count.

## Getting started

On a fresh machine, run one closed loop at the typical corner, then the whole test:

```
make loop
make test
```

`make test` is what CI runs (`.ci/run` installs the packages and draws the core with `make layout-build` first). It runs the unit tests, then
`signoff run` on every configuration in `signoff/`, prints the CPU time of each bench and of the whole
run, prints the open items of `signoff/pending`, and ends with each configuration's verdict line again.

## Make targets

| Target | What it does |
|---|---|
| `make loop CORNER=tt MODE=full` | the loop bench at one corner (tt, ss or ff) in full or half mode |
| `make bench BLOCK=qvco CORNER=tt` | one block's benches: qvco (tuning and core), halfrate, pfdcp, loop, modes (enables, a band change and mode changes while the clock runs) |
| `make model CORNER=tt` | the model bench at one corner (block fits, bandwidth, peaking, lock time), then the logic bench |
| `make noise CORNER=tt` | the noise bench at one corner: the core's impulse sensitivity, .noise of every block, the jitter budget by source, and the phase noise by source in `build/phase_noise_CORNER.png` (`doc/noise.md`) |
| `make logic` | the controller's self-checking testbench and reset test in Icarus, around the model |
| `make logic-sweep` | lock from reset over 5.62 to 5.90 GHz and each band's hold point, model at tt |
| `make flow` | the controller through the kit's OpenROAD flow into `build/flow/`: setup and hold slack at slow and fast with a 5 % derate, violations, area and cells |
| `make crossed` | the short benches at the crossed corners, outside CI, with a summary in `build/crossed/summary.md` (`doc/corners.md`) |
| `make drift` | the oscillator's drift from -40 to 105 C and its supply pushing at each corner's lock point, outside CI (`doc/corners.md`) |
| `make layout` | the quadrature core drawn in Magic from `layout/qvco.tcl` into `build/layout/qvco.gds`, extracted with capacitance only and with resistance, checked by DRC and LVS (`signoff run signoff/qvco.toml --only drc,lvs`), with its area and each tank node's wiring capacitance (`doc/layout.md`) |
| `make layout-build` | the drawing and both extractions alone, as CI and the layout faults build them |
| `make unit` | the unit tests of the measurements, the loop model and the model's runs (pytest) |
| `make signoff` | `signoff run` on every configuration in `signoff/`, timed, its output kept in `build/` |
| `make cpu` | the CPU seconds of each bench by corner, and of the whole run, from the last `make signoff` |
| `make test` | unit tests, sign-off, CPU time, the open items and the verdicts |

An unknown CORNER, MODE or BLOCK stops with a list of the valid ones. `make loop`, `make bench` and
`make model` run `signoff sim`, which exits non-zero while a row of that bench is unmet or has no
figure. They print each simulation's start and end with its elapsed and CPU time as they go, because a
loop bench takes 20 to 30 minutes. Each bench works in its own folder under `build/signoff/`, runs one
ngspice thread a simulation and up to four simulations side by side (`NQ_JOBS`), and no more
simulations at once on the machine than it has cores, whatever runs them (`NQ_SLOTS`).

## Benches

| Bench | Cells | Prints | Runs |
|---|---|---|---|
| tuning | qvco (extracted from the layout), buffers, dividers, seqflop, bias | f_min_ghz, f_max_ghz, overlap_pct, vctrl_low_v, vctrl_high_v | 16 bands at the bias cell's vlo plus and vhi less the comparators' 5 mV allowance, in the same run |
| core | the same | i_lead_deg and swing_mvppd for bands 0 and 15, seq_ok | started with Q ahead of I, 6 mismatch seeds a corner, a second flop with swapped inputs |
| halfrate | cmlbuf, cmldiv2, bias | i_lead_deg, swing_mvppd | int buffer, D3 and two hout buffers from a 5.76 GHz source, 6 seeds a corner |
| pfdcp | pfd, cp, lf, bias, both clkbuf, T4, T5 and the fitted oscillator | spur_dbc, icp_r_v, icp_mismatch_pct | the oscillator fit, 0.4 us in lock, two pump ramps |
| model | every cell | bw_mhz, peaking_db, lock_us | pump, filter, bias, hold and detector runs, the oscillator on every band the search can pick, the linear loop at the lowest and highest KVCO inside vwin, the controller's RTL around the model from reset over 5.62 to 5.90 GHz and a tie |
| loop | every cell | lock, step_agree_pct, power_mw, settle_..., tran_... | the oscillator fit and block runs, a 1.6 us settling run, two ten-cycle runs on transistors, the model's step run on the same fit |
| noise | every cell | rj_ps, rj_reference_ps, share_..._pct, core_pn_1mhz_dbc, core_pn_10mhz_dbc, pn_100khz_dbc, pn_1mhz_dbc, pn_10mhz_dbc, core_rc_ratio | the lock band, level and KVCO from five runs of the loaded core, the block runs, 20 charge kicks into ti_p against an unkicked twin, .noise at 12 held states on the extracted core and at 2 on the resistance extraction, the pushing check, .noise of the pump, filter and every edge of the detector, reference buffer and feedback chain, the budget through the linear loop (estimates) |
| vwin | vwin and the bias cell's ladder | the four trip distances from their taps, trip_mv, hysteresis, kickback, net charge, supply, decision time | vctrl on 1 pF through 20 kohm ramped at 0.3 mV a decision up and down through each tap, 6 mismatch seeds a corner |
| logic | none (RTL and model) | failures, oob_flagged, watchdog_false_flags, unknown_outputs | the self-checking testbench around the model, the watchdog's cases on their own clocks, and the reset test (Icarus) |
| modes | bias, clock generator with its enable buffers and serializer loads, the pump idle | fb_cycles_min, fb_cycles_max, seq, core_en_edge_ps, full_en_edge_ps, half_en_edge_ps, vbn_rise_mv, vbn_step_mv, band_tank_min_pct, tank_min_pct, mode_shift_mhz | vctrl held at the lock point, the enable buffers driven with the controller's buf_1 drive from the kit's Liberty, core_en from a settled bias with a Q-leads-I kick, the sequence check, a band change (every bank bit at tt, an override), full to half and half to full, every change inside a counted fb cycle; tt, ss, ff and ss at -40 C |
| flow | none (RTL) | setup_slack_ns, hold_slack_ns, violations, area_um2, cells, each enable's load_pf and slew_ns, enable_violations | the controller through the kit's OpenROAD flow, timed at slow and fast with a 5 % derate, each enable output loaded by its buffer's input, KLayout DRC (`doc/flow.md`) |
| drawn | qvco (extracted from the layout), its coils, four tank buffers and their loads | i_lead_deg | bands 0 and 15 from a Q-leads-I start, in `signoff/qvco.toml` |
| tank | qvco (resistance extraction of the layout) and its coils | q_ratio, q_rc_..., q_shorted_..., r_max_i_ohm, r_max_q_ohm | AC at 5.76 GHz from each coil port with the core off, codes 0000 and 1111, with the wiring's resistance and with it shorted, tt only, in `signoff/qvco.toml` |

The loop is shown locked by two runs, because a whole transistor loop settling from a phase error would
take hours a corner in ngspice. The settling run keeps the pfd, pump, filter and bias as transistors,
with both detector buffers, T4 and T5, and replaces the oscillator and dividers with a behavioural
phase integrator and divider fitted at that corner, which drives fb_div through a copy of T3's output
stage. It starts from the preset band and vctrl with 1 ns of phase error and runs 1.6 us. The ten-cycle
run has every block as transistors and starts in lock, with a 100 ps reference step at the second
cycle, beside a twin run without the step. `lock` is 1 when the settling run's phase error stays within
10 ps of its mean over the last 32 cycles with the mean within 50 ps, the twin run's static phase
error (its steady charge a cycle over the pump current) is within 50 ps, every feedback cycle of both
ten-cycle runs counts 32 oscillator cycles, and the step run ends with vctrl below the twin's and a
correction of the right sign.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 % |
| ref | in | 180 MHz CMOS reference |
| ck_ip, ck_in, ck_qp, ck_qn | out | 5.76 GHz CML quadrature, I leads Q (full mode) |
| hck_ip, hck_in, hck_qp, hck_qn | out | 2.88 GHz CML quadrature, I leads Q (half mode) |
| clk90 | out | 90 MHz register clock (ref / 2) |
| fb, fb2 | out | feedback clock (180 MHz) and its half (90 MHz) for the band counter |
| seq | out | sequence flop, 1 when I leads Q |
| lo, hi | out | vctrl below 11/30 of vdd, above 19/30 of vdd (decided on the falling edge of ref, read by the controller on clk90) |
| b0 to b3 | in | band, 0 the highest frequency |
| core_en, cp_en, hold, full_en, half_en, seq_en | in | controls from the controller |

The controller (`rtl/nelquad_ctrl.sv`) drives the controls above from clk90, fb2, seq, lo and hi, and
adds rst_n (asynchronous, active low), locked, error and a register port (reg_addr[2:0],
reg_wdata[7:0], reg_we, reg_rdata[7:0], synchronous to clk90). `doc/controller.md` has its ports,
sequence and timing. Its registers are as follows.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (0 full, 1 half), 2 restart (self-clearing), 3 band_override | 0x01 |
| 1 | BAND | write: [3:0] band used with band_override; read: [3:0] band in use | 8 |
| 2 | STATUS | 0 locked, 1 seq_ok, 2 searching, 3 error_oob, 4 error_seq, 5 ref_lost | 0x00 |
| 3 | TRIM | [1:0] icp_trim, [3:2] tail_trim (stored, no analog trim yet) | 0x00 |
| 4 | COUNT | low byte of the last fb2 count | 0x00 |
| 5 | DRIFT | band steps since lock, saturating at 255 | 0x00 |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Only its last line `SIGNOFF PASS` is signed off. SIGNOFF OPEN means every failure is on the pending list. |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | devices and corners |
| Python 3 with numpy, matplotlib, pytest | bench scripts, measurements, the jitter budget's plot and their tests (`requirements.txt`) |
| Icarus Verilog | the logic bench, the reset test and the model's lock and step runs |
| GNU make | the targets above |

## Documents

- `doc/design_review.rst`: the review of the plan, with the test that covers each finding.
- `doc/qvco.md`, `doc/cml.md`, `doc/logic_cells.md`, `doc/pump.md`, `doc/bias.md`: design notes of the blocks, each with
  its design failures, their causes and fixes.
- `doc/loop.md`: the closed loop, its runs and CPU times.
- `doc/noise.md`: the jitter budget, its method, the budget by source at each corner and what the
  estimate leaves out.
- `doc/controller.md`: the controller, its registers, sequence and testbench.
- `doc/model.md`: the real-number model and its fit file. `doc/loop_model.md`: the model bench, the
  linear loop model and the step comparison.
- `signoff/pending`: every row and part that is not met or not built yet, with its reason.
