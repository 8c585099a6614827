# CML clock blocks

The CML blocks carry the two oscillator tanks to the serializer, the feedback divider and the sequence
check. Every stage has rppd loads and a tail mirrored from vbn. Because the bias cell makes the tail
current go as vdd over an rppd resistance, every swing in this note moves only with vdd. Every tail is
switched at its gate: a small pass device connects vbn when the enable is high, and a pull-down holds the
gate at vss when it is low. A disabled stage draws no current and its outputs rest at vdd.

| Cell | Instances | Tail current, nominal |
|---|---|---|
| cmlbuf | out I, out Q, int I, int Q, hout I, hout Q | 2.5 mA |
| cmldiv2 | D1, D2 (scale=1), D3 (scale=2) | 2 x 1.5 mA times scale |
| seqflop | one, on during the sequence check | 2 x 0.5 mA + 50 uA |
| cml2cmos | one, behind D2 | 0.3 mA |
| serload | model of the serializer clock input, one per output buffer | 1 mA |

The tails sit at 0.25 to 0.35 V of drain voltage, well below the 0.52 V of the bias cell's diode, so
they carry 75 to 90 % of their nominal current. The measured currents below include that loss.

## cmlbuf

One differential pair (sg13_lv_nmos 16/0.13 um, 8 fingers) switches the tail into two rppd loads of
4/2.6 um (about 190 ohm). The input pair is the tank's load, so it is kept small: it adds about 29 fF a
side at 5.76 GHz with a serload on the output (tt, 27 fF at ss, 32 fF at ff, AC analysis in scratch
deck cin_<corner>, schematic), so two buffers take about
60 fF of the tank's 0.45 pF parasitic budget. The swing into a serload is set by how fully a 0.6 Vppd
input switches the pair, not by bandwidth: the output swing is the same at 5.76 and 2.88 GHz.

The hout buffers are driven by D3, whose outputs sit near vdd - 0.3 V instead of at vdd. Their tails
then run at a lower drain voltage and carry about 10 % less current than the out buffers.

## cmldiv2

Two CML latches in a loop. Each latch has a clock pair (12/0.13 um), a tracking pair (10/0.13 um), a
latch pair (20/0.13 um), rppd loads of 2/3.5 um (about 490 ohm) and a 75/0.5 um tail. The master
tracks while ckp is high and drives (ip, in). The slave tracks while ckn is high, copies the master into
(qp, qn) and feeds it back inverted. I therefore changes at the rising edge of the clock and Q half a
clock period later, so I leads Q by 90 deg at the output.

The latch pair is twice the tracking pair so that a latch still holds its state at ss when the clock
only partly steers the tail. The loop then self-oscillates near 3 GHz, which puts the bottom of the
sensitivity curve between 5.76 and 6.5 GHz.

The parameter scale (default 1) widens the tracking and latch pairs, the loads and the tail by that
factor, which puts scale latches in parallel at the same current density and the same speed. The clock
pair stays at 12 um, so the buffer that drives the divider sees the same load at any scale. D1 and D2
take scale=1. D3 takes scale=2, because its latch offset sets the half-rate I/Q error (see I/Q error
of D3 below). D3 then draws twice the current of D1 while the half-rate path is on.

When you simulate the divider, start it from an initial condition on one output (for example
`.ic v(d1ip)={vdd-0.2}`). The circuit is exactly symmetric, so the operating point is the balanced
state, and without noise the transient can stay there.

## seqflop

A CML master-slave flop built like the divider latch, scaled to 0.5 mA a latch (pairs of 8/0.13 um,
loads of 1/3 um), followed by a slow CML-to-CMOS stage. The master holds its data from the falling
edge of ckp (int I). When I leads Q by 90 deg, Q is at its maximum at that edge, so the flop holds a
high and q reads 1. When Q leads I, it holds a low and q reads 0.

The CML-to-CMOS stage is an NMOS pair (2/0.13 um, 50 uA) into a PMOS mirror (4/0.25 um), followed by
one inverter whose threshold is raised to about 0.7 V because the amplifier output only falls to
about 0.4 V. A PMOS on the amplifier output, gated by en, holds q at 0 while en is low. With en low
every tail is off and the block draws no current (0.000 mA measured).

| Port | Direction | Function |
|---|---|---|
| ckp, ckn | in | int I buffer output |
| dp, dn | in | int Q buffer output |
| en | in | CMOS enable, active high |
| q | out | 1 when I leads Q, 0 when Q leads I or en is low |

