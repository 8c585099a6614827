# Bias and enables

Every NMOS tail in nelquad, the core's included, mirrors vbn, the gate of a 100 uA diode (5 um x
0.5 um) in the bias cell, and the pump takes its references from vbn and vbp. How the bias current is
set is described in the pump's design note (Bias generator). This note covers how a block is switched
on and off while the others run, and what that does to vbn.

## How an enable works

A tail's gate is tied to vbn at all times. An NMOS switch in the tail's drain, between the tail and
the pair that it feeds, starts and stops the block. With the enable low, the switch is open, the tail's
drain rests at vss with no current, and the block's outputs rest at vdd. With the enable high, the
tail takes its current at once: at core_en the supply current reaches 90 % of its step 0.21 ns
after the switch gates cross half the supply (ss, scratch run tails/ss). The switch gates are driven
by the enable buffers (below). When you add a CML block, tie its tail gate to vbn, put its enable
switch in the tail's drain, sized for a drop that is small against the drain voltage the tail has
without it, and give the enable buffer that drives it one size unit more for every 26 um2 of gate.

| Block | Enable | Tail gate on vbn (um2) | Drain switch (sg13_lv_nmos, l = 0.13 um) | Drop at ss (mV) | Tail drain at ss (V) |
|---|---|---|---|---|---|
| qvco | core_en | 2 x 90 | 2 x 240 um, 24 fingers | 33 | 0.41 |
| cmlbuf out I, Q | full_en | 2 x 62.5 | 200 um, 20 fingers, each | 20 | 0.36 |
| cmlbuf int I, Q | core_en | 2 x 62.5 | as above | 20 | 0.36 |
| cmlbuf hout I, Q | half_en | 2 x 62.5 | as above | 10 | 0.19 |
| cmldiv2 D1, D2 | core_en | 2 x 37.5 each | 2 x 160 um, 16 fingers, each | 6 | 0.14 to 0.16 |
| cmldiv2 D3 (scale=3) | half_en | 2 x 112.5 | 2 x 480 um, 48 fingers | 5 (at scale=2) | 0.11 (at scale=2) |
| cml2cmos | core_en | 7.5 | 20 um, 2 fingers | 14 | 0.23 |
| seqflop | seq_en | 2 x 12.5 and 1.25 | 2 x 30 um and 2 um | 16 and 25 | 0.23 |

The drops and drain voltages are means over the last 2 ns of a run with every block on from the
operating point (scratch deck steady_ss, band 5, vctrl 0.7114 V, D3 at scale=2, made on the schematic
core before the extraction entered the loop). Each switch is sized so that its drop is small against
the drain voltage that its tail already had. The cml2cmos row comes from the present converter's level
deck at ss instead (CML clock blocks, Converter figures), whose input pair sits in triode while its
gate is high. The tails of the dividers and the hout buffers sit at 0.1 to 0.2 V of drain voltage, so
their switches are the widest for their current. A drop on the drain side costs the tail only drain
voltage, not gate voltage, so the tail currents and swings stay as they were.

When a tail's switch closes, its channel passes from triode at zero drain voltage into saturation and
gives about a third of its charge back to vbn, about 1 fC per um2 of gate. vbn therefore rises a little
when blocks are switched on and falls a little when they are switched off (Results). The former enable
switched each tail's gate from 0 V onto vbn and took about 4 fC per um2 from vbn. A 9.5 pF cap_cmim
plate (80 um x 80 um, in the bias cell) on vbn, about the tail gates' own 10 pF, halves the step that
remains. cap_cmim was chosen over MOS gate capacitance because its value does not depend on vbn, which
sits near threshold (0.49 to 0.54 V), and because it adds no PSP device to the runs. vbp has no
decoupling of its own. It follows vbn through the NMOS copy and the PMOS diode, and a plate on it would
only slow that.

On the former enable the modes bench at ss (scratch run oldcells_ss, former cells) read the following.
The same changes now move vbn by a few mV (Results).

