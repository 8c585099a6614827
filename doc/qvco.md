# Quadrature core (qvco)

The core is a series-coupled LC quadrature oscillator (S-QOSC) as described in Bagheri, "Design
Techniques in CMOS LC Quadrature Oscillators for Broadband Applications", sections 4.1 and 4.4. It has two
identical tanks, I (ip, in) and Q (qp, qn), and each tank is one coil model (cells/coil.spice) with its
centre tap on vdd. In each tank an NMOS cross-coupled pair restores the tank loss. The source of each
pair device goes through a series coupling NMOS to the tank's tail, and the coupling devices are driven
by the other tank: the I coupling gates by Q in phase (qp, qn), and the Q coupling gates by I inverted
(in, ip). A cap_cmim mode-select capacitor C_sel sits at each of the four series nodes (source of a pair
device, drain of its coupling device). With this gate map and C_sel, I leads Q by 90 deg at the ports.

Each tail mirrors vbn at 36 units (3.6 mA at tt), with its gate on vbn at all times, and a 240 um switch in
its drain, driven by en, starts and stops the core (bias note). With en low the tails carry
no current, and the core draws about 60 uA, mostly in the varactor bias ladder.

| Port | Function |
|---|---|
| ip, in | I tank, to the I coil and the I buffers |
| qp, qn | Q tank, to the Q coil and the Q buffers |
| vctrl | tuning voltage, 0.35 to 0.85 V, higher is faster |
| b0 to b3 | band, binary, a bit high switches its capacitor in (band 0 fastest, band 15 slowest) |
| en | core enable, CMOS level, active high |
| vbn | bias from the bias cell |
| vdd, vss | supply |

| Device | Size (sg13_lv_nmos unless noted) | Reason |
|---|---|---|
| cross-coupled pair | 64/0.13 um, 32 fingers | start-up margin at band 15, ss |
| coupling devices | 96/0.13 um, 48 fingers | coupling strength, 1.5 times the pair |
| tail | 180/0.5 um, 36 fingers | 3.6 mA a tank from vbn at tt, and 3.0 mA at ss, where vbn runs 16 % low |
| C_sel | cap_cmim 12 x 12 um (0.22 pF), four | balances the two mode margins (below) |
| fixed tank capacitor | cap_cmim 14.35 x 14.35 um across each tank | centres the bands on 5.76 GHz at tt |
| bank LSB | cap_cmim 4.5 x 4.5 um a side, switch 4/0.13 um | 30 fF a side, switch scaled with each bit |
| varactor slice A | 28/0.25 um, 28 fingers, rfmode=1, gate on the tank | upper half of the vctrl window |
| varactor slice B | 20/0.25 um, 20 fingers, rfmode=1, gate through a 13 x 13 um cap_cmim, biased at 0.73 vdd | lower half of the window |

Every bank bit is a capacitor from each tank node to a switch node, with a differential NMOS switch between
the two switch nodes and weights 1, 2, 4 and 8. A bit low lets the switch nodes rise to vdd through 20 kohm
rppd resistors from the inverted bit, which keeps the switch junctions reverse biased.

## Tuning

The figures in this section, under Mode selection and in the first table under Start-up were taken with
3.0 mA tails and 14.3 um fixed capacitors, before the change described under Start-up margin at ss,
and were not run again.

The table gives the tank frequency in GHz at tt (schematic, each tank loaded by two cmlbuf instances, the
out buffer driving a serload; scratch decks sw_fin_tt_b0, sw_fin_tt_b7, sw_fin_tt_b8 and sw_fin_tt_b15).

| Band | vctrl 0.35 V | vctrl 0.85 V | mean KVCO, MHz/V |
|---|---|---|---|
| 0 | 6.082 | 6.271 | 378 |
| 7 | 5.647 | 5.805 | 315 |
| 8 | 5.588 | 5.741 | 307 |
| 15 | 5.256 | 5.379 | 247 |

Coverage over all 16 bands (schematic, scratch decks sw_fin_<corner>_b0 to b15) is shown below. Overlap is
the part of a band step that two adjacent bands share over 0.35 to 0.85 V.

| Corner | f_min (band 15, 0.35 V) | f_max (band 0, 0.85 V) | worst overlap |
|---|---|---|---|
| tt | 5.256 GHz | 6.271 GHz | 152 % (bands 7 and 8) |
| ss | 5.138 GHz | 6.141 GHz | 109 % (bands 7 and 8) |
| ff | 5.378 GHz | 6.374 GHz | 191 % (bands 7 and 8) |

At tt, KVCO in 0.1 V steps stays within -28 % and +25 % of each band's mean. Note that it does not hold at
the other corners. The varactor transition moves about 0.08 V down at ss and up at ff, so KVCO falls to 38
to 55 % of the mean in the top step (0.75 to 0.85 V) at ss and to 56 to 69 % in the bottom step at ff.
The slice on the tank cannot be moved higher, because its gate already sits at vdd.

The tuning bench settles 2.2 ns before each of its two frequency readings, at 50 steps a cycle, and it
takes 317 CPU seconds at ss (run base_tuning_ss, schematic). The settling time was kept, because the
readings are not settled to 0.5 MHz even at 2.2 ns. At ss, runs that settle 6 ns at the same step
(scratch decks l50_b0, l50_b7, l50_b8 and l50_b15, schematic) put the 0.35 V end of bands 0, 7 and 8 3.0,
7.1 and 7.4 MHz below the bench, and the 0.85 V end of band 15 5.8 MHz below it, because the tank
amplitude is still growing at the readings. f_min and f_max are within 0.3 MHz of the settled runs, and
bands 7 and 8 overlap by 117 % there against 107 % in the bench, so the overlap row reads on the safe
side. A shorter settling time adds to these errors (band 7 reads 11.5 MHz high at 1.8 ns). A 3 mA kick
settles band 7 within 1 MHz by 1.8 ns (scratch deck k3_b7), but band 15 at ss then overshoots and reads
2.1 MHz low (k3_b15), which would move f_min. Against 100 steps a cycle (scratch decks ref_b0, ref_b7,
ref_b8 and ref_b15) the 50-step runs read 0.6 to 4.5 MHz low from the frequency error of the trapezoidal
rule, nearly equally in adjacent bands.