## cml2cmos

An NMOS pair (4/0.13 um, 0.3 mA) into rppd loads of 1/5 um (about 1.4 kohm) converts D2's output to a
single-ended swing of about 0.4 V. That node is coupled through a 5 x 5 um cmim capacitor into an
inverter. The inverter input is biased at the threshold of a replica inverter through a long
transmission gate (0.15/2 um), so the crossing sits at the inverter's own threshold at every corner and
the output duty cycle stays within 1 % of 50 %. Two more inverters (2/1 um and 4/2 um) drive the TSPC
clock. While en is low the tail and the replica are off, the inverter input is held low and out rests
high.

## serload

A model of the serializer's clock input, not a signoff cell: a pair of sg13_lv_nmos 10/0.13 um on rppd
loads of 2/2 um (about 300 ohm), a 1 mA tail from vbn, and 40 fF of wire a side as plain capacitors.

## Testbench

Every figure below is from a schematic simulation in a scratch deck (run folder runs/cml, not in the
repository). The source is an ideal 5.76 GHz differential sine standing in for the two tanks, 0.6 Vppd
around vdd - 0.05 V, with Q lagging I by 90 deg. It drives the out buffers into serloads, the int
buffers (15 fF of wire a side) into D1, D2, cml2cmos and a tspcdiv2, and int Q into D3, 10 fF of wire,
two hout buffers and two serloads. Two seqflops sit on the int buffers, one in the product order and one
with clock and data swapped, enabled 1 ns into the run. The bias cell is replaced by a 100 uA source
scaled as vdd / 1.2 x 260 / R_sheet into the reference diode, as the bias cell scales it. Steps are
at most 0.8 ps (217 a cycle at 5.76 GHz), trap integration. Figures are taken over the last 3 ns of an
8 ns run.

The chain deck holds 194 MOSFETs (six buffers, three dividers, two seqflops, cml2cmos, one tspcdiv2,
four serloads and the reference) and runs at about 8.5 s of one thread per simulated ns.

## Measured figures

The figures in this section were taken with the first-cut D3 (scale=1) and were not run again. All
figures are schematic, from the scratch decks named in each table (chain_<corner>_5.76_0.15_0 with
tspcdiv2 load, unless the table says otherwise), with a 0.6 Vppd source, the low end of the tank swing.

| Figure | tt | ss | ff |
|---|---|---|---|
| out buffer into serload, 5.76 GHz (mVppd) | 586 | 515 | 645 |
| hout buffer into serload, 2.88 GHz (mVppd) | 740 | 527 | 857 |
| int buffer at D1 and seqflops (mVppd) | 531 | 463 | 585 |
| D1 output, 2.88 GHz (mVppd) | 795 | 623 | 923 |
| D2 output, 1.44 GHz (mVppd) | 1032 | 793 | 1183 |
| D3 and hout I lead over Q (deg, fundamental) | 90.0 | 90.0 | 90.1 |
| cml2cmos duty cycle (%) | 49.3 | 49.9 | 49.3 |
| cml2cmos output levels (V) | -0.03 to 1.25 | -0.03 to 1.18 | -0.03 to 1.31 |
| seqflop, product order | 1 | 1 | 1 |
| seqflop, swapped | 0 | 0 | 0 |
| seqflop settling after en (5.76 GHz cycles) | 4.4 | 6.1 | 3.4 |

| Current per instance (mA) | tt | ss | ff |
|---|---|---|---|
| cmlbuf, out and int | 2.17 | 1.81 | 2.61 |
| cmlbuf, hout | 1.97 | 1.56 | 2.40 |
| cmldiv2 D1, D2, D3 | 2.35, 2.25, 2.34 | 1.86, 1.73, 1.84 | 2.87, 2.80, 2.87 |
| seqflop, enabled | 0.88 | 0.72 | 1.06 |
| seqflop, en low | 0.000 | 0.000 | 0.000 |
| cml2cmos | 0.34 | 0.29 | 0.43 |
| serload | 0.86 | 0.72 | 1.03 |

### Divider range

The sensitivity curve is the smallest differential clock that D1 divides correctly (output at half the
input frequency and above 200 mVppd), from an ideal sine at vdd - 0.2 V common mode with D2 as load
(scratch decks ds_<corner>_<f>_<amplitude>, schematic). The amplitude steps are 0.04, 0.08, 0.16, 0.28,
0.4, 0.6, 0.8 and 1.2 Vppd.

