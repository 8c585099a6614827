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
| cml2cmos | core_en | 7.5 | 20 um, 2 fingers | 16 | 0.27 |
| seqflop | seq_en | 2 x 12.5 and 1.25 | 2 x 30 um and 2 um | 16 and 25 | 0.23 |

The drops and drain voltages are means over the last 2 ns of a run with every block on from the
operating point (scratch deck steady_ss, schematic, band 5, vctrl 0.7114 V). Each switch is sized so
that its drop is small against the drain voltage that its tail already had. The tails of the
dividers and the hout buffers sit at 0.1 to 0.2 V of drain voltage, so their switches are the widest
for their current. A drop on the drain side costs the tail only drain voltage, not gate voltage, so the
tail currents and swings stay as they were (core, tuning and halfrate benches below).

When a tail's switch closes, its channel passes from triode at zero drain voltage into saturation and
gives about a third of its charge back to vbn, about 1 fC per um2 of gate. vbn therefore rises a little
when blocks are switched on and falls a little when they are switched off. The former enable switched
each tail's gate from 0 V onto vbn and took about 4 fC per um2 from vbn. A 9.5 pF cap_cmim plate
(80 um x 80 um, in the bias cell) on vbn, about the tail gates' own 10 pF, halves the step that
remains. cap_cmim was chosen over MOS gate capacitance because its value does not depend on vbn, which
sits near threshold (0.49 to 0.54 V), and because it adds no PSP device to the runs. vbp has no
decoupling of its own. It follows vbn through the NMOS copy and the PMOS diode, and a plate on it would
only slow that.

| Change | Gate switched from 0 V before (um2) | Former cells (modes bench at ss, scratch run oldcells_ss) | Now (modes bench, ss, run modes_ss) |
|---|---|---|---|
| core_en in full mode | 587.5 (core, int and out buffers, D1, D2, cml2cmos) | vbn falls from 0.537 to 0.055 V | vbn rises 29.6 mV, then returns over about 40 ns |
| full to half | 275 on (D3, hout buffers), 125 off (out buffers) | vbn falls from 0.501 to 0.308 V | vbn steps +5.5 mV |
| half to full | 125 on, 275 off | vbn falls from 0.473 to 0.348 V | vbn steps -7.4 mV |
| seq_en on or off | 26 | vbn steps by up to 41 mV | vbn steps 1 to 3 mV |

Each block has one switch per tail, and the enable inverter, pass device and pull-down of the former
enable are gone, so the clock generator has 30 fewer PSP devices. cml2cmos keeps its inverter, which
drives the coupling node's bias switches. The loop bench's 6 ns clock-generator fit deck (band 7,
0.6585 V) took 57.9 and 59.6 CPU seconds on the new cells against 84.2 and 69.6 s on the former ones at
tt, and 62.7 against 64.3 s at ff, each pair side by side with the same number of points (scratch runs
cpupair, cpupair2 and cpupair_ff). The saving lies between 2 and 31 %, inside the machine's own spread.

The bias cell starts with the extra load. With the supply stepped to its value in 1 ns, vbn is within
1 % of its final value after 182, 251 and 130 ns at tt, ss and ff, against the controller's bias wait
of 64 cycles (711 ns). That run carries 900 um2 of NMOS gate on vbn in place of the tails, the plate
and the pump (scratch deck bias_start/start_CORNER, schematic).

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

| Enable | Switch gate (um2) | Charge over swing (pF) | Size | 10 to 90 % at the switch gates, tt, ss, ff (ps) | Delay from the controller's edge, tt, ss, ff (ps) |
|---|---|---|---|---|---|
| core_en | 201 | 2.0 | 8 | 909, 1202, 664 | 508, 691, 369 |
| full_en | 52 | 0.43 | 2 | 641 to 793, 907 to 1069, 480 to 569 | 376 to 431, 560 to 585, 268 to 310 |
| half_en | 177 | 1.8 | 7 | 747 to 949, 1023 to 1225, 589 to 704 | 500 to 535, 674 to 753, 367 to 398 |

The charge is the one that the former 100 ohm sources delivered to the switch gates in the modes
bench at tt (scratch run base_tt), about 10 fF per um2 of drawn gate. The edges and delays are from
the modes bench runs below, over every change of each enable. The edges are slower than the 100 ohm
sources gave on the same bench (core_en 498 to 537 ps, full_en 123 to 149 ps, half_en 352 to 522 ps,
scratch runs base_tt, base_ss and base_ff), so that the switch gates' edges couple no more into vbn
and the tanks than before (Results). A delay of 0.7 ns is small against the controller's 11.1 ns clock. The buffers draw current
only while an enable changes, 1.7 nA at rest at tt in full mode (scratch deck size/leak). The loop
bench's power row reads the top's supply, buffers included, and read 27.35 mW at tt with every loop
row met (`signoff sim signoff/nelquad.toml loop --corner tt`, run loop_tt, 888.6 CPU seconds).