The bench now runs at reltol 1e-3 with the step held to 50 a cycle, and biases the serializer loads
from the IP's vbn through an ideal buffer instead of a second bias cell. Three comparisons, all on the
bench's own decks (schematic):

- At ff, reltol 1e-3 with 100 steps a cycle read all 16 bands within 1.3 MHz of the former reltol 1e-4
  with at most 50 steps (where the truncation control took up to 145 points a cycle at band 0), in up
  to 30 % less CPU (scratch decks a00 to a15 beside the sign-off run's band decks).
- With the buffered bias, bands 0 and 15 read the same frequencies to 0.01 MHz in 28 % less CPU
  (scratch decks b00 and b15, run beside a00 and a15).
- At tt, 50 steps a cycle read every band 4.0 to 6.4 MHz below 100 steps, nearly alike in adjacent
  bands: f_min 5.2768 against 5.2808 GHz, f_max 6.2438 against 6.2502 GHz and the overlap 136.0
  against 135.3 % (runs t50_tuning_tt and slot_tuning_tt). Band 0 took 1,357 points and 12.0 CPU
  seconds against 2,622 and 19.2 s, the two decks side by side (scratch folder ab50). The margins of
  the three rows are 140 MHz and more, and 60 points of overlap, so a few MHz of common error is far
  inside them.

Two more levers were measured against the tuning bench of the clean-clone run of `.ci/run` started at
13:59 on 21 December 2026 (schematic) and not taken. At tt, 35 steps a cycle on all 16 band decks
(scratch folder tune) read f_min 5.2713 against 5.2768 GHz, f_max 6.2421 against 6.2438 GHz and the
overlap 139.9 against 136.0 %, with band ends moved by up to 5.6 MHz, for only 11 % fewer points
(1,204 against 1,357 at band 0), because the truncation control then sets the step. A shorter settling
time is ruled out by the same run's waveforms: at tt, ss and ff the low readings still move by 8.3,
6.3 and 11.0 MHz between windows that end at 2.0 and 2.2 ns.

## Mode selection

### Which capacitor and where

C_sel is the capacitor from each series node to vss, 0.22 pF (cap_cmim 12 x 12 um), one per pair device.
It is placed where the reference places C_4 (section 4.1, node 1). A large C_sel bypasses the coupling device,
and a C_sel of zero leaves the selection to the device capacitances at that node.

### The admittance argument

Section 4.1.1 of the reference writes the real part of the admittance at the drain of a pair device in
the two quadrature modes (equation 4.4). The coupling device's transconductance and the series-node
capacitance enter with a sign that depends on the mode, so the term in omega C_4 adds negative
conductance in one mode and removes it in the other. The start-up condition (equation 4.5) is this
negative conductance exceeding the tank loss 1/R_tank. With C_4 = 0 both modes have the same condition and
either can start. Above a minimum C_4 only one mode meets it. Above a maximum value neither quadrature
mode is favoured any longer, and the core moves toward a differential mode.

Section 4.4.1 gives the same result in a fuller form (equations 4.10 to 4.12). The real admittance at a
tank node is the sum of a mode-independent part f and a part h that changes sign with the mode. h holds
the added series-node capacitance together with the intrinsic capacitances of the devices, so h is not
zero without C_sel, and its sign decides which mode has the more negative conductance. The wanted mode
must have a conductance more negative than the tank loss, and the other mode must not.

The simulation below does exactly this. Each tank node is driven with a 1 V differential AC source and
the other tank with the same amplitude at -90 deg (I leads Q) or +90 deg (Q leads I). Coil and buffers are
included. The frequency where the susceptance is zero is that mode's start-up frequency, and a negative
conductance G there means the mode can start. "Uncoupled" drives the other tank with zero.

### Simulation evidence

Small-signal result at tt, band 8, vctrl 0.6 V (schematic, scratch decks ma_tt_b8_cs<size>):

| C_sel | I leads Q: f, G | Q leads I: f, G | uncoupled f |
|---|---|---|---|
| none | 5.685 GHz, -1.74 mS | 5.191 GHz, +1.65 mS | 5.435 GHz |
| 0.06 pF (6 um) | 5.692 GHz, -1.89 mS | 5.219 GHz, +1.70 mS | 5.454 GHz |
| 0.22 pF (12 um) | 5.702 GHz, -2.32 mS | 5.302 GHz, +1.68 mS | 5.504 GHz |
| 0.49 pF (18 um) | 5.688 GHz, -2.92 mS | 5.424 GHz, +1.25 mS | 5.560 GHz |
| 0.73 pF (22 um) | 5.661 GHz, -3.27 mS | 5.496 GHz, +0.68 mS | 5.581 GHz |
| 1.09 pF (27 um) | 5.617 GHz, -3.54 mS | 5.548 GHz, -0.17 mS | 5.584 GHz |
| 1.54 pF (32 um) | 5.575 GHz, -3.66 mS | 5.563 GHz, -0.91 mS | 5.569 GHz |

The margins are tightest at band 15 at ss (weakest start of the wanted mode) and at band 0 (smallest
margin of the unwanted mode). Schematic, scratch decks ma_<corner>_b<band>_cs<size>:

| Case | C_sel none | C_sel 0.22 pF | C_sel 0.49 pF | C_sel 0.73 pF |
|---|---|---|---|---|
| ss, band 15: G of I leads Q | -0.28 mS | -0.86 mS | -1.44 mS | -1.74 mS |
| tt, band 0: G of Q leads I | +1.11 mS | +1.10 mS | +0.55 mS | -0.12 mS |
| ss, band 0: G of Q leads I | +1.36 mS | +1.27 mS | +0.56 mS | -0.15 mS |
| ff, band 0: G of Q leads I | +0.84 mS | +0.87 mS | +0.45 mS | -0.13 mS |

Transient result, started from a state that favours Q leading I (schematic, scratch decks ph_<corner>_b<band>
and ph_<corner>_b<band>_cs<size>). For 1.5 ns each tank is driven by a 3 mA differential current at the
band's frequency with Q leading I by 90 deg, which builds a full-amplitude oscillation in the wrong
sequence. The drive is an ideal source of the scratch testbench only, and it is then released.

| Run | C_sel | Final phase, I leads Q | Phase within 1 deg after release |
|---|---|---|---|
| ph_tt_b0_csnone | none | 90.00 deg | 2.3 ns |
| ph_tt_b0 | 0.22 pF | 90.00 deg | 2.8 ns |
| ph_tt_b0_cs22 | 0.73 pF | 90.01 deg | 7.2 ns |
| ph_tt_b0_cs32 | 1.54 pF | 97.2 deg, beating by 1.6 deg | never |
| ph_ss_b15_csnone | none | 90.00 deg, 0.19 Vppd at 14 ns and still growing | 4.2 ns |
| ph_ss_b15 | 0.22 pF | 90.00 deg, 0.70 Vppd settled by 10 ns | 4.0 ns |

In every run except the one with 1.54 pF the core ends with I leading Q. After release the Q-leading
oscillation decays and the wanted mode grows out of what is left.

### What was found

In this core the wanted mode is already selected without C_sel, because the intrinsic device
capacitances, which enter h as C_sel does, already give h the right sign. C_sel adds negative
conductance to the wanted mode. At ss, band 15, it raises the start-up margin from -0.28 to -0.86 mS, and
without it the amplitude grows by only about 13 % a nanosecond. Too much C_sel lets the unwanted mode
start as well, at band 0 first. The working range is from 0 to about 0.5 pF, where every corner still
holds the unwanted mode at +0.45 mS or more. At 0.73 pF the unwanted mode can start at band 0, although
the transient still settles to I leading Q, and at 1.54 pF the core no longer settles to quadrature.
0.22 pF leaves both margins at about 0.86 mS across corners and end bands.

The selected mode lies above the uncoupled tank resonance: 5.702 GHz against 5.504 GHz at tt, band 8,
with the rejected mode at 5.302 GHz below it. This does not match
the reference. Section 4.4.2 (equation 4.16) puts mode 1 (-j coupling) above the tank resonance and
mode 2 (+j coupling) below it, and sections 4.1, 4.3.1 and 5.2 say that the series-node capacitance C_4
favours mode 2, that is the mode below resonance. In this core the series-node capacitance favours the
mode above resonance. The cause of the difference was not found, and the simulation governs here. Note
that the mode split is large (about +-3.6 % around the uncoupled resonance) because the coupling devices
are 1.5 times the pair.

## Start-up, amplitude and presetting

From the Q-leading state described above, the phase is within 1 deg of its final value 2.5 to 4.0 ns
after release at every corner and end band. The worst case is ss, band 15. The amplitude takes longer,
up to about 8 ns after release at ss, band 15. A bench that starts the core without a preset should
therefore run at least 10 ns before it measures. The core bench starts from a shorter drive and with
mismatch. With 3.0 mA tails band 15 at ss needed up to 18 ns there, and with the present tails it
settles by 10 ns (see Start-up margin at ss). All runs are at vctrl 0.6 V.
Schematic, scratch decks ph_<corner>_b<band>:

| Corner, band | f | I leads Q | Phase within 1 deg | Tank swing | Tank common mode | Core current |
|---|---|---|---|---|---|---|
| tt, 0 | 6.188 GHz | 90.00 deg | 2.8 ns | 1.38 Vppd | 1.197 V | 6.17 mA |
| tt, 7 | 5.732 GHz | 90.00 deg | 2.7 ns | 1.08 Vppd | 1.197 V | 6.08 mA |
| tt, 15 | 5.317 GHz | 90.00 deg | 3.4 ns | 0.87 Vppd | 1.197 V | 6.02 mA |
| ss, 0 | 6.077 GHz | 90.01 deg | 3.3 ns | 1.31 Vppd | 1.137 V | 5.96 mA |
| ss, 7 | 5.613 GHz | 90.00 deg | 3.1 ns | 0.94 Vppd | 1.137 V | 5.83 mA |
| ss, 15 | 5.201 GHz | 90.00 deg | 4.0 ns | 0.70 Vppd | 1.137 V | 5.76 mA |
| ff, 0 | 6.272 GHz | 90.00 deg | 2.5 ns | 1.45 Vppd | 1.256 V | 6.43 mA |
| ff, 15 | 5.439 GHz | 90.00 deg | 3.0 ns | 1.01 Vppd | 1.256 V | 6.30 mA |

The tank common mode is the mean of a tank node, vdd less the coil's DC drop (3 mV). The node waveform
is not symmetric about it: at tt a node runs from 0.744 to 1.491 V at band 0 and from 0.927 to 1.419 V at
band 15, so the downswing is the larger. Q follows I by a quarter period. To preset the core, set these
node voltages and their matching coil currents. The core current includes the 50 uA of the bias ladder.
The coupling devices stay in triode for most of the cycle (drain-source 0.04 to 0.26 V at ss), as the
reference expects, and the tail keeps at least 0.38 V across it at ss, band 15, so nothing is crushed.

### Start-up margin at ss

The tails mirror vbn, and vbn follows vdd over an rppd resistor, so at ss (1.14 V, wcs rppd, 105 C)
each tail carries about 16 % less than at tt, just where the devices are weakest. With 30 mirror units
the wanted mode at ss, band 15, regrew by only about 25 % a ns after the core bench's wrong-order drive,
and the bench read it while it was still settling (design review, R12). The tails now have 36 units,
which gives about 3.0 mA a tank at ss, the current that tt had before. The supply current of the core
bench's deck at tt, band 0, rose from 20.69 to 22.03 mA over 6 to 8 ns (scratch decks p30 and p36,
schematic), so the IP should draw about 27.6 mW at tt against the 26.0 mW of the loop bench. The loop
bench was not run again.