| Change | Gate switched from 0 V before (um2) | vbn on the former cells |
|---|---|---|
| core_en in full mode | 587.5 (core, int and out buffers, D1, D2, cml2cmos) | falls from 0.537 to 0.055 V |
| full to half | 275 on (D3, hout buffers), 125 off (out buffers) | falls from 0.501 to 0.308 V |
| half to full | 125 on, 275 off | falls from 0.473 to 0.348 V |
| seq_en on or off | 26 | steps by up to 41 mV |

Each block has one switch per tail, and the enable inverter, pass device and pull-down of the former
enable are gone, so the clock generator has 30 fewer PSP devices than before. cml2cmos has no enable
inverter either, because its input is DC-coupled and one PMOS on en holds its output high.

The kit draws each device's mismatch in the order in which the netlist expands, so a change in the
number of devices draws every seed anew. The drain-switched enables changed the count of every block,
and half_iq then missed at ss, seed 3 (93.54 deg) until D3 and the hout buffers were resized (CML clock
blocks, I/Q error of D3). The enable buffers sit in no bench that draws mismatch, and the core and
halfrate benches read the same leads and swings in the clean-clone runs started at 04:31 and 06:17 on
22 December 2026, before and after the buffers.

The bias cell starts with the extra load. With the supply stepped to its value in 1 ns, vbn is within
1 % of its final value after 182, 251 and 130 ns at tt, ss and ff, against the controller's bias wait
of 64 cycles (711 ns). That run carries 900 um2 of NMOS gate on vbn in place of the tails, the plate
and the pump (scratch deck bias_start/start_CORNER, schematic, no quadrature core in the deck).

## Enable buffers

The controller drives every output through an sg13g2_buf_1, which the flow places at its ports and
which the kit's Liberty rates for 0.3 pF. The switch gates on core_en and half_en take about 2 pF,
so each of core_en, full_en and half_en drives the switch gates through an enable buffer (enbuf) in
nelquad_clock. Every bench that takes the enables through nelquad_clock or nelquad gets the buffers.
The core and tuning benches hold the enables of nelquad_core at fixed levels and have none. seq_en
(8 um2 of gate in the sequence flop) and the band bits are driven by the controller directly.

An enable buffer is two inverters, so the switch gates follow the enable's polarity. The input stage
(1 um NMOS, 2 um PMOS) is the same at every size, and the output stage has `size` units of 1 um NMOS
and 2 um PMOS, one unit for every 26 um2 of switch gate. The input stage loads the controller with
5.7 fF at slow (ss, 1.08 V, 125 C) and 6.0 fF at tt, from the charge drawn over the swing in a short
ngspice run (scratch decks size/cin_slow and size/cin_tt), so the flow loads these three outputs with
6 fF (Controller flow, Constraints).

| Enable | Switch gate (um2) | Charge over swing (pF) | Size |
|---|---|---|---|
| core_en | 201 | 2.0 | 8 |
| full_en | 52 | 0.43 | 2 |
| half_en | 177 | 1.8 | 7 |

The charge is the one that the former 100 ohm sources delivered to the switch gates in the modes
bench at tt (scratch run base_tt), about 10 fF per um2 of drawn gate. The edges and delays below are
the modes bench's in the clean-clone run of `.ci/run` started at 06:17 on 22 December 2026 (Results),
over every change of each enable. The edge is 10 to 90 % of the supply at the switch gates, and the
delay runs from the enable's half-supply crossing at the buffer's input to that at the switch gates.
The bench prints the slowest edge of each enable as core_en_edge_ps, full_en_edge_ps and
half_en_edge_ps.

| Figure (ps) | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| core_en, edge (one rise) | 904 | 1196 | 659 | 1144 |
| core_en, delay | 505 | 688 | 367 | 664 |
| full_en, edges (two rises, one fall) | 647 to 793 | 910 to 1069 | 481 to 569 | 808 to 1026 |
| full_en, delays | 379 to 431 | 564 to 585 | 271 to 310 | 523 to 580 |
| half_en, edges (one rise, one fall) | 752 to 953 | 1022 to 1235 | 601 to 715 | 938 to 1186 |
| half_en, delays | 503 to 540 | 680 to 758 | 370 to 405 | 642 to 738 |