## Testbench modes

The bench also switches the band while the core runs, as a band step of the controller or a band
override does. `benches/modes.py` runs the bias cell, the clock generator with a serializer load on each output
(`nelquad_clock`), and the pump idle on its filter (cp_en and hold low), with the top's 30 fF of wire on
vbn. vctrl is held by a source at the loop bench's lock point of each corner (band 7 at 0.6627 V, band
5 at 0.7050 V and band 9 at 0.6287 V at tt, ss and ff, from its fits in the clean-clone run started at
18:46 on 21 December 2026), fixed in the bench so that it needs no fit runs. A lock point that moves by
a few mV moves the frequency by about 1 MHz a mV and neither the counts nor the sequence. The run
starts from the operating point with every enable low, so the bias is settled and the core is off. The controls follow the sequencer's order, compressed in time.

| Time (ns) | Step |
|---|---|
| 1 | core_en and full_en rise (full mode), and a 2 mA quadrature kick favouring Q-leads-I fades over 0.3 ns from 2.2 ns, once the tails are up |
| 9 to 11 | seq_en high, the sequence check, read at 11 ns |
| 23 | band change: 7 to 8 at tt (every bank bit turns), 5 to 6 at ss (two bits), 9 to 8 at ff (one bit down) |
| 26 to 28 | seq_en high, a read |
| 30 | full to half: full_en falls and half_en rises on the same edge |
| 40 to 42 | seq_en high, a read that the controller does not make |
| 44 | half to full |
| 54 to 56 | seq_en high, a read |
| 58 | end |

Each enable enters its enable buffer from a linear ramp through a series resistor, which stand for
the controller's sg13g2_buf_1 at the corner. Both are read from the kit's Liberty at an input
transition of 0.0966 ns: the ramp is the cell's 20 to 80 % output transition at 1 fF over 0.6, and the
resistance is the slope of that transition from 1 to 23.4 fF over ln 4, the mean of rise and fall.
tt takes the typical library (1.20 V, 25 C), ss the slow one (1.08 V, 125 C, so the cell is a little
weaker than at 1.14 V) and ff the fast one (1.32 V, -40 C). The bench states the values with their
source. The band bits and seq_en are driven through 100 ohm with 100 ps edges.

The start kick and the divider tips come 1.2 ns after their enable's change. Behind the enable buffers
the supply current reaches 90 % of its step 0.92 ns after the controller's edge at ss (scratch run
tails/ss), and a kick 0.5 ns after the edge, as the bench had it, came while the tails were at 20 % of
their current.

The level converter's coupling node starts parked low and settles through about 200 kohm, so fb's
first edge comes 20 to 24 ns after core_en (the sequencer waits 32 cycles, 356 ns, before it counts).
The bench counts VCO cycles in every fb cycle whose both edges come after 20 ns, and also the
stretches before the first and after the last fb edge when they already exceed a cycle, so an fb
that starts late or stops reads as a long cycle. The VCO crossings are moved by one fixed time so that
the fb edges fall midway between them. Without that, one fb cycle at ss read 33 while the divider's
delay was still settling by 25 ps a cycle (tests/cases/modes_fb_drift_ss.txt).

It prints the following.

| Figure | Meaning |
|---|---|
| vbn_dip_mv, vbn_dip_pct | deepest fall of vbn below its operating point after core_en |
| vbn_rise_mv, vbn_rise_pct | highest rise of vbn above its operating point |
| vbn_step_mv | largest step of vbn in the 3 ns after any change after the start, against its level just before |
| band_tank_min_pct | smallest half-cycle peak of either tank in the 3 ns after the band change, as a share of the mean over the 3 ns before it |
| tank_min_pct | the same after each mode change (two values) |
| fb_cycles_min, fb_cycles_max | fewest and most VCO cycles in an fb cycle |
| seq | the sequence flop at the end of each read (four values) |
| band_step_mhz | VCO frequency over 16 cycles before full to half, on the new band, less that before the band change |
| f_full_mhz, f_half_mhz | VCO frequency over 16 cycles before the full-to-half change and before the half-to-full change, on the new band |
| mode_shift_mhz | half-mode frequency less the mean of the full-mode ones before and after it |
| core_en_edge_ps, full_en_edge_ps, half_en_edge_ps | slowest 10 to 90 % edge of each enable at its switch gates over its changes in the run, on the supply's levels |