The table gives the phase and the smaller output swing of the core bench's deck at ss, band 15, in the
window that ends at each time (schematic; 30 units from the core bench of the clean-clone sign-off
run, 36 units from scratch decks t36, t36s3 and t36s6, which are the same decks with only the tails
changed, 14.3 um fixed capacitors).

| Seed, tail units | 6 ns | 8 ns | 10 ns | 12 ns | 20 ns |
|---|---|---|---|---|---|
| 2, 30 | 81.55 deg, 188 mV | 84.74 deg, 292 mV | 86.52 deg, 405 mV | 87.42 deg, 473 mV | 87.92 deg, 506 mV |
| 2, 36 | 86.95 deg, 561 mV | 88.28 deg, 626 mV | 88.43 deg, 630 mV | 88.44 deg, 630 mV | 88.43 deg, 629 mV |
| 3, 30 | 90.47 deg, 110 mV | 89.93 deg, 171 mV | 90.00 deg, 256 mV | 90.01 deg, 352 mV | 89.89 deg, 485 mV |
| 3, 36 | 90.24 deg, 421 mV | 89.96 deg, 594 mV | 89.84 deg, 615 mV | 89.83 deg, 616 mV | 89.83 deg, 616 mV |
| 6, 30 | 90.12 deg, 134 mV | 89.70 deg, 199 mV | 89.75 deg, 277 mV | 89.80 deg, 362 mV | 89.94 deg, 465 mV |
| 6, 36 | 89.90 deg, 463 mV | 89.94 deg, 586 mV | 90.05 deg, 598 mV | 90.07 deg, 598 mV | 90.07 deg, 598 mV |