The edges are slower than the 100 ohm sources gave on the same bench (core_en 498 to 537 ps, full_en
123 to 149 ps, half_en 352 to 522 ps, scratch runs base_tt, base_ss and base_ff on the former level
converter), so that the switch gates' edges couple no more into vbn and the tanks than before. vbn
moves as it did, and the tanks' dip at full to half deepens by 0.4 % (Results). A delay of at most
0.76 ns is small against the controller's 11.1 ns clock. The buffers draw current only while an enable
changes, 1.7 nA at rest at tt in full mode (scratch deck size/leak). The loop bench's power row reads
the top's supply, buffers included, and read 27.51 mW at tt with every loop row met in the same
clean-clone run (Closed loop, Results).

## Testbench modes

The modes bench (`benches/modes.py`) starts the core, runs the sequence check, switches the band
while the core runs, as a band step of the controller or a band override does, and changes the mode
both ways. It holds the bias cell, the clock generator with its enable buffers and a serializer load
on each output (`nelquad_clock`, with the quadrature core from its drawn layout's extraction), and the
pump idle on its filter (cp_en and hold low), with the top's 30 fF of wire on vbn. vctrl is held by a
source at the loop bench's lock point on the extracted core, fixed in the bench so that it needs no
fit runs. The points at tt, ss and ff are those that the loop bench's settling run read in the
clean-clone run of `.ci/run` started at 04:31 on 22 December 2026. The run started at 06:17 read them
again within 0.4 mV. The bench looks the lock point up by the corner's name and its temperature,
because the own rows below also run ss at -40 C.

| Corner | Lock band, vctrl (V) | Band change |
|---|---|---|
| tt (27 C) | 6, 0.5808 | 6 to 9, every bank bit turns (an override) |
| ss (105 C) | 3, 0.4624 | 3 to 4, three bits (a step to a slower band) |
| ff (-40 C) | 9, 0.6572 | 9 to 8, one bit down |
| ss at -40 C | 3, 0.4316 | 3 to 4 |

The ss point at -40 C is the loop bench's band estimate and fit at that temperature (scratch run
lockpoint, ss with `.temp -40`, extracted core, 62 CPU seconds): band 3 at 0.4316 V, 375 MHz/V. A lock
point that moves by a few mV moves the frequency by about 1 MHz a mV and neither the counts nor the
sequence. The run starts from the operating point with every enable low, so the bias is settled and the
core is off. The controls follow the sequencer's order, compressed in time.

| Time (ns) | Step |
|---|---|
| 1 | core_en and full_en rise (full mode) |
| 2.2 | a 2 mA quadrature kick favouring Q-leads-I fades over 0.3 ns, and D1 and D2 get their tips |
| 10.5 | the count starts with the fb cycle open at this time |
| 11 to 13 | seq_en high, the sequence check, read at 13 ns |
| 15 | band change |
| 18 to 20 | seq_en high, a read |
| 21 | full to half: full_en falls and half_en rises on the same edge, and D3 gets its tip at 22.2 ns |
| 25 to 27 | seq_en high, a read that the controller does not make |
| 28 | half to full |
| 32 to 34 | seq_en high, a read |
| 40.5 | end |

Each enable enters its enable buffer from a linear ramp through a series resistor, which stand for
the controller's sg13g2_buf_1 at the corner. Both are read from the kit's Liberty at an input
transition of 0.0966 ns. The ramp is the cell's 20 to 80 % output transition at 1 fF over 0.6, and the
resistance is the slope of that transition from 1 to 23.4 fF over ln 4, the mean of rise and fall.
tt takes the typical library (1.20 V, 25 C), ss the slow one (1.08 V, 125 C, so the cell is a little
weaker than at 1.14 V) and ff the fast one (1.32 V, -40 C). ss at -40 C keeps the slow library. The
bench states the values with their source. The band bits and seq_en are driven through 100 ohm with
100 ps edges.

The start kick and the divider tips come 1.2 ns after their enable's change. Behind the enable buffers
the supply current reaches 90 % of its step 0.92 ns after the controller's edge at ss (scratch run
tails/ss), and a kick 0.5 ns after the edge, as the bench had it, came while the tails were at 20 % of
their current.