The rows modes_count_min and modes_count_max hold every fb cycle at exactly 32 VCO cycles, and
modes_seq holds every read at 1, at tt, ss and ff.

The time step is at most 1/40 of a 5.76 GHz cycle at reltol 1e-3. At ss, on the same controls with a
64 ns run, 40 and 50 steps a cycle were checked against 100 steps at reltol 1e-4 (scratch runs s40_ss,
b_ss and tight_ss, schematic).

| Setting | vbn_rise_mv | vbn_step_mv | tank_min_pct | counts, seq | f_full_mhz | mode_shift_mhz | points |
|---|---|---|---|---|---|---|---|
| 100 steps, reltol 1e-4 | 26.223 | 4.431 | 95.43 | 32, 32, 1 | 5764.76 | 17.066 | |
| 50 steps, reltol 1e-3 | 26.223 | 4.404 | 95.49 | 32, 32, 1 | 5759.49 | 17.063 | 18,531 |
| 40 steps, reltol 1e-3 | 26.223 | 4.459 | 95.39 | 32, 32, 1 | 5756.12 | 17.136 | 15,317 |

The frequencies read about 9 MHz low at 40 steps, alike in both modes, and the shift moves by
0.07 MHz. The tight run took 687 CPU seconds.

The deck uses the KLU solver. The first 20 ns of the tt deck of the clean-clone run started at 18:46,
run side by side with each solver (scratch folder klu2, schematic), took 152 CPU seconds with KLU
against 172 s with the default sparse solver, on the same 5,313 points, with every waveform within
0.3 mV.

## Results

The table is from `signoff sim signoff/nelquad.toml modes --corner CORNER --out build/signoff/modes_CORNER`
at tt, ss and ff, all three side by side (runs modes_tt, modes_ss and modes_ff), on the extracted
core with the enable buffers, the controller's output cell at each enable and the bench's lock points
and band changes as they stand. The figures in parentheses are from the same bench on the top
without the enable buffers, with the enables driven through 100 ohm with 100 ps edges and the kick
0.5 ns after core_en (scratch runs base_tt, base_ss and base_ff, side by side).

| Figure | tt | ss | ff |
|---|---|---|---|
| band change | 6 to 9 | 3 to 4 | 9 to 8 |
| vbn_rise_mv (at core_en) | 31.4 (31.7) | 29.6 (29.9) | 33.6 (33.7) |
| vbn step at full to half (mV) | +6.4 (+7.0) | +5.5 (+6.8) | +7.1 (+7.6) |
| vbn_step_mv (half to full) | 8.5 (8.4) | 7.4 (7.2) | 9.1 (9.0) |
| band_tank_min_pct | 59.7 (59.7) | 78.0 (78.0) | 99.1 (99.2) |
| band_step_mhz | -152.5 | -55.6 | +48.2 |
| tank_min_pct (full to half, half to full) | 99.1, 91.9 (99.5, 92.0) | 99.1, 92.4 (99.4, 92.5) | 99.2, 92.6 (99.5, 92.7) |
| core_en_edge_ps, full_en_edge_ps, half_en_edge_ps | 909, 793, 949 (515, 147, 490) | 1202, 1069, 1225 (498, 149, 466) | 664, 569, 704 (537, 147, 522) |
| fb_cycles_min, fb_cycles_max | 32, 32 | 32, 32 | 32, 32 |
| seq after the start, the band change, full to half, half to full | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| first fb edge after core_en (ns) | 23.4 (23.5) | 22.7 (22.0) | 20.7 (20.0) |
| f_full_mhz, f_half_mhz (new band) | 5605.8, 5626.9 | 5703.6, 5721.6 | 5805.2, 5823.4 |
| mode_shift_mhz | +22.3 | +21.6 | +19.7 |
| half-rate outputs at 400 mVppd after full to half (ns) | 1.50 (0.81) | 1.52 (0.82) | 1.39 (0.68) |
| cpu_s | 101 (97) | 84 (80) | 122 (117) |

The enable buffers leave the counts, the sequence and the frequencies as they were. vbn rises a
little less at core_en, and its step at full to half falls by 0.5 to 1.3 mV, because the slower
edges spread the switches' charge. At half to full vbn settles 0.1 to 0.2 mV lower within the 3 ns
window, a plateau rather than a spike, and the tanks' dip at full to half deepens from 0.5 to 0.9 %.
The half-rate outputs appear 0.7 ns later, which is the buffer's delay and the later tip of D3.