With 36 units every seed at ss, band 15, is within 0.02 deg and 0.5 % of its final value by 10 ns,
as tt and ff are. 42 units (scratch deck t42_s2) settle seed 2 by 7 ns at 88.68 deg and 710 mV, but
they cost another 1.4 mW at tt and were not needed. The larger swing also lowers the phase error from
mismatch at ss (seed 2 from 87.92 to 88.43 deg).

The larger swing raises the frequency, most at band 15, where the swing grows the most. In the core
bench's decks at vctrl 0.6 V the 36-unit tails moved band 0 and band 15 at tt by +3.7 and +20.6 MHz
and at ss by +12.1 and +14.8 MHz (runs core_long_<corner> against the clean-clone sign-off run). The fixed
tank capacitors were widened from 14.3 to 14.35 um to take about 10 MHz back. In runs core_final_<corner>, band 0 and band 15 at
vctrl 0.6 V read 6.1777 and 5.3278 GHz at tt, against 6.1853 and 5.3146 GHz before the change, so their
midpoint moved by +2.8 MHz. At ss they read 6.0662 and 5.1943 GHz (6.0665 and 5.1869 before). The tuning bench was run
again at ss and ff (`signoff sim signoff/nelquad.toml tuning --corner <corner>`, runs tuning_<corner>,
schematic), against the clean-clone sign-off run. tt was not run again.

| Corner | f_min (GHz) | f_max (GHz) | overlap (%) | CPU (s) |
|---|---|---|---|---|
| ss, before | 5.1204 | 6.1445 | 107.3 | 363 |
| ss, after | 5.1387 | 6.1334 | 94.0 | 400 |
| ff, before | 5.4037 | 6.3631 | 181.1 | 628 |
| ff, after | 5.4190 | 6.3408 | 178.6 | 696 |

The range narrows by about 30 MHz at ss and 38 MHz at ff, because the bottom of band 15 rises with
its swing, and the worst overlap at ss falls from 107 to 94 %. band_low, band_high and band_overlap
keep more than 3.5 % and 60 points of margin.

A transient of the core with its four buffers and two serloads takes 4.4 to 6.6 s of wall-clock time a
simulated nanosecond at 250 steps a cycle (trap, one thread).

## Mismatch

With the kit's mos_tt_mismatch section the phase stays within 1 deg of 90 deg. Schematic, scratch decks
ph_tt_b<band>_s<seed>:

| Seed | Band 0 | Band 15 |
|---|---|---|
| 1 | 90.72 deg | 90.60 deg |
| 2 | 90.64 deg | 90.17 deg |
| 3 | 90.35 deg | 90.17 deg |

## Core bench