The level converter follows D2 from the first cycle after core_en, because its tail settles with a
time constant of 0.14 ns even at ss, 1.14 V, -40 C (CML clock blocks, Converter figures). fb's first
edge therefore comes once the tanks are up and T1 to T3 have turned over, and never later than one fb
cycle after the converter's first edge. The count starts 9.5 ns after core_en, when an fb edge has
always come, and the first change follows 0.5 ns later, more than 60 of the converter's time constants
after core_en reaches the switch gates. In the runs below the count's first edge came 3.96 to
7.46 ns after core_en. The sequencer itself waits 32 cycles (356 ns) before it counts.

The count takes the fb cycle that is open when it starts, from the last fb edge before 10.5 ns, and
every whole fb cycle after it. Where fb has no edge before the count starts, the stretch from 10.5 ns
to its first edge is counted too if it already holds more than a whole cycle, and so is the stretch
from the last edge to the end of the run, so an fb that starts late or stops reads as a long cycle.
Every step after core_en (the check, the band change, both mode changes and every read) must lie
between the first and the last counted fb edge, or inside a counted stretch. If one does not, the bench
names it and exits with an error, so a schedule that leaves a change uncounted at some corner cannot
pass. The run ends 6.5 ns after the last read, more than an fb cycle of the slowest band a corner can
change to, so an fb edge follows the last read at any phase of fb. A divider that gains or drops one
VCO cycle at the band change then reads 33 or 31 in the cycle that holds it
(tests/cases/modes_edges_tt.txt, the edges of a tt run on the present schedule before the enable
buffers). The VCO crossings are moved by one fixed time so that the fb edges fall midway between them. Without that, one fb cycle at ss read
33 while the divider's delay was still settling by 25 ps a cycle (tests/cases/modes_fb_drift_ss.txt).

It prints the following.

| Figure | Meaning |
|---|---|
| vbn_dip_mv, vbn_dip_pct | deepest fall of vbn below its operating point after core_en |
| vbn_rise_mv, vbn_rise_pct | highest rise of vbn above its operating point |
| vbn_step_mv | largest step of vbn in the 3 ns after any change after the start, against its level just before |
| band_tank_min_pct | smallest half-cycle peak of either tank in the 3 ns after the band change, as a share of the mean over the 3 ns before it |
| tank_min_pct | the same after each mode change (two values) |
| core_en_edge_ps, full_en_edge_ps, half_en_edge_ps | slowest 10 to 90 % edge of each enable at its switch gates over its changes in the run, on the supply's levels |
| fb_cycles_min, fb_cycles_max | fewest and most VCO cycles in an fb cycle |
| seq | the sequence flop at the end of each read (four values) |
| band_step_mhz | VCO frequency over 16 cycles before full to half, on the new band, less that before the band change |
| f_full_mhz, f_half_mhz | VCO frequency over 16 cycles before the full-to-half change and before the half-to-full change, on the new band |
| mode_shift_mhz | half-mode frequency less the mean of the full-mode ones before and after it |

The rows modes_count_min and modes_count_max hold every fb cycle at exactly 32 VCO cycles, and
modes_seq holds every read at 1, at tt, ss and ff. The own rows modes_count_min_cold,
modes_count_max_cold and modes_seq_cold hold the same at ss, 1.14 V, -40 C, where the level converter
has the least gain.

The time step is at most 1/40 of a 5.76 GHz cycle at reltol 1e-3 and trtol 20. At ss, on the same
controls with a 64 ns run, 40 and 50 steps a cycle were checked against 100 steps at reltol 1e-4
(scratch runs s40_ss, b_ss and tight_ss, made on the schematic core before the extraction entered the
loop).