A band change keeps every fb cycle at 32 VCO cycles and I leading Q. The change from 6 to 9 at tt,
which turns every bank bit over at once, pulls the I tank's differential peak from 0.730 V to
0.436 V within 1.5 ns, and it recovers to 0.642 V, band 9's own level, about 5 ns after the change.
The bank switches' gates couple their 100 ps edges into the tanks, and the frequency steps by more
than a band in less than a cycle. One or a few bits give a dip of 1 to 22 %. Every band change
restarts the controller's lock windows and clears locked until four clean windows pass
(`doc/controller.md`), so the dip falls where locked is already low, and the loop itself moves vctrl
by a whole band step after it.

The tanks lose less than 1 % of their swing at full to half. At half to full they settle about 8 %
lower, which is the out buffers' load coming back rather than a dip: in a run without the plate the
I tank's peak went from 0.544 V before the change to 0.517, 0.515 and 0.517 V at 1, 5 and 15 ns after
it (scratch run new1_ss). The mode shift is about a third of a band step, upward in half mode, where
the out buffers, with their tails off, load the tanks less. The real-number model takes it from the
model bench (`doc/model.md`).

On the former cells the same bench at ss (scratch run oldcells_ss, schematic) reads vbn_dip_mv 482
(90 %), no fb edge from 20 to 58 ns (fb_cycles_min and fb_cycles_max 219), seq 0 after the start and
after full to half, and half-rate outputs that never reach 400 mVppd, so modes_count_max and
modes_seq fail there.

The bench took 84 to 122 CPU seconds a corner in runs modes_tt, modes_ss and modes_ff, all three
side by side, 4 to 5 s more a corner than without the enable buffers. fb's late start (20 to 24 ns) and
one whole full-mode fb cycle before the change set most of the run's length. The band
change and its read fill part of that wait, so they add no time.

## Effect on the other rows

The cell changes alter the number of devices in every deck, so each mismatch seed draws anew (the
kit draws in the order in which the netlist expands). `signoff sim signoff/nelquad.toml BENCH --corner
CORNER` was run for tuning, core and halfrate at tt, ss and ff and pfdcp at tt, and
`signoff sim signoff/qvco.toml drawn` at ss, all schematic. The loop and model benches were not run.
The figures before are the last ones in the design notes of the core, the CML blocks and the pump.

| Bench, corner | Before | After |
|---|---|---|
| tuning, ss | f_min 5.1387, f_max 6.1334 GHz, overlap 94.0 % | f_min 5.1358, f_max 6.1323 GHz, overlap 109.4 % |
| tuning, tt | not run since the fixed tank capacitors were widened | f_min 5.2663, f_max 6.2468 GHz, overlap 150.9 % |
| tuning, ff | f_min 5.4190, f_max 6.3408 GHz, overlap 178.6 % | f_min 5.4017, f_max 6.3331 GHz, overlap 183.0 % |
| core, tt, nominal band 0 and band 15 | 90.18 and 90.09 deg, 940 and 867 mVppd, 6.1777 and 5.3278 GHz | 90.20 and 90.10 deg, 961 and 899 mVppd, 6.1756 and 5.3228 GHz |
| core, tt, six seeds | 88.95 to 91.28 deg | 88.83 to 92.14 deg |
| core, ss, nominal | 90.21 and 90.09 deg, 828 and 623 mVppd | 90.18 and 90.09 deg, 822 and 629 mVppd |
| core, ss, six seeds | 88.76 to 92.22 deg | 88.38 to 92.14 deg |
| core, ff, nominal | 90.17 and 90.10 deg, 1034 and 1009 mVppd | 90.20 and 90.11 deg, 1056 and 1055 mVppd |
| core, ff, six seeds | 89.05 to 90.71 deg | 88.71 to 92.09 deg |
| halfrate, tt | 90.00 deg, seeds 87.66 to 92.52 deg, 763 mVppd | 90.00 deg, seeds 88.88 to 92.83 deg, 787 mVppd |
| halfrate, ss | 90.00 deg, seeds 87.67 to 92.69 deg, 533 mVppd | 90.00 deg, seeds 88.65 to 93.54 deg, 536 mVppd |
| halfrate, ff | 90.00 deg, seeds 87.68 to 92.48 deg, 911 mVppd | 90.00 deg, seeds 88.96 to 92.59 deg, 963 mVppd |
| drawn (qvco configuration), ss | 90.44 and 90.22 deg | 90.38 and 90.18 deg |
| pfdcp, tt | spur -63.90 dBc, Icp 168.28 and 166.86 uA, icp_r_v 1.508 V, mismatch 0.85 %, gain 301 MHz/V | spur -63.75 dBc, Icp 168.29 and 166.88 uA, icp_r_v 1.508 V, mismatch 0.84 %, gain 304 MHz/V |