The core bench (`benches/core.py`) shows that the core settles with I leading Q after a start in the
wrong order. Each run has two decks, band 0 and band 15, at vctrl 0.6 V. A deck holds the core with its
coils, the four tank buffers, D1, D3, the sequence flop, a second flop with clock and data swapped, and
the serializer loads, so every block drives its real next stage. The loads' tail bias is the IP's vbn
through an ideal buffer (see CPU below). For the first 1 ns each tank is driven by 3 mA at 5.76 GHz with
Q leading I by 90 deg, and the drive then ramps down to zero.

| Setting | Value |
|---|---|
| Integration | trap, reltol 1e-3, trtol 20 |
| Largest step | 1/35 of a 5.76 GHz cycle (4.96 ps) |
| Stop | 10 ns for band 0, 12 ns for band 15 |
| i_lead_deg | mean phase of the outputs over the last 12 cycles |
| swing_mvppd | smaller of the two output swings over the last 4 cycles |
| seq_ok | 1 when, at the stop, the sequence flop reads 1 and the swapped flop reads 0 |

For each band the bench also prints how far the phase and the swing moved between the windows that
close 1 ns before the stop and at the stop. A figure counts as settled when it moves by less than
0.1 deg and 1 %. In the runs under After the start-up change, at every corner and seed, the largest
moves were 0.012 deg and 0.15 %.

### Settling

Band 15 settles by 10 ns at every corner and seed since the tails were raised (see Start-up margin
at ss). The phase of band 0 moves by less than 0.1 deg after 8 ns, but its swing keeps drifting down
by about 0.13 % a ns, and band 15 at tt and ff drifts the same way at about 0.09 % a ns. Both bands
therefore stop at 12 ns, where every swing lies within 0.8 % of its value at 20 ns.

To choose the stop, the bench was run with both bands to 20 ns at every corner and seed (runs
core_long_<corner>, `signoff sim signoff/nelquad.toml core --corner <corner> --samples 6` with the
stop raised for the run, schematic, 14.3 um fixed capacitors), and the figures in the windows that end
at 10 and 12 ns were taken from the same waveforms. The table gives the largest change over the last
ns before that time and the largest difference from the 20 ns figure, over the nominal run and six
seeds.

| Corner, band | Move in the ns before 12 ns | 12 ns against 20 ns | Move in the ns before 10 ns | 10 ns against 20 ns |
|---|---|---|---|---|
| tt, 0 | 0.010 deg, 0.15 % | 0.070 deg, 0.73 % | 0.012 deg, 0.19 % | 0.061 deg, 1.04 % |
| tt, 15 | 0.015 deg, 0.09 % | 0.035 deg, 0.35 % | 0.016 deg, 0.12 % | 0.036 deg, 0.49 % |
| ss, 0 | 0.009 deg, 0.15 % | 0.058 deg, 0.73 % | 0.014 deg, 0.17 % | 0.073 deg, 1.04 % |
| ss, 15 | 0.003 deg, 0.03 % | 0.004 deg, 0.11 % | 0.037 deg, 0.59 % | 0.017 deg, 0.10 % |
| ff, 0 | 0.005 deg, 0.14 % | 0.009 deg, 0.61 % | 0.005 deg, 0.19 % | 0.010 deg, 0.92 % |
| ff, 15 | 0.017 deg, 0.08 % | 0.009 deg, 0.34 % | 0.014 deg, 0.12 % | 0.029 deg, 0.51 % |

At 10 ns band 0 reads its swing up to 1.04 % high, and band 15 at ss is still growing by up to 0.6 %
a ns, so the bench first stopped at 12 ns. It now stops at 10 ns (see CPU below): against the 20 ns
runs the phase then reads within 0.073 deg and the swing at most 1.04 % high, which is about 6 mV on
the smallest swing of any seed (590 mV at ss) against the 400 mV limit.

### Time step

The reference is 200 steps a cycle at reltol 1e-4. With reltol 1e-4 the truncation-error control, and
not the largest step, sets the step at band 0. There it takes about 125 points a cycle at tt whatever
the largest step, so 50 steps a cycle alone save nothing. reltol 1e-3 hands the step back to the
largest step. In the table the runs of a case at 200, 50 and 20 steps ran beside each other, and the
runs at 40 steps ran later in pairs (schematic, scratch decks <corner>_b<band>_s<seed>_<setting>).

| Case | Steps a cycle, reltol | Points | CPU s | I leads Q | Swing |
|---|---|---|---|---|---|
| ss, band 15, seed 2, 24 ns | 200, 1e-4 (reference) | 27,678 | 261 | 87.920 deg | 506.2 mV |
| | 50, 1e-4 | 7,139 | 80 | 87.912 deg | 505.9 mV |
| | 50, 1e-3 (used) | 6,931 | 73 | 87.917 deg | 505.8 mV |
| | 40, 1e-3 | 5,549 | 44 | 87.915 deg | 505.6 mV |
| | 20, 1e-3 | 3,309 | 44 | 87.896 deg | 504.1 mV |
| tt, band 0, seed 1, 14 ns | 200, 1e-4 (reference) | 16,160 | 154 | 90.957 deg | 911.9 mV |
| | 50, 1e-4 | 10,801 | 142 | 90.958 deg | 911.9 mV |
| | 50, 1e-3 (used) | 4,151 | 52 | 90.955 deg | 911.4 mV |
| | 40, 1e-3 | 3,673 | 46 | 90.970 deg | 910.2 mV |
| | 20, 1e-3 | 3,582 | 49 | 91.021 deg | 910.1 mV |
| ff, band 0, seed 1, 14 ns | 200, 1e-4 (reference) | 16,725 | 168 | 90.930 deg | 1013.9 mV |
| | 50, 1e-4 | 13,370 | 172 | 90.938 deg | 1013.9 mV |
| | 50, 1e-3 (used) | 4,342 | 49 | 90.913 deg | 1013.4 mV |
| | 40, 1e-3 | 4,089 | 52 | 90.929 deg | 1012.7 mV |
| | 20, 1e-3 | 4,011 | 63 | 90.898 deg | 1012.9 mV |