| Input (GHz) | 2 | 4 | 5 | 5.76 | 6.5 | 7.5 | 9 |
|---|---|---|---|---|---|---|---|
| tt (Vppd) | 0.8 | 0.4 | 0.28 | 0.08 | 0.08 | 0.4 | 0.8 |
| ss (Vppd) | 0.8 | 0.4 | 0.16 | 0.04 | 0.28 | 0.6 | above 1.2 |
| ff (Vppd) | 0.8 | 0.6 | 0.4 | 0.16 | 0.04 | 0.28 | 0.6 |

Through the int buffer from the 0.6 Vppd source, the whole chain divides correctly at 5.0 and 6.5 GHz
at every corner (scratch decks chain_<corner>_5_0.15_0 and chain_<corner>_6.5_0.15_0, schematic). The
int buffer then gives 480 and 445 mVppd at ss and 599 and 569 mVppd at ff, so the smallest margin over
the curve is 1.5 times, at ff and 5.0 GHz. The cml2cmos duty cycle over that range is 48.2 to 50.6 %.

### Mismatch

Six seeds a corner (mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch with the corner's passives,
`.option seed=1` to 6, scratch decks chain_mm<seed>_0.15_0, chain_mmss<seed>_5.76_0.15_0 and
chain_mmff<seed>_5.76_0.15_0, schematic) give the following I lead over Q at 2.88 GHz, taken from the
fundamentals of the hout buffer outputs. Resistor mismatch is not included.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| tt (deg) | 90.77 | 90.02 | 90.65 | 90.15 | 90.71 | 90.83 |
| ss (deg) | 90.48 | 90.11 | 90.39 | 90.02 | 90.68 | 90.55 |
| ff (deg) | 91.08 | 89.90 | 90.79 | 90.30 | 90.70 | 91.01 |

Rising and falling crossings taken apart spread further, because an output offset moves the two
crossings of each output in opposite directions: 88.99 to 92.08 deg at tt, 89.21 to 91.91 deg at ff,
and 87.97 to 93.50 deg at ss, where seed 6 puts the rising-edge lead 3.5 deg off. The offset is already
at D3's outputs (about 10 mV), not added by the hout buffers. The seqflop read 1 in the product order
and 0 swapped at all 18 seeds.

### Behind the quadrature core

With cells/qvco.spice and two coil models in place of the ideal source (nelquad_clock from
cells/nelquad.spice, band 8, vctrl held at 0.475 V, serloads on all four outputs, tt, scratch deck
vco_tt, schematic), the tanks swing 957 mVppd at 5.62 GHz around 1.197 V. The out buffers give
817 mVppd and the hout buffers 800 mVppd, I leads Q by 90.14 deg at the out buffers and by 90.01 deg
at the hout buffers, cml2cmos toggles at 1.41 GHz and the seqflop reads 1. The 12 ns run takes 160 s.

### Sequence margin

With ideal quadrature clocks at the int buffer level (460 mVppd), the seqflop reads 1 for Q lagging I by
anything from 30 to 150 deg, and 0 with clock and data swapped, at tt, ss and ff (scratch deck
seqph_<corner>, schematic).

## Half-rate bench

The sign-off bench `halfrate` drives the int Q buffer from a 5.76 GHz sine of 0.7 Vppd around
vdd - 0.15 V through 50 ohm a side, with D3, both hout buffers and two serloads behind it. It runs 8 ns and
takes the I lead over Q from the rising crossings of the last 8 cycles at 2.88 GHz and the swing from the
last 4 cycles. It runs at every corner with six mismatch seeds, 21 runs in all.

The time step is at most 1/50 of a 5.76 GHz cycle (3.5 ps). The lead is the delay between two driven
edges, so the step error does not build up over the run as an oscillator's phase error does. At ss seed
3, where the row misses, the step was checked against 400 steps a cycle (scratch decks r400_12, s200_12,
s100_12 and s50_12, 12 ns each, figures over the window that ends at 8 ns, schematic). The CPU times are
from a loaded machine, with the 100 and 50 step runs side by side.

| Steps a 5.76 GHz cycle | I lead (deg) | Swing (mVppd) | CPU, 12 ns (s) |
|---|---|---|---|
| 400 | 86.5825 | 585.96 | 74.4 |
| 200 | 86.5826 | 585.92 | 41.0 |
| 100 | 86.5810 | 585.87 | 20.8 |
| 50 | 86.5777 | 585.60 | 11.1 |