Every row holds except half_iq at ss, seed 3 (93.54 deg). The nominal runs move by at most 0.12 deg
and 5 MHz at 0.6 V, and the band ends by up to 17 MHz (f_min at ff). The half-rate swing grew by 3 to 6 %, and the core's by 2 to 4 % at tt.

The miss comes from the new draws, not from the cells. With the device count and order of the former
cells restored by placeholder devices in a scratch copy (no plate, three unused devices in each
cmlbuf, two in each cmldiv2), the new cells read 88.64 deg at that seed against 88.62 deg for the
former cells (scratch decks same/h_same and same/h_old, schematic). Two earlier sets of draws had left
the row 0.47 and 0.31 deg inside its limit, about 1.7 sigma a seed. The row stands in `signoff/pending`
(half_iq) until the int Q and hout buffers' offsets are lowered.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| core_en pulled vbn from 0.537 to 0.055 V at ss and fb had no edge from 20 to 58 ns (modes bench on the former cells, scratch run oldcells_ss); a full-to-half change pulled vbn from 0.538 to 0.312 V and fb stopped for 24 ns (design review) | every tail gate was switched from 0 V onto vbn, 588 um2 at core_en and 275 um2 at full to half, against a 100 uA diode with 30 fF of wire | tail gates kept on vbn, a switch in each tail's drain |
| With drain switches alone core_en raised vbn by 55 mV and lowered vbp by 60 mV at ss (scratch run a_ss) | a tail's channel passing from triode into saturation gives about 1 fC per um2 back to vbn | 9.5 pF cap_cmim on vbn, 26 mV |
| The bench read 33 VCO cycles in one fb cycle while the divider divided right (scratch run new1_ss) | fb's edge sat near a VCO crossing while the divider's delay settled by 25 ps a cycle | VCO crossings moved to fall midway between the fb edges before counting |
| fb's first edge came about 21 ns after core_en, so the first bench plan counted the start-up | the level converter's coupling node settles through about 200 kohm from parked low | the count starts 19 ns after core_en, and the first mode change comes at 30 ns |
| half_iq read 93.54 deg at ss, seed 3, after the cell change | every seed drew anew, and the row has about 1.7 sigma of margin per seed | open (`signoff/pending`, half_iq) |
| The controller's output cells, rated for 0.3 pF, drove the switch gates directly: 2.0 pF on core_en, 1.8 pF on half_en and 0.43 pF on full_en (charge through the bench's 100 ohm sources, scratch run base_tt), and the bench hid it behind those sources | no buffer between the controller and the switch gates | an enable buffer (enbuf) for each of core_en, full_en and half_en in nelquad_clock, and the bench drives their inputs as the controller's sg13g2_buf_1 does |
| The first sizing of the enable buffers gave edges of 0.9 and 1.2 ns at tt and ss on core_en (runs modes_tt, modes_ss), not the 0.35 and 0.5 ns expected | the sizing deck loaded them with NMOS gates whose source, drain and bulk sat at vss, which took 0.85 pF for core_en's 201 um2, against 2.0 pF in the circuit | sizes kept, because slower edges spread the switches' charge and no row needs faster ones, and the table gives the measured edges |
| With the enable buffers, the start kick and the divider tips, 0.5 ns after the controller's edge, came while the tails carried 20 % of their current at ss (scratch run tails/ss) | the buffers delay the switch gates by 0.27 to 0.75 ns | the kick and the tips come 1.2 ns after their enable's change |
| At half to full vbn settles 0.1 to 0.2 mV lower within the 3 ns window than with the 100 ohm sources, and the tanks' dip at full to half deepens from 0.5 to 0.9 % (runs modes_tt, modes_ss, modes_ff against base_tt, base_ss, base_ff) | not traced (the out buffers and D3 now switch over 0.5 to 1.2 ns, 0.1 to 0.2 ns apart, where the 100 ohm sources turned the out buffers off within 0.15 ns) | open, with every row met, a smaller vbn rise at core_en and a smaller vbn step at full to half |