50 steps a cycle at reltol 1e-3 stays within 0.02 deg and 0.1 % of the reference in every case. At
band 0, fewer steps save little, because the truncation control then takes 40 to 45 points a cycle
anyway, and 20 steps move the phase by up to 0.06 deg. Note that trap at 50 steps a cycle reads the
frequency about 0.1 % low (5.183 against 5.188 GHz at ss, band 15), which the core bench does not use.

The bench now takes 35 steps a cycle with trtol 20. The reference is the core bench of the clean-clone
run of `.ci/run` started at 13:59 on 21 December 2026 (50 steps a cycle, default trtol), and each
candidate is that run's deck with the step or trtol changed (scratch folder core, schematic).

| Case | Setting | Points | I leads Q | Swing | seq_ok |
|---|---|---|---|---|---|
| tt, band 0, nominal | 200 steps, reltol 1e-4 | 11,660 | 90.177 deg | 940.6 mV | 1 |
| | reference | 3,030 | 90.176 deg | 939.9 mV | 1 |
| | 35 steps | 2,746 | 90.182 deg | 939.6 mV | 1 |
| | 50 steps, trtol 20 | 2,895 | 90.180 deg | 939.9 mV | 1 |
| | 35 steps, trtol 20 (used) | 2,150 | 90.176 deg | 939.4 mV | 1 |
| ff, band 0, nominal | reference | 3,195 | 90.171 deg | 1033.7 mV | 1 |
| | 35 steps | 3,051 | 90.175 deg | 1033.8 mV | 1 |
| | 50 steps, trtol 20 | 2,897 | 90.168 deg | 1033.5 mV | 1 |
| | 35 steps, trtol 20 (used) | 2,223 | 90.187 deg | 1031.8 mV | 1 |
| ss, band 15, seed 4 | 200 steps, reltol 1e-4 | 13,857 | 92.214 deg | 642.6 mV | 1 |
| | reference | 3,475 | 92.218 deg | 642.1 mV | 1 |
| | 35 steps | 2,439 | 92.223 deg | 641.5 mV | 1 |
| | 35 steps, trtol 20 (used) | 2,434 | 92.222 deg | 641.7 mV | 1 |
| ss, band 15, seed 1 | 35 steps | 3,475 against 2,439 | 90.437 against 90.439 deg | 600.4 against 599.7 mV | 1 |
| ss, band 15, nominal | 35 steps | 3,475 against 2,439 | 90.094 against 90.097 deg | 623.1 against 622.5 mV | 1 |

At band 15 the largest step sets the step and 35 steps alone save 30 % of the points. At band 0 the
truncation control sets it, and only trtol 20 with 35 steps saves as much. The used setting stays
within 0.016 deg and 0.18 % of the reference, and within 0.008 deg and 0.14 % of the tight runs at
200 steps a cycle and reltol 1e-4. The drawn bench runs the core bench's deck, so it takes the same
setting.

With the new setting the core bench at tt (`signoff sim signoff/nelquad.toml core --corner tt`, the
nominal part and six seeds, schematic) reads iq_lead from 88.945 to 91.261 deg against 88.953 to
91.277 deg in the clean-clone run, out_swing 866.7 and 939.4 mV against 867.3 and 939.9 mV, and
seq_ok 1. Its 14 decks took 32,096 points against 45,537 and 446 CPU seconds against 525, because a
larger step takes more Newton iterations a point. Run side by side with the former setting (scratch
folder pair), band 0 at tt took 34.3 against 40.8 CPU seconds and band 15 at ss, seed 4, 23.5 against
31.4 s, so the bench saves about 20 % of its CPU, not the 30 % of its points. The drawn bench at tt (`signoff sim
signoff/qvco.toml drawn --corner tt`, schematic) reads 90.204 and 90.388 deg against 90.201 and
90.405 deg, in 48 CPU seconds against 60.

### CPU time

Each `signoff sim signoff/nelquad.toml core --corner <corner>` run below covers the nominal run and the six
seeds of one corner (schematic). The tt run before the change is the sign-off baseline. The other runs
were made one after the other while the machine carried other work, so compare CPU seconds across them
with care. The last row is the fairer measure, because scratch decks pair_old_b<band> and pair_new_b<band>
ran the old and the new settings side by side at tt, seed 1.

| Corner | CPU s a run, before | 7 runs, before | CPU s a run, after | 7 runs, after |
|---|---|---|---|---|
| tt | 250 to 257 | 1,773 | 84 to 111 | 694 |
| ss | 153 to 189 | 1,158 | 84 to 118 | 711 |
| ff | 173 to 219 | 1,371 | 87 to 99 | 650 |
| all three | | 4,302 | | 2,055 |
| side by side, tt seed 1 | 175 (94 band 0, 81 band 15) | | 90 (30 band 0, 60 band 15) | |

The figures move by more than 0.02 deg or 0.3 % only at ss, band 15, where the old stop read the core
before it had settled.