| Setting | vbn_rise_mv | vbn_step_mv | tank_min_pct | counts, seq | f_full_mhz | mode_shift_mhz | points |
|---|---|---|---|---|---|---|---|
| 100 steps, reltol 1e-4 | 26.223 | 4.431 | 95.43 | 32, 32, 1 | 5764.76 | 17.066 | |
| 50 steps, reltol 1e-3 | 26.223 | 4.404 | 95.49 | 32, 32, 1 | 5759.49 | 17.063 | 18,531 |
| 40 steps, reltol 1e-3 | 26.223 | 4.459 | 95.39 | 32, 32, 1 | 5756.12 | 17.136 | 15,317 |

The frequencies read about 9 MHz low at 40 steps, alike in both modes, and the shift moves by
0.07 MHz. The tight run took 687 CPU seconds.

The deck uses the KLU solver. The first 20 ns of the tt deck, run side by side with each solver
(scratch folder klu2, made on the schematic core before the extraction entered the loop), took 152 CPU
seconds with KLU against 172 s with the default sparse solver, on the same 5,313 points, with every
waveform within 0.3 mV.

### Levers for the CPU budget

The settings are constants in `benches/modes.py`. Each lever was measured on 22 December 2026 with the
former deck and the new one run side by side on the same machine, extracted core, in the scratch
folders named in the last column.

| Run | Setting | Reason | Measured in |
|---|---|---|---|
| every run | trtol 20 instead of the default | At the default trtol the truncation error, not the 40-step limit, set the points (35 steps a cycle took 10,975 points against 11,065 at tt), and trtol 20 brings the deck close to the step limit. The counts (32, 32) and the four reads (1) stayed the same at tt, ss, ff and ss at -40 C. No other figure feeds a row, and they moved by at most 0.005 mV (vbn_rise_mv, vbn_step_mv), 0.14 points (band_tank_min_pct, tank_min_pct), 5.3 ps (half_en_edge_ps at ff, 0.7 %), 3.8 MHz (f_full_mhz and f_half_mhz at ff, which read about 9 MHz low already), 0.70 MHz (band_step_mhz) and 0.64 MHz (mode_shift_mhz at ss and -40 C, 2.7 %). The runs took 105 against 133 CPU seconds at tt, 107 against 117 s at ss, whose run was already near the step limit, 117 against 148 s at ff and 98 against 119 s at ss and -40 C, 17.5 % less in all. | md_old_<corner> and md_new_<corner>, mdcold_old_ss and mdcold_new_ss |
| every run | gminsteps=0 noopiter | Direct Newton and both gmin steppings fail on this deck before source stepping finds the operating point. Going to source stepping at once finds the same point, every saved node equal at time zero, in 1.6 instead of 8.7 CPU seconds. | modes_tt, decks opA and opB |
| every run | both settings above | 104.3 against 139.5 CPU seconds at tt and 100.3 against 124.9 s at ss, 25 and 20 % less. The runs at ss, ff and ss at -40 C read every figure as with trtol 20 alone. | mdf_old_tt and mdf_new_tt, mdg_old_ss and mdg_new_ss, mdf_only_ss, mdf_only_ff and mdfcold_only_ss |
| every run | 40 steps a cycle kept | With trtol 20, 35 steps took 9 % fewer points but only 3.5 % less CPU. | modes_tt, decks m40t20b and m35t20 |
| every run | trtol 30 refused | 9,480 against 9,588 points and 5 % less CPU than trtol 20, which is already close to the step limit. | modes_tt, decks m40t20 and m40t30 |

## Results

The table is from the modes bench in the clean-clone run of `.ci/run` started at 06:17 on 22 December
2026 (commit dd0540a), extracted quadrature core, with the enable buffers and the DC-coupled level
converter. It ran `signoff sim signoff/nelquad.toml modes` at tt, ss and ff and, for the own rows,
`signoff sim signoff/nelquad.toml modes --corner ss --at temp=-40`. Every modes row is met.