The stop time stays at 8 ns. In the 400-step run the lead reads 86.605, 86.591, 86.584, 86.583 and
86.597 deg with the window ending at 4, 5, 6, 8 and 12 ns, and the swing grows by about 1 mV a ns up to
589 mVppd at 12 ns. A shorter run would move the swing by more than the coarser step does.

### CPU time

The table gives the lowest and highest lead of the nominal run and the six seeds, the nominal swing and
the CPU time of all seven runs, from `signoff sim` at each corner (runs base_halfrate_<corner> at 200 steps
a cycle and new_halfrate_<corner> at 50, schematic).

| Corner | Lead at 200 steps (deg) | Lead at 50 steps (deg) | Swing at 200 and 50 steps (mVppd) | CPU at 200 and 50 steps (s) |
|---|---|---|---|---|
| tt | 88.950 to 91.737 | 88.951 to 91.740 | 800.9, 800.8 | 191, 52 |
| ss | 86.583 to 90.977 | 86.578 to 90.971 | 584.7, 584.4 | 214, 48 |
| ff | 89.157 to 91.823 | 89.160 to 91.827 | 927.8, 927.9 | 177, 47 |

No run moves by more than 0.007 deg, and the bench takes about 150 CPU seconds over the three corners
instead of 580.

### I/Q error of D3 (half_iq)

Without mismatch D3 gives exactly 90 deg, so half_iq is set by the offsets of D3, the int Q buffer and
the hout buffers. The first-cut D3 missed the row at ss, seed 3 (attempt 1, 86.58 deg, runs
new_halfrate_<corner> above). The candidates below were run on the halfrate bench's own decks at all
18 seeds, with only D3's devices changed (schematic, scratch decks hs_<variant>_<corner><seed>). Because
every candidate keeps the number and order of the devices, each seed draws the same normalised
mismatch, scaled to the new sizes, so the columns compare like with like.

| Variant | tt (deg) | ss (deg) | ff (deg) |
|---|---|---|---|
| first cut | 88.95 to 91.74 | 86.58 to 90.97 | 89.16 to 91.83 |
| loads 4/7 um, same resistance | 89.00 to 91.45 | 86.81 to 90.66 | 89.12 to 91.57 |
| tracking and latch pairs doubled, same tail | 87.30 to 92.11 | no division at any seed | 87.85 to 92.42 |
| as above, with 4/7 um loads | 87.53 to 91.91 | no division at any seed | 87.96 to 92.02 |
| scale=2, clock pair kept (attempt 2) | 88.39 to 91.63 | 87.47 to 91.87 | 88.73 to 91.76 |
| scale=2 with the clock pair doubled too | 88.31 to 91.88 | 87.74 to 91.84 | 88.63 to 92.06 |

Doubling the pairs at the same tail current, as first planned, lowers D3's self-oscillation so far
that at ss it no longer follows the 5.76 GHz clock and runs near 1.95 GHz. Larger loads of the same
resistance barely help, so the resistors are not the main source. Two latches in parallel keep the
speed and should lower every offset of D3 by the square root of 2. They bring ss, seed 3, from 86.58 to
88.80 deg. Doubling the clock pair as well gains 0.27 deg at the worst seed, but it adds about 15 fF a
side to the int Q buffer's load and so to the core, and it was not taken.

Note that the spread at tt did not shrink. Seed 6 reads 91.6 to 92.1 deg in every variant and seed 4
moved down, so the int Q and hout buffers now carry a large part of the error. If half_iq misses again,
attempt 3 is to lower the offset of the int Q and hout buffers (larger input pairs and loads at the
same current density, checked against the int buffer's load on the tank).

Attempt 2 (scale=2 for D3, clock pair kept) meets half_iq at every corner and seed. The table gives the
halfrate bench's figures (`signoff sim signoff/nelquad.toml halfrate --corner <corner> --samples 6`,
runs half_scale2_<corner>, schematic). CPU is the sum over the nominal run and the six seeds.

| Corner | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Nominal swing | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90.00 | 90.01 | 89.66 | 89.79 | 88.38 | 90.43 | 91.63 | 764 mVppd | 59 |
| ss | 90.00 | 88.98 | 88.99 | 88.80 | 87.47 | 90.39 | 91.87 | 533 mVppd | 58 |
| ff | 90.00 | 90.45 | 89.66 | 90.02 | 88.73 | 90.62 | 91.76 | 911 mVppd | 57 |