| Corner | Row | Before | After |
|---|---|---|---|
| tt | iq_lead, worst seed | 88.91 deg (seed 2, band 15) | 88.91 deg (seed 2, band 15) |
| tt | out_swing | 796 mV | 795 mV |
| tt | smallest swing of any seed | 768 mV (seed 6) | 767 mV (seed 6) |
| ss | iq_lead, worst seed | 87.80 deg (seed 2, band 15) | 87.92 deg (seed 2, band 15) |
| ss | out_swing | 488 mV | 500 mV |
| ss | smallest swing of any seed | 423 mV (seed 6) | 465 mV (seed 6) |
| ff | iq_lead, worst seed | 90.93 deg (seed 1, band 0) | 90.92 deg (seed 1, band 0) |
| ff | out_swing | 971 mV | 969 mV |
| ff | smallest swing of any seed | 940 mV (seed 6) | 938 mV (seed 6) |

seq_ok reads 1 at every corner before and after.

### After the start-up change

With 36 tail units band 15 stops at 12 ns instead of 20 ns. The table compares the bench before the
change (the After column above) with runs core_final_<corner> (`signoff sim signoff/nelquad.toml core
--corner <corner> --samples 6`, schematic, 36 units, 14.35 um fixed capacitors, 12 ns stops).

| Corner | Row | Before | After |
|---|---|---|---|
| tt | iq_lead, farthest from 90 deg | 88.91 deg (seed 2, band 15) | 90.97 deg (seed 4, band 0) |
| tt | out_swing | 795 mV | 867 mV |
| tt | smallest swing of any seed | 767 mV (seed 6) | 841 mV (seed 6) |
| ss | iq_lead, farthest from 90 deg | 87.92 deg (seed 2, band 15) | 88.43 deg (seed 2, band 15) |
| ss | out_swing | 500 mV | 623 mV |
| ss | smallest swing of any seed | 465 mV (seed 6) | 597 mV (seed 6) |
| ff | iq_lead, farthest from 90 deg | 90.92 deg (seed 1, band 0) | 90.90 deg (seed 4, band 0) |
| ff | out_swing | 969 mV | 1010 mV |
| ff | smallest swing of any seed | 938 mV (seed 6) | 979 mV (seed 6) |

seq_ok reads 1 at every corner and seed. Over the last ns of every run the phase moved by at most
0.012 deg and the swing by at most 0.15 %.

The seven runs of a corner took 720, 753 and 812 CPU seconds at tt, ss and ff (2,285 in all), and the
20 ns runs of the same design took 1,049, 859 and 1,249. These runs shared the machine with other
work, so they read higher than the 2,055 seconds above. For a fair measure the band 15 deck of tt, seed 1, ran to 12 ns and to
20 ns side by side (scratch decks pair12 and pair20): 45.7 against 78.6 CPU seconds, so each run of
the bench saves about 33 seconds, some 690 over the bench's 21 runs.

### Buffered serializer bias and shorter band 0

The serializer loads now take their tail bias from the IP's vbn through an ideal buffer
(`benches/fixtures.py`, supplies) instead of a second bias cell. The cell sat at the same level
(0.5156 V at tt) and its 65 devices took about 28 % of the CPU of a loaded-core run (tuning deck,
band 0, ff, side by side), while the frequency moved by less than 0.01 MHz. Band 0 stops at 10 ns:
in the 42 runs of the earlier sign-off run its figures at 10 ns lay within 0.03 deg and 0.31 % of
those at 12 ns, read from the same waveforms. Band 15 first stopped at 10 ns as well, but in the
clean-clone run of `.ci/run` started at 07:29 on 21 December 2026 it still moved at ss by 0.136 deg
and 1.01 % (seed 1) and 0.120 deg (seed 4) in the last ns, so it keeps 12 ns (design failures below).
At 12 ns every ss run moved by at most 0.009 deg (run core_ss_b15, schematic), and seed 4 read 92.22
against 92.25 deg at 10 ns.

The kit draws each device's mismatch in the order in which the netlist expands, so a fixed seed gives
other draws once a deck loses devices: without the second bias cell every seed drew anew. The table
gives the core bench in the clean-clone run of `.ci/run` started at 09:02 on 21 December 2026
(schematic; i_lead_deg of band 0 and band 15, out_swing of the nominal run, CPU of the seven runs).
Over the last ns of every run the phase moved by at most 0.015 deg and the swing by at most 0.2 %.

| Corner | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Swing (mVppd) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90.18, 90.09 | 89.17, 90.07 | 89.23, 88.95 | 90.48, 90.40 | 90.23, 91.28 | 90.05, 90.17 | 90.13, 89.78 | 940, 867 | 567 |
| ss | 90.21, 90.09 | 89.19, 90.44 | 89.28, 88.76 | 90.62, 90.63 | 90.67, 92.22 | 90.10, 90.42 | 90.30, 89.91 | 828, 623 | 513 |
| ff | 90.17, 90.10 | 89.14, 89.90 | 89.14, 89.05 | 90.38, 90.27 | 89.94, 90.71 | 89.97, 90.06 | 90.00, 89.72 | 1034, 1009 | 621 |

iq_lead holds at every corner and seed, with the worst seed at 92.22 deg (ss, seed 4, band 15),
0.78 deg inside the limit, against 91.2 deg with the former draws. The nominal runs read the same as
before to 0.02 deg. The bench took 1,701 CPU seconds in that run and 930 s in the run started at 07:29 (band 15 at 10 ns),
against 1,705 s in the sign-off run before these changes; the machine's own speed changed between
these runs (`doc/loop.md`, Runs at once).

## Drawn core configuration