| Figure | tt | ss | ff | ss at -40 C |
|---|---|---|---|---|
| band change | 6 to 9 | 3 to 4 | 9 to 8 | 3 to 4 |
| vbn_rise_mv (at core_en) | 31.3 | 29.6 | 33.5 | 24.2 |
| vbn step at full to half (mV) | +5.8 | +5.1 | +6.6 | +3.8 |
| vbn_step_mv (half to full) | 8.8 | 7.7 | 9.5 | 5.9 |
| largest vbn step at a seq_en change (mV) | 3.2 | 2.7 | 3.7 | 2.5 |
| band_tank_min_pct | 59.2 | 77.3 | 98.5 | 75.1 |
| band_step_mhz | -150.7 | -54.8 | +48.3 | -56.3 |
| tank_min_pct (full to half, half to full) | 99.3, 91.6 | 99.3, 92.6 | 98.8, 91.9 | 98.9, 91.9 |
| counted fb span (ns) | 7.56 to 35.75 | 8.46 to 36.36 | 6.90 to 40.03 | 4.96 to 38.43 |
| counted fb cycles, fb_cycles_min, fb_cycles_max | 5, 32, 32 | 5, 32, 32 | 6, 32, 32 | 6, 32, 32 |
| seq after the check, the band change, full to half, half to full | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| f_full_mhz, f_half_mhz (new band) | 5609.4, 5629.9 | 5706.9, 5726.2 | 5806.6, 5825.2 | 5709.1, 5728.0 |
| mode_shift_mhz | +22.4 | +23.3 | +20.4 | +23.9 |
| half-rate outputs at 400 mVppd after full to half (ns) | 1.47 | 1.59 | 1.45 | 1.43 |
| cpu_s | 81 | 67 | 98 | 81 |

The bench ran the same schedule without the enable buffers before they were added, with the enables
driven through 100 ohm with 100 ps edges and the kick and tips 0.5 ns after their enable's change
(`signoff sim signoff/nelquad.toml modes` at each corner on 22 December 2026, DC-coupled converter).
Against those runs the counts, the sequence and the band change read the same. vbn rises 0.2 to
0.4 mV less at core_en and vbn_step_mv reads 0.1 mV more, the tanks' dip at full to half deepens by
0.4 %, and the frequencies and the mode shift move by at most 0.6 and 0.2 MHz. The half-rate outputs
appear 0.70 to 0.72 ns later, which is the buffer's delay and the later tip of D3. On the former
converter and schedule the buffers lowered vbn's step at full to half by 0.5 to 1.3 mV (runs modes_tt,
modes_ss and modes_ff against base_tt, base_ss and base_ff, side by side).

A band change keeps every fb cycle at 32 VCO cycles and I leading Q. The change from 6 to 9 at tt,
which turns every bank bit over at once, takes the tanks to 59 % of their settled peak. The bank
switches' gates couple their 100 ps edges into the tanks, and the frequency steps by a whole band in
less than a cycle. Three bits give a dip to 77 % at ss and 75 % at ss and -40 C, and one bit 98.5 % at
ff. Every band change restarts the controller's lock windows and clears locked until four clean windows
pass (`doc/controller.md`), so the dip falls where locked is already low, and the loop itself moves
vctrl by a whole band step after it.

The tanks keep 98.8 % or more of their swing at full to half. At half to full they settle about 8 %
lower, which is the out buffers' load coming back rather than a dip: in a run without the plate the I
tank's peak went from 0.544 V before the change to 0.517, 0.515 and 0.517 V at 1, 5 and 15 ns after it
(scratch run new1_ss, made on the schematic core before the extraction entered the loop). The mode
shift is between a third and a half of a band step at the new band (tuning bench, same run), upward
in half mode, where the out buffers, with their tails off, load the tanks less. The real-number model
takes its shift from the model bench, which read +19.2, +18.3 and +19.9 MHz on band 7 at 0.600 V in the
same run (Loop model, Mode shift).