The worst seed is ss, seed 4, at 87.47 deg, 0.47 deg inside the limit. The half-rate swing fell from
584 to 533 mVppd at ss (801 to 764 at tt, 928 to 911 at ff), still well above the 400 mV of
half_swing. Note that cells/nelquad.spice must instance D3 with scale=2 for the product to match this
bench.

The kit draws each device's mismatch in the order in which the netlist expands, so a fixed seed gives
other draws once a deck gains or loses devices. When the serializer's own bias cell left the bench's
deck (its loads now take the IP's vbn through an ideal buffer, for CPU), every seed drew anew. With
those draws half_iq still holds at every corner and seed, but by as little as 0.31 deg (runs
lev_half_<corner>, `signoff sim signoff/nelquad.toml halfrate --corner <corner>`, schematic):

| Corner | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Nominal swing |
|---|---|---|---|---|---|---|---|---|
| tt | 90.00 | 92.52 | 90.61 | 88.61 | 89.93 | 89.04 | 87.66 | 763 mVppd |
| ss | 90.00 | 92.69 | 89.17 | 88.62 | 88.68 | 88.83 | 87.67 | 533 mVppd |
| ff | 90.00 | 92.48 | 90.71 | 88.61 | 90.20 | 89.16 | 87.68 | 911 mVppd |

The spread across seeds (sigma about 1.7 deg) is about the same at every corner, so the error comes
from device offsets that scale little with the corner. Two sets of six draws put the worst seed 0.47
and 0.31 deg inside the limit, so the row has little margin for a third set. Attempt 3, to lower the
offsets of the int Q and hout buffers, stays the next step should the row miss.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first divider (equal 16 um pairs, 1 mA a latch, 400 ohm) needed 0.6 Vppd at 5.76 GHz and stopped dividing at ss | sg13_lv_nmos at 35 uA/um gives a gm/Id of only about 9 /V, and a clock of 0.3 Vppd leaves part of the tail on the tracking pair, so the latch gain in hold fell below one and an initial imbalance decayed | latch pair twice the tracking pair, 490 ohm loads, 1.5 mA tails; the curve now bottoms at 0.04 to 0.08 Vppd |
| A wider divider (24 um pairs) divided at low frequency but failed at 6.5 GHz at ss | its own capacitance pulled the self-oscillation down | kept the clock and tracking pairs at 12 and 10 um |
| The buffer gave 388 to 436 mVppd at ss with 145 ohm loads | the 0.6 Vppd input only partly switches the pair; the swing was the same at 2.88 GHz, so bandwidth was not the limit | 190 ohm loads (4/2.6 um) |
| A series enable switch under the buffer's input pair left 0.29 V on the tail | the switch took 70 mV, and the hout buffers see an input common mode near vdd - 0.3 V | every tail is switched at its gate instead |
| cml2cmos gave a 60 % duty cycle | the inverter was self-biased by a MOS resistor from its own output, which sets the output's mean, not its crossing, to the threshold | bias from a replica inverter that carries no signal; 49 to 50 % at every corner |
| seqflop read 1 in both orders at ss | the 1/0.5 um PMOS mirror could not lift the amplifier output above the inverter threshold | 4/0.25 um mirror and an inverter threshold near 0.7 V |
| Divider outputs stayed at zero in the first chain runs | the symmetric circuit starts on its balanced operating point | an initial condition on one output in every deck |
| A plain zero-crossing count reported wrong division ratios below 4 GHz | clock feedthrough makes small glitches on the divider output at every clock edge | crossings are counted with 50 mV of hysteresis |
| Doubling D3's tracking and latch pairs at the same tail stopped division at ss, where D3 ran near 1.95 GHz | the larger pairs' capacitance pulled the self-oscillation far below 2.88 GHz | D3 takes scale=2, two latches in parallel with twice the tail and half the load resistance, which keeps the speed |
| Turning mismatch off for one group of D3's devices at a time (instance parameter mm_ok=0) could not apportion the offset | the leads did not add up (each group alone moved ss, seed 3, by 1.5 to 4.3 deg, against 3.4 deg in all), which shows that the other devices' draws changed | candidates were compared with the same device count and order, which keeps each seed's draws |