The drawn core has its own sign-off configuration, signoff/qvco.toml. It includes the locked limits of
the drawn core (one row, drawn_iq, 87 to 93 deg). `make layout` draws qvco from layout/qvco.tcl,
and signoff checks its DRC and LVS and judges drawn_iq on the extracted core (`doc/layout.md`). The
coil model is in the configuration's spice includes, because the kit has no inductor.

The bench `drawn` (`benches/drawn.py`) runs the core bench's deck without the swapped flop: the core
with its coils, the out buffers into serloads, the int buffers into D1, D3 and the sequence flop, and
the bias cell. It starts Q ahead of I at band 0 and band 15, stops at 10 ns, and prints i_lead_deg for
each band, so the worse band sets the row, as in the core bench. It runs without mismatch. The
configuration holds only qvco, so the bench includes the schematics of the other cells itself. At
10 ns the nominal phase lies within 0.03 deg of its value at 20 ns at every corner (runs
core_long_<corner>), and only the swing, which this bench does not judge, needs the core bench's
12 ns. Check the stop again on the extracted core.

The table gives the figures of `signoff run signoff/qvco.toml` (schematic, the clean runs of its
faults group, build/signoff/qvco/faults/clean-spec). The whole run takes about 450 CPU seconds, 219 for
the three clean runs and 233 for the three runs with the fault.

| Corner | i_lead_deg, band 0 | i_lead_deg, band 15 | cpu_s | With the fault: band 0, band 15 | cpu_s |
|---|---|---|---|---|---|
| tt | 90.41 | 90.21 | 71.9 | 270.41, 270.21 | 75.3 |
| ss | 90.44 | 90.22 | 65.0 | 270.41, 270.21 | 69.3 |
| ff | 90.37 | 90.21 | 82.5 | 270.37, 270.21 | 88.5 |

The fault fault_mode_select (tests/faults/mode_select.patch) puts the inverted coupling on the I tank
instead of the Q tank, so that I couples to Q inverted and Q couples to I in phase. This mirrors the
gate map, and only Q leading I can then start. The core then settles with Q leading I by 90 deg at
every corner and band, and drawn_iq/schematic fails (`signoff run signoff/qvco.toml --only faults
-j 2`). The fault now carries the same slip in the layout script as well, so that LVS matches and
only the simulation of the extracted core catches it (design review, R14, and `doc/layout.md`).

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| The varactor C-V was flat at 6 fF | drain and gate swapped on the instance line | terminal order d g s b |
| The first core ran at 13 GHz | device and buffer capacitance was only 0.24 pF a side, not 0.45 pF | a fixed differential cap_cmim across each tank |
| The core drew 1.5 mA a tank in the first transients | the tail gate had a 0.34 pF bypass cap and was charged from the 100 uA reference through the enable switch, which took more than 10 ns | bypass cap removed, and the scratch benches enable the core from the operating point |
| Band 15 did not start, band 0 grew by 25 % a nanosecond | pair 16 um and coupling 32 um gave too little negative conductance for a tank Q of 6.2 to 7.4 with the bank and varactors | pair 64 um, coupling 96 um, the coupling devices being the more effective |
| One varactor slice gave KVCO from 73 to 375 MHz/V across the window | the MOS varactor changes over about 0.35 V | a second slice with its gates 0.3 V lower through coupling caps |
| KVCO misses +-30 % at ss and ff | the varactor transition moves by about 0.08 V with the corner, and the top slice cannot be biased above vdd | open; a source-follower shift of one slice's source and drain would be the next step |
| C_sel of 1.54 pF left the core at 97 to 102 deg | the unwanted mode also starts and the two beat | C_sel kept below 0.5 pF |
| In the first sign-off run the core bench missed out_swing (259 mV) and iq_lead (84.7 deg) at ss, and read the flop wrong in one seed | at ss, band 15, the right mode regrows at only about 27 % a ns after the wrong-order drive is released, so an 8 ns run measured the core before it settled | the core bench runs 14 ns; at ss the worst figures are then 488 mV and 87.8 deg (sign-off run of `make test`, schematic) |
| At 14 ns the core bench still read band 15 at ss while the core was settling, with the swing growing by 2 to 8 % a ns and the phase of seed 2 moving by 0.15 deg a ns | the wanted mode regrows slowly at ss, and seeds 3 and 6 keep only a small residue of it when the drive ends | band 15 runs 20 ns and band 0 12 ns, and the bench prints how far each figure moved in the last nanosecond. At ss the worst figures are then 500 mV and 87.9 deg (`signoff sim` run at ss, schematic) |
| At ss, band 15, the wanted mode regrew by only about 25 % a ns after the wrong-order drive, so band 15 of the core bench needed 20 ns (design review, R12) | the tails mirror vbn, which follows vdd over rppd and runs about 16 % low at ss, where the devices are also weakest | 36 tail units, 3.0 mA a tank at ss. Band 15 settles by 10 ns at every corner and seed, and both bands stop at 12 ns |
| The first fault_mode_select patch crossed only the Q tank's coupling gates, and the core settled with I leading Q by 180 to 189 deg instead of Q leading I | with both couplings in phase the loop through the two tanks has no inversion, so the tanks lock in or out of phase and not in quadrature | the fault mirrors the gate map instead, putting the inversion on the I tank |
| With band 15 stopped at 10 ns, ss seeds 1 and 4 still moved by 0.136 and 0.120 deg in the last ns (clean-clone run started at 07:29, 21 December 2026) | the new mismatch draws, after the serializer's bias cell left the deck, slow the regrowth of the wanted mode at ss for those seeds | band 15 keeps 12 ns, where every ss run moves by at most 0.009 deg; band 0 stops at 10 ns |