The bench took 67 to 98 CPU seconds a corner in this run, 326 s for its four runs, against 300 s for
the three runs of the clean-clone run started at 04:31 on 22 December 2026, which ran the former
converter without the enable buffers and a 58 ns schedule. The runs without the buffers on the
present schedule took 67, 60, 88 and 72 s. The wait for the tanks and for fb's first edge (9.5 ns) and
an fb cycle after the last read (6.5 ns) set about 40 % of the run's length.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| core_en pulled vbn from 0.537 to 0.055 V at ss and fb had no edge from 20 to 58 ns (modes bench on the former cells, scratch run oldcells_ss); a full-to-half change pulled vbn from 0.538 to 0.312 V and fb stopped for 24 ns (design review) | every tail gate was switched from 0 V onto vbn, 588 um2 at core_en and 275 um2 at full to half, against a 100 uA diode with 30 fF of wire | tail gates kept on vbn, a switch in each tail's drain |
| With drain switches alone core_en raised vbn by 55 mV and lowered vbp by 60 mV at ss (scratch run a_ss) | a tail's channel passing from triode into saturation gives about 1 fC per um2 back to vbn | 9.5 pF cap_cmim on vbn, which halves the rise (29.6 mV at ss in the clean-clone run started at 06:17) |
| The bench read 33 VCO cycles in one fb cycle while the divider divided right (scratch run new1_ss) | fb's edge sat near a VCO crossing while the divider's delay settled by 25 ps a cycle | VCO crossings moved to fall midway between the fb edges before counting |
| fb's first edge came about 21 ns after core_en, so the first bench plan counted the start-up | the level converter's coupling node settles through about 200 kohm from parked low | the count starts 19 ns after core_en, and the first mode change comes at 30 ns |
| The band change at 23 ns lay in the uncounted fb cycle from 19.05 to 24.55 ns at tt, and at ss fb's first edge came at 23.75 ns, after it, so a divider that gains one VCO cycle at the band change still read 32 and 32 at tt and ss, and the sequence check was never inside a counted cycle | the count took only fb cycles with both edges after 20 ns, and the level converter's slow start left fb no earlier edge | the count takes the fb cycle open when it starts, the bench exits with an error when a step after core_en lies outside the counted cycles, and with the DC-coupled converter the count starts at 10.5 ns, the steps run from 11 to 34 ns and the run stops at 40.5 ns |
| half_iq read 93.54 deg at ss, seed 3, after the cell change | every seed drew anew, and the row then had about 1.7 sigma of margin per seed | D3 at scale=3 with its clock pair scaled with the tail, and the hout buffers at a 56 um input pair (CML clock blocks, I/Q error of D3), which read 92.38 deg at that seed in the clean-clone runs started at 04:31 and 06:17 |
| The controller's output cells, rated for 0.3 pF, drove the switch gates directly: 2.0 pF on core_en, 1.8 pF on half_en and 0.43 pF on full_en (charge through the bench's 100 ohm sources, scratch run base_tt), and the bench hid it behind those sources | no buffer between the controller and the switch gates | an enable buffer (enbuf) for each of core_en, full_en and half_en in nelquad_clock, and the bench drives their inputs as the controller's sg13g2_buf_1 does |
| The first sizing of the enable buffers gave edges of 0.9 and 1.2 ns at tt and ss on core_en (runs modes_tt and modes_ss, and the same in the clean-clone run started at 06:17), not the 0.35 and 0.5 ns expected | the sizing deck loaded them with NMOS gates whose source, drain and bulk sat at vss, which took 0.85 pF for core_en's 201 um2, against 2.0 pF in the circuit | sizes kept, because slower edges spread the switches' charge and no row needs faster ones, and the table gives the measured edges |
| With the enable buffers, the start kick and the divider tips, 0.5 ns after the controller's edge, came while the tails carried 20 % of their current at ss (scratch run tails/ss) | the buffers delay the switch gates by 0.27 to 0.76 ns (clean-clone run started at 06:17) | the kick and the tips come 1.2 ns after their enable's change |
| At half to full vbn settles 0.1 to 0.2 mV lower within the 3 ns window than with the 100 ohm sources, and the tanks' dip at full to half deepens from 0.5 to 0.9 % (runs modes_tt, modes_ss, modes_ff against base_tt, base_ss, base_ff, former converter) | not traced (the out buffers and D3 now switch over 0.5 to 1.2 ns, 0.1 to 0.2 ns apart, where the 100 ohm sources turned the out buffers off within 0.15 ns) | open, with every row met and a smaller vbn rise at core_en; on the DC-coupled converter the dip at full to half deepens by 0.4 % and vbn_step_mv rises by 0.1 mV (Results) |
