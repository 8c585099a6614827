# CML clock blocks

The CML blocks carry the two oscillator tanks to the serializer, the feedback divider and the sequence
check. Every stage has rppd loads and a tail mirrored from vbn. Because the bias cell makes the tail
current go as vdd over an rppd resistance, every swing in this note moves only with vdd. Every tail's
gate stays on vbn, and an NMOS switch in the tail's drain, driven by the enable, starts and stops the
stage, so that an enable moves no gate charge off the bias (Bias and enables, How an enable works). A
disabled stage draws no current and its outputs rest at vdd.

| Cell | Instances | Tail current, nominal |
|---|---|---|
| cmlbuf | out I, out Q, int I, int Q, hout I, hout Q | 2.5 mA |
| cmldiv2 | D1, D2 (scale=1), D3 (scale=3) | 2 x 1.5 mA times scale |
| seqflop | one, on during the sequence check | 2 x 0.5 mA + 50 uA |
| cml2cmos | one, behind D2 | 0.3 mA, and as much again in its output mirrors |
| serload | model of the serializer clock input, one per output buffer | 1 mA |

The tails sit at 0.25 to 0.35 V of drain voltage, well below the 0.52 V of the bias cell's diode, so
they carry 75 to 90 % of their nominal current. The measured currents below include that loss.

## cmlbuf

One differential pair (sg13_lv_nmos 16/0.13 um, 8 fingers) switches the tail into two rppd loads of
4/2.6 um (about 190 ohm). The input pair is the tank's load, so it is kept small: it adds about 29 fF a
side at 5.76 GHz with a serload on the output (tt, 27 fF at ss, 32 fF at ff, AC analysis in scratch deck
cin_<corner>, schematic), so two buffers take about 60 fF of the tank's 0.45 pF parasitic budget. The
swing into a serload is set by how fully a 0.6 Vppd input switches the pair, not by bandwidth: the
output swing is the same at 5.76 and 2.88 GHz.

The hout buffers are driven by D3, whose outputs sit near vdd - 0.3 V instead of at vdd. Their tails
then run at a lower drain voltage and carry about 10 % less current than the out buffers.

The parameter pair (default 1) widens the input pair by that factor at the same tail, loads and finger
width. The out and int buffers take the default, so the tanks see the same load as before. The hout
buffers take pair=3.5 (56/0.13 um, 28 fingers), because their offset against D3's output edges is a
large part of the half-rate I/Q error at ss (see I/Q error of D3 below). They load only D3, and the
wider pair also raises the half-rate swing into a serload from 536 to 807 mVppd at ss (halfrate
bench, clean-clone run of `.ci/run` started at 06:17 on 22 December 2026).

## cmldiv2

Two CML latches in a loop. At scale=1 each latch has a clock pair (12/0.13 um), a tracking pair
(10/0.13 um), a latch pair (20/0.13 um), rppd loads of 2/3.5 um (about 490 ohm) and a 75/0.5 um tail.
The master tracks while ckp is high and drives (ip, in). The slave tracks while ckn is high, copies the
master into (qp, qn) and feeds it back inverted. I therefore changes at the rising edge of the clock and
Q half a clock period later, so I leads Q by 90 deg at the output.

The latch pair is twice the tracking pair so that a latch still holds its state at ss when the clock
only partly steers the tail. The loop then self-oscillates near 3 GHz, which puts the bottom of the
sensitivity curve between 5.76 and 6.5 GHz.

The parameter scale (default 1) widens every pair, the loads and the tail by that factor, which puts
scale latches in parallel at the same current density and the same speed. D1 and D2 take scale=1. D3
takes scale=3, because its offsets set the half-rate I/Q error (see I/Q error of D3 below). D3 then
draws three times the current of D1 while the half-rate path is on, and its 36 um clock pair loads the
int Q buffer more than D1 loads int I. The core bench's seeds hold with that imbalance, 88.36 to 91.54
deg on the extracted core in the clean-clone run started at 06:17 (I/Q error of D3).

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

The converter takes D2's output straight into an NMOS pair (4/0.13 um) on a 0.3 mA tail. Each side of
the pair feeds a PMOS diode (8/0.13 um). The diode on the inp side is copied 1:1 into the output node
y, which it pulls up, and the diode on the inn side is copied 1:1 into an NMOS mirror (4/0.13 um),
which pulls y down. y therefore swings from rail to rail with the tail current in either direction,
and two inverters (2/1 um and 4/2 um) drive the TSPC clock. out is high while inp is high. While en is
low the tail switch is open, no mirror conducts, a 0.5/0.13 um PMOS holds y high and out rests high.

There is no coupling capacitor and no bias node, so nothing settles after en but the tail current. D2's
outputs sit between vdd and about vdd - 0.5 V, where the pair's drains, a diode drop below vdd,
leave the pair in triode when its gate is high. The tail still takes its current there, with about
0.2 V of drain voltage at ss, 1.14 V, -40 C, because the diodes are wide enough to hold the pair's
drains near 0.4 V there.

The falling edge of y passes one mirror more than the rising edge, so the duty cycle sits 1 to 4 %
above 50 %. T1 divides on the rising edge only, and its precharge and evaluate phases have room for
that. A ratio of 1.25 on the NMOS mirror took the duty cycle 4 to 5 % lower, so a ratio other than
1:1 would trade one error for another.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | D2's master output |
| out | out | CMOS clock for T1, high while inp is high, high while en is low |
| en | in | core_en, active high |
| vbn | in | tail bias |

### Converter figures

The figures below are from scratch decks in the run folder conv, schematic with no quadrature core.
The chain deck (chain_<corner>) drives an int buffer from an ideal 5.76 GHz sine of 0.6 Vppd around
vdd - 0.05 V, 1 Vppd at ss_bcs, where D1 does not divide from 0.6 Vppd in that deck, and runs D1, D2,
the converter, T1 to T3 and the fb buffer for 12 ns with core_en rising at 1 ns. Its figures are taken
over the last 4 ns. The level deck (nd_<corner>) drives the converter alone from a 1.44 GHz sine at D2's
levels through 490 ohm a side, with T1 as its load. The settling decks (s2_<corner>, s3_<corner>) step
en at 2 ns and 1 ns with the bias cell on vbn.

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| D2 output in the chain deck (Vppd) | 1.09 | 0.83 | 1.35 | 0.94 | 0.93 | 0.74 | 1.38 |
| duty cycle of out (%) | 52.5 | 52.8 | 51.8 | 54.2 | 51.1 | 52.6 | 51.9 |
| D2's crossing to out rising (ps) | 150 | 198 | 120 | 189 | 144 | 191 | 131 |
| out, low and high (V) | -0.05, 1.27 | -0.05, 1.21 | -0.04, 1.33 | -0.09, 1.25 | -0.03, 1.19 | -0.05, 1.21 | -0.04, 1.32 |
| current (mA) | 0.53 | 0.43 | 0.64 | 0.42 | 0.57 | 0.49 | 0.54 |
| level deck, 0.4 Vppd at 1.44 GHz: duty cycle (%) | 51.9 | 54.2 | 50.2 | 56.2 | 49.4 | 55.0 | 49.7 |

The levels of out include the T1 clock's kick-back. The former converter drew 0.37 mA at tt and 0.45
mA at ff in the same chain deck. In the level deck T1 still divides from 0.4 Vppd at every corner,
against 0.74 to 1.38 Vppd from D2, and from 0.2 Vppd at tt and ff, but not at ss_cold, where 0.3 Vppd
is the least that works. At 1.65 GHz, D2's output at a 6.6 GHz VCO, the duty cycle is 53.1 and 54.5 %
at ss and ss_cold with D2's full swing.

After en rises, the converter's supply current reaches 63 % of its step in 0.11 ns at tt and 0.14 ns
at ss_cold (settling deck s3), and every output edge from 0.71 ns (tt) and 0.76 ns (ss_cold) after en
on lies within 1.5 ps of its final time (settling deck s2). With the same drive in 40 to 50 ns decks
(set_base_<corner>, set_res_<corner>), the former converter's coupling node settled with a time constant of 5.2 and 7.4 ns, and its first output edge came 8.5 and
19.7 ns after en. Holding the coupling node on the threshold through a 35 kohm rppd instead gave 2.7
and 4.8 ns, with the first edge 5.8 and 14.8 ns after en.

## serload

A model of the serializer's clock input, not a signoff cell: a pair of sg13_lv_nmos 10/0.13 um on rppd
loads of 2/2 um (about 300 ohm), a 1 mA tail from vbn, and 40 fF of wire a side as plain capacitors.

## Testbench

The chain, divider range and sequence margin figures below come from schematic simulations in scratch
decks (run folder runs/cml, not in the repository) on the first-cut cells, and were not run again. The
source is an ideal 5.76 GHz differential sine standing in for the two tanks, 0.6 Vppd around
vdd - 0.05 V, with Q lagging I by 90 deg, so the decks hold no quadrature core. It drives the out
buffers into serloads, the int buffers (15 fF of wire a side) into D1, D2, cml2cmos and a tspcdiv2, and
int Q into D3, 10 fF of wire, two hout buffers and two serloads. Two seqflops sit on the int buffers,
one in the product order and one with clock and data swapped, enabled 1 ns into the run. The bias cell
is replaced by a 100 uA source scaled as vdd / 1.2 x 260 / R_sheet into the reference diode, as the bias
cell scales it. Steps are at most 0.8 ps (217 a cycle at 5.76 GHz), trap integration. Figures are taken
over the last 3 ns of an 8 ns run.

The chain deck holds 194 MOSFETs (six buffers, three dividers, two seqflops, cml2cmos, one tspcdiv2,
four serloads and the reference) and runs at about 8.5 s of one thread per simulated ns.

## Measured figures

The figures are from the scratch decks named in each table (chain_<corner>_5.76_0.15_0 with tspcdiv2
load, unless the table says otherwise), with a 0.6 Vppd source, the low end of the tank swing. D3 and
the hout buffers have changed since, and the half-rate bench gives their figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| out buffer into serload, 5.76 GHz (mVppd) | 586 | 515 | 645 |
| int buffer at D1 and seqflops (mVppd) | 531 | 463 | 585 |
| D1 output, 2.88 GHz (mVppd) | 795 | 623 | 923 |
| D2 output, 1.44 GHz (mVppd) | 1032 | 793 | 1183 |
| seqflop, product order | 1 | 1 | 1 |
| seqflop, swapped | 0 | 0 | 0 |
| seqflop settling after en (5.76 GHz cycles) | 4.4 | 6.1 | 3.4 |

| Current per instance (mA) | tt | ss | ff |
|---|---|---|---|
| cmlbuf, out and int | 2.17 | 1.81 | 2.61 |
| cmldiv2 D1, D2 | 2.35, 2.25 | 1.86, 1.73 | 2.87, 2.80 |
| seqflop, enabled | 0.88 | 0.72 | 1.06 |
| seqflop, en low | 0.000 | 0.000 | 0.000 |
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
the curve is 1.5 times, at ff and 5.0 GHz.

### Sequence margin

With ideal quadrature clocks at the int buffer level (460 mVppd), the seqflop reads 1 for Q lagging I by
anything from 30 to 150 deg, and 0 with clock and data swapped, at tt, ss and ff (scratch deck
seqph_<corner>, schematic).

### Behind the quadrature core

The core bench runs the quadrature core from its drawn layout's extraction with its four tank buffers,
a serload on each out buffer, D1, D3 and two sequence flops (one with clock and data swapped), started
with Q ahead of I. The table is from the core bench in the clean-clone run started at 06:17 on
22 December 2026 (`signoff sim signoff/nelquad.toml core` at tt, ss and ff, bands 0 and 15, six
mismatch seeds a corner), with I's lead over Q and the swing read at the out buffers into their
serloads.

| Corner | I lead, nominal, band 0 and band 15 (deg) | I lead, six seeds (deg) | Swing, nominal, band 0 and band 15 (mVppd) | Lowest swing of any seed (mVppd) | Frequency, band 0 and band 15 (GHz) |
|---|---|---|---|---|---|
| tt | 89.39, 89.73 | 88.85 to 91.13 | 934, 859 | 831 | 6.0890, 5.3350 |
| ss | 89.47, 89.74 | 88.36 to 91.54 | 801, 597 | 576 | 5.9825, 5.1982 |
| ff | 89.45, 89.75 | 88.81 to 91.28 | 1036, 1021 | 992 | 6.1775, 5.4772 |

iq_lead holds with 1.36 deg to spare (ss, seed 1) and out_swing with 197 mV (ss, band 15). The sequence
flop read 1 in the product order and 0 with clock and data swapped in all 42 band runs. The bench took
124, 112 and 146 CPU seconds at tt, ss and ff for its seven runs a corner.

## Half-rate bench

The sign-off bench `halfrate` drives the int Q buffer from a 5.76 GHz sine of 0.7 Vppd around
vdd - 0.15 V through 50 ohm a side, with D3, both hout buffers and two serloads behind it. It holds no
quadrature core, so the core's extraction does not enter it. It runs 5 ns and takes the I lead over Q
from the rising crossings of the last 8 cycles at 2.88 GHz and the swing from the last 4 cycles. It
runs at every corner with six mismatch seeds, 21 runs in all.

The time step is at most 1/50 of a 5.76 GHz cycle (3.5 ps). The lead is the delay between two driven
edges, so the step error does not build up over the run as an oscillator's phase error does. With the
first-cut D3 at ss, seed 3, the step was checked against 400 steps a cycle (scratch decks r400_12,
s200_12, s100_12 and s50_12, 12 ns each, figures over the window that ends at 8 ns, schematic). The CPU
times are from a loaded machine, with the 100 and 50 step runs side by side.

| Steps a 5.76 GHz cycle | I lead (deg) | Swing (mVppd) | CPU, 12 ns (s) |
|---|---|---|---|
| 400 | 86.5825 | 585.96 | 74.4 |
| 200 | 86.5826 | 585.92 | 41.0 |
| 100 | 86.5810 | 585.87 | 20.8 |
| 50 | 86.5777 | 585.60 | 11.1 |

In the 400-step run the lead reads 86.605, 86.591, 86.584, 86.583 and 86.597 deg with the window
ending at 4, 5, 6, 8 and 12 ns, and the swing grows by about 1 mV a ns up to 589 mVppd at 12 ns. The
bench stops at 5 ns. Read at 5 ns from the 8 ns runs of the present D3 at tt, ss and ff, nominal and
six seeds (scratch folders hr_old_<corner>_s<seed>, 22 December 2026), the lead moved by at most
0.0044 deg, 0.7 % of the 0.6 deg between the worst seed (92.38 deg, ss, seed 3) and the half_iq limit,
and the swing by 0.7 to 1.7 mV, 0.4 % of the 394 mV between the smallest swing and the half_swing
limit, on 37 % fewer points.

### CPU time

In the clean-clone run started at 06:17 the bench took 13 CPU seconds a corner, 38 s for its 21 runs,
at 1.8 to 1.9 s a run. The 5 ns stop was measured with the 8 ns deck and the 5 ns deck run side by side
for all 21 runs on 23 December 2026 (scratch folders hrg<seed>_old_<corner> and
hrg<seed>_new_<corner>): 48.6 against 71.0 CPU seconds, 32 % less, on 37 % fewer points, with every
lead within 0.0044 deg and every swing within 1.7 mV of the 8 ns runs. The runs sit at the step limit
(2,312 points for 2,304 steps of 8 ns), so trtol 20 took nothing off them.

### I/Q error of D3 (half_iq)

Without mismatch D3 gives exactly 90 deg, so half_iq is set by the offsets of the int Q buffer, D3 and
the hout buffers. The kit draws each device's mismatch in the order in which the netlist expands, so a
fixed seed gives other draws once a deck gains or loses devices. The drain-switched enables (Bias and
enables, How an enable works) changed the device count of every block, so every seed drew anew, and
the row then missed at ss, seed 3 (93.54 deg), with D3 at scale=2 and the hout buffers at the default
pair. With the former device count restored by placeholder devices in a scratch copy, the new cells
read 88.64 deg at that seed against 88.62 deg for the former cells, so the cells themselves do not move
the lead.

The table gives the present design, D3 at scale=3 and the hout buffers at pair=3.5, from the halfrate
bench in the clean-clone run started at 06:17 on 22 December 2026.

| Corner | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Nominal swing (mVppd) | Lowest swing (mVppd) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90.00 | 89.43 | 90.61 | 92.33 | 90.31 | 90.72 | 89.28 | 993 | 972 |
| ss | 90.00 | 88.11 | 91.00 | 92.38 | 90.39 | 90.61 | 88.97 | 807 | 780 |
| ff | 90.00 | 89.83 | 90.77 | 92.22 | 90.28 | 90.72 | 89.31 | 1128 | 1098 |

half_iq holds at every corner with 0.62 deg to spare (ss, seed 3). The same seeds were run at ss with
seeds 7 to 18 added (`signoff sim signoff/nelquad.toml halfrate --corner ss --samples 18`, run folder
build/signoff/final_ss), which read 87.36 to 91.47 deg, so the lead spreads by 1.25 deg (standard
deviation over seeds 1 to 18) against 1.59 deg before, and seed 18 at 87.36 deg is the closest of the 18
to a limit. The bench holds only six seeds, so
a seventh draw can still land outside by that margin. half_swing holds with 380 mV to spare at ss.

#### Where the error comes from

The group shares below were taken with D3 at scale=2 and the hout buffers at the default pair, and were
not taken again for the present sizes. The drawn values can be read and set in a run.
`print @n.xd3.xm5.nsg13_lv_nmos[delvto]` gives a device's threshold draw, and `alter` on delvto,
factuo, w and l (for rppd, nsmm_rsh, nsmm_w and nsmm_l of its r3_cmc instance, which the kit draws
around 1, not 0) before the transient puts one group of devices back to nominal while every other
device keeps its draw. With every group but the bias cell put back, all 18 seeds read 90.00 deg, and
the groups' shares add up to the total within 0.04 deg (ss, seeds 3 and 5). The table gives each
group's share, the lead with its draws less the lead without them, as the root mean square over the six
seeds and at the missing seed (scratch runs v/z_<group>, schematic).

| Group | tt (deg rms) | ss (deg rms) | ff (deg rms) | ss, seed 3 (deg) |
|---|---|---|---|---|
| int Q buffer, input pair | 0.77 | 0.55 | 0.85 | +1.09 |
| int Q buffer, loads | 0.23 | 0.17 | 0.23 | -0.10 |
| D3, clock pairs | 0.40 | 0.40 | 0.38 | +0.02 |
| D3, tracking pairs | 0.12 | 0.31 | 0.11 | +0.60 |
| D3, latch pairs | 0.43 | 0.77 | 0.36 | +1.32 |
| D3, loads | 0.26 | 0.33 | 0.22 | +0.02 |
| hout buffers, input pairs | 0.50 | 0.81 | 0.39 | +0.57 |
| hout buffers, all devices | 0.58 | 0.94 | 0.44 | +0.59 |
| tails and enable switches, serloads | 0.04 or less | 0.04 or less | 0.04 or less | +0.04 |
| every device, threshold draws only | 1.33 | 1.74 | 1.20 | +2.45 |
| every device, length draws only | 0.51 | 0.63 | 0.55 | +0.88 |
| total, lead less 90 deg | 1.35 | 1.67 | 1.27 | +3.54 |

No single group carries the error. At tt and ff the int Q pair leads, because its offset is taken
against the slope of the tank swing, which only a larger pair lowers. At ss the hout pairs and D3's
latch pairs lead, because D3's output edges are slowest there and every offset at D3's outputs turns
into more delay.

Part of each offset does not shrink with width. The kit draws the length of every device with 2 nm of
absolute spread, whatever its size. In a scratch deck of 16 um wide diodes at 1.1 mA (dl/dl*.cir,
schematic) 2 nm of extra length moves the gate voltage by the amounts below, against 2.7 mV for one
sigma of delvto on the same device. The length draws alone give 0.5 to 0.6 deg rms (table above), so the
pairs at 0.13 um lose part of what a wider pair gains.

| Length (um) | 0.13 | 0.15 | 0.2 | 0.26 | 0.35 | 0.5 |
|---|---|---|---|---|---|---|
| tt, 27 C (mV) | -1.60 | -1.50 | -0.42 | +0.13 | +0.46 | +0.58 |
| ss, 105 C (mV) | -1.06 | -0.97 | +0.05 | +0.51 | +0.78 | +0.85 |
| ff, -40 C (mV) | -2.04 | -1.91 | -0.77 | -0.16 | +0.21 | +0.38 |

#### Attempts

1. First-cut D3 (scale=1): 86.58 deg at ss, seed 3 (runs new_halfrate_<corner>, schematic).
2. D3 at scale=2, two latches in parallel with the clock pair kept at 12 um: met with two sets of draws,
   0.47 and 0.31 deg inside the limit, and with the drain-switched enables' draws 93.54 deg at ss, seed 3.
   The D3 candidates of that attempt (loads of 4/7 um, doubled pairs at the same tail, scale=2 with and
   without the clock pair doubled) gave 87.47 to 92.11 deg over the former draws, and doubled pairs at the
   same tail stopped division at ss.
3. Larger and longer pairs on the half-rate path, below.
4. The hout buffers sized apart from the int buffers, with D3's clock pair scaled with its tail, below.
   D3 at scale=3 with the hout buffers at pair=3.5 was taken.

Every variant of attempt 3 keeps the number and order of the devices, so each seed draws the same
normalised values scaled to the new sizes (halfrate decks of the run folder with the variant's cells,
scratch runs v/<variant>, schematic). A finger count of odd parity takes the other branch of the kit's
device model and draws anew, so it is not comparable: an 18 um clock pair in 9 fingers drew -4.0 mV for
a device that draws +1.1 mV in 6 fingers (ss, seed 3), and its 92.37 deg there was not used. To judge a
variant by more than six draws, ss was also run with seeds 7 to 18 (same decks with `.option seed`
changed, scratch runs v/<variant>_ss18 and v/<variant>_x), and the last column gives the standard
deviation of the lead over seeds 1 to 18. "cmlbuf pair" changes the int Q and hout buffers together,
because the bench instances both from the same default.

| Variant | tt (deg) | ss (deg) | ff (deg) | Lowest swing at ss (mVppd) | ss, 18 seeds (deg, sd) |
|---|---|---|---|---|---|
| D3 at scale=2, default pairs | 88.88 to 92.83 | 88.65 to 93.54 | 88.96 to 92.59 | 525 | 1.59 |
| D3 latch pairs 0.2 um | 88.86 to 92.46 | 88.23 to 93.06 | 88.90 to 92.33 | 445 | |
| D3 latch and tracking pairs 0.2 um | 88.98 to 92.26 | 87.81 to 93.13 | 88.98 to 92.28 | 344 | |
| D3 latch, tracking and clock pairs 0.2 um | 89.05 to 92.42 | no division at any seed | 89.10 to 92.41 | 213 | |
| D3 latch pairs 30 um times scale | 88.80 to 92.55 | 87.80 to 92.94 | 88.88 to 92.38 | 485 | |
| D3 tracking pairs 15 um times scale | 88.89 to 92.84 | 88.62 to 93.62 | 88.99 to 92.57 | 522 | |
| cmlbuf pair 16/0.2 um | 88.73 to 92.59 | 88.28 to 93.45 | 88.85 to 92.30 | 454 | |
| cmlbuf pair 24 um | 89.17 to 92.28 | 89.02 to 92.97 | 89.18 to 92.07 | 610 | 1.46 |
| cmlbuf pair 32 um | 89.35 to 91.97 | 89.16 to 92.71 | 89.30 to 91.79 | 644 | 1.49 |
| D3 clock pair 24 um (12 um times scale) | 88.90 to 92.86 | 88.71 to 93.25 | 88.99 to 92.69 | 617 | 1.38 |
| clock pair 36 um | 88.82 to 93.04 | 88.58 to 93.31 | 88.91 to 92.92 | 635 | |
| clock pair 24 um, D3 loads 4/7 um times scale in width | 88.98 to 92.88 | 88.89 to 93.28 | 89.03 to 92.71 | 606 | |
| clock pair 24 um, latch pairs 0.2 um | 88.84 to 92.40 | 88.51 to 92.46 | 88.92 to 92.30 | 578 | |
| clock pair 24 um, latch and tracking pairs 0.2 um | 88.99 to 92.29 | 88.59 to 92.07 | 89.05 to 92.26 | 544 | 1.58 |
| as above, clock pair at 0.2 um too | 89.00 to 92.40 | no division at any seed | 89.10 to 92.42 | 550 | |
| clock pair 24 um, latch and tracking pairs 0.2 um, cmlbuf pair 20 um | 89.15 to 92.04 | 88.72 to 91.84 | 89.17 to 92.01 | 576 | 1.60 |
| as above, cmlbuf pair 24 um | 89.28 to 91.85 | 88.65 to 91.65 | 89.24 to 91.85 | 543 | 1.75, no division at seed 12 |
| clock pair 24 um, cmlbuf pair 20 um | not run | 88.91 to 92.94 | not run | 669 | 1.30 |
| clock pair 24 um, cmlbuf pair 24 um | 89.16 to 92.32 | 89.05 to 92.72 | 89.19 to 92.13 | 713 | 1.25 |
| clock pair 24 um, cmlbuf pair 32 um | 89.30 to 92.04 | 89.23 to 92.43 | 89.29 to 91.85 | 757 | 1.21 |

Four variants with D3's pairs at 0.2 um clear the row on the six seeds, the best 0.96 deg inside (the
clock pair at 24 um, D3's latch and tracking pairs at 0.2 um and the cmlbuf pair at 20 um, which the
halfrate bench confirmed at all three corners, scratch logs new_<corner>). Over 18 seeds at ss they
spread as widely as D3 at scale=2 with the default pairs (1.60 against 1.59 deg) and still read 86.76
deg at seed 18, so they only move which seeds fail, and D3 at 0.2 um has so little speed left at ss that
one of them lost division at seed 12. None of them was taken.

The one change that narrows the spread at ss by itself is the wider clock pair. At 12 um the pair cannot
steer D3's doubled tail fully, so D3's edges are slow, and scaling the pair with the tail raises the
half-rate swing at ss from 525 to 617 mVppd and lowers the spread from 1.59 to 1.38 deg. It keeps the
tanks' load but not its balance: int Q then drives a heavier load than int I, and its input capacitance
at 5.76 GHz falls from 29.1 to 27.6 fF a side at tt while int I stays at 29.1 fF (AC at the balanced
operating point, scratch decks cin/cin_base and cin/c24, schematic), so the core bench was run on it.
Its nominal runs (`signoff sim signoff/nelquad.toml core --corner <corner> --samples 0`, runs
nelquad.sim.core at tt, core_base_<corner> at ss and ff and core_clk24_<corner>, made on the schematic
core before the extraction entered the loop) read I's lead over Q at the out buffers within 0.02 deg of
90 deg on bands 0 and 15 at every corner, against 90.09 to 90.20 deg with the 12 um pair, with the
frequencies 0.5 to 0.7 MHz higher. The seeds of the core bench were not run on it, and it was not taken
alone, because the half-rate row still missed with it.

Together with a wider cmlbuf pair it reaches 1.21 deg, still 92.43 deg at ss, seed 3, and the int pairs
then load each tank by about 7 fF a side more for every 4 um (scratch deck cin/n.cir with D1 as the
load: 29.1, 36.5 and 43.9 fF a side at 16, 20 and 24 um, tt), which the low end's bandwidth margin
(4.9 % at ss in the clean-clone run started at 06:17) cannot carry.

Attempt 3 left half_iq open. For six seeds a corner to hold with margin, the spread at ss had to fall
towards 1 deg.

Attempt 4 sizes the hout buffers apart from the int buffers through the cmlbuf parameter pair and scales
D3's clock pair with its tail, so the int buffers, and with them the tanks, stay as they were. The
halfrate bench now instances the hout buffers and D3 with the sizes of the top netlist. Every variant
keeps the device count and order (runs `signoff sim signoff/nelquad.toml halfrate` at tt and ff and with
`--samples 18` at ss, run folders build/signoff/<variant>_<corner>, schematic). D3 at scale=3 has
tracking pairs of 15 fingers, whose odd parity draws those devices anew, so its seeds are not the same
draws as at scale=2. A variant was taken only if the six bench seeds sit at least 0.5 deg inside the
limits at every corner and the 18 seeds at ss spread less than 1.59 deg.

| Variant | tt (deg) | ss (deg) | ff (deg) | Lowest swing at ss (mVppd) | ss, 18 seeds (deg) | ss, 18 seeds (deg, sd) |
|---|---|---|---|---|---|---|
| D3 at scale=2, hout pair 16 um (former design) | 88.88 to 92.83 | 88.65 to 93.54 | 88.96 to 92.59 | 523 | 86.66 to 93.54 | 1.59 |
| hout pair 32 um | 89.24 to 92.53 | 88.88 to 93.21 | 89.19 to 92.34 | 612 | 86.69 to 93.21 | 1.67 |
| hout pair 48 um | 89.38 to 92.39 | 87.78 to 92.94 | 89.29 to 92.21 | 429 | 85.38 to 95.49 | 3.00 |
| D3 clock pair 24 um, hout pair 16 um | 88.90 to 92.86 | 88.71 to 93.25 | 88.99 to 92.69 | 614 | 87.57 to 93.25 | 1.38 |
| D3 clock pair 24 um, hout pair 24 um | 89.07 to 92.67 | 88.91 to 93.03 | 89.11 to 92.50 | 697 | 87.73 to 93.03 | 1.33 |
| D3 clock pair 24 um, hout pair 32 um | 89.17 to 92.55 | 88.97 to 92.86 | 89.18 to 92.38 | 732 | 87.70 to 92.86 | 1.35 |
| D3 clock pair 24 um, hout pair 32/0.2 um | 88.98 to 92.52 | 88.39 to 92.64 | 89.04 to 92.33 | 656 | 87.00 to 92.64 | 1.43 |
| D3 clock pair 24 um, hout pair 48/0.2 um | 88.88 to 92.33 | no division at any seed | 89.04 to 92.25 | | | |
| D3 clock pair 24 um, latch pairs 0.2 um, hout pair 32 um | 89.12 to 92.10 | 7 of 18 seeds do not divide | 89.11 to 92.09 | 502 | | |
| as above, hout pair 32/0.2 um | 88.85 to 91.96 | no division at any seed | 88.95 to 92.06 | | | |
| D3 at scale=3, hout pair 24 um | 89.07 to 92.77 | 88.82 to 93.01 | 89.12 to 92.68 | 697 | 87.63 to 93.01 | 1.24 |
| D3 at scale=3, hout pair 32 um | 89.17 to 92.61 | 88.71 to 92.82 | 89.21 to 92.52 | 743 | 87.71 to 92.82 | 1.19 |
| D3 at scale=3, hout pair 32/0.2 um | 89.01 to 92.52 | 88.62 to 92.71 | 89.10 to 92.41 | 700 | 87.27 to 92.71 | 1.20 |
| D3 at scale=3, hout pair 48 um | 89.27 to 92.40 | 88.35 to 92.54 | 89.29 to 92.29 | 779 | 87.57 to 92.54 | 1.19 |
| D3 at scale=3, hout pair 56 um (present design) | 89.28 to 92.33 | 88.11 to 92.38 | 89.31 to 92.22 | 780 | 87.36 to 92.38 | 1.25 |
| D3 at scale=3, hout pair 64 um | 89.28 to 92.27 | 87.78 to 92.18 | 89.31 to 92.17 | 772 | 87.03 to 92.18 | 1.39 |
| D3 at scale=4, hout pair 32 um | 89.09 to 93.01 | 88.99 to 93.18 | 89.10 to 92.94 | 739 | 87.96 to 93.18 | 1.33 |

A wider hout pair alone does not help at ss, because it loads D3's outputs and slows the edges on which
D3's own offsets act. With D3's clock pair scaled with its tail, D3 drives that load faster, and at
scale=3 the spread at ss falls to 1.19 to 1.25 deg up to a 56 um hout pair. Beyond that the low seeds
move down again (64 um), and D3 with longer latch pairs or a 48/0.2 um hout pair stops dividing at ss.
The 48 um and 56 um hout pairs spread alike over 18 seeds, and only the 56 um pair keeps the six bench
seeds 0.5 deg inside at ss, so the present design carries a margin of 0.62 deg at seed 3 and 0.36 deg
at seed 18, not more.

The 36 um clock pair loads int Q more than D1 loads int I. On the extracted core the core bench holds
iq_lead at 88.36 to 91.54 deg over every corner and seed (Behind the quadrature core), and the modes
bench holds modes_count_min, modes_count_max and modes_seq at every corner and at ss and -40 C, with
its half-rate outputs at 400 mVppd 1.43 to 1.59 ns after the change to half mode, behind the enable
buffers (Bias and enables, Results), both in the clean-clone run started at 06:17.

While the half-rate path is on, D3 draws 3 mA more than at scale=2 by its nominal tails. The full-rate
mode, in which the loop bench takes the power row, keeps D3 and the hout buffers off.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first divider (equal 16 um pairs, 1 mA a latch, 400 ohm) needed 0.6 Vppd at 5.76 GHz and stopped dividing at ss | sg13_lv_nmos at 35 uA/um gives a gm/Id of only about 9 /V, and a clock of 0.3 Vppd leaves part of the tail on the tracking pair, so the latch gain in hold fell below one and an initial imbalance decayed | latch pair twice the tracking pair, 490 ohm loads, 1.5 mA tails; the curve now bottoms at 0.04 to 0.08 Vppd |
| A wider divider (24 um pairs) divided at low frequency but failed at 6.5 GHz at ss | its own capacitance pulled the self-oscillation down | kept the clock and tracking pairs at 12 and 10 um |
| The buffer gave 388 to 436 mVppd at ss with 145 ohm loads | the 0.6 Vppd input only partly switches the pair; the swing was the same at 2.88 GHz, so bandwidth was not the limit | 190 ohm loads (4/2.6 um) |
| A series enable switch under the buffer's input pair left 0.29 V on the tail | the switch took 70 mV, and the hout buffers see an input common mode near vdd - 0.3 V | every tail was switched at its gate instead, which later pulled vbn down at each enable (Bias and enables); the tails now have a drain switch again, sized for its drop (200 um in the buffer, 10 to 20 mV at ss) |
| cml2cmos gave a 60 % duty cycle | the inverter was self-biased by a MOS resistor from its own output, which sets the output's mean, not its crossing, to the threshold | bias from a replica inverter that carries no signal; 49 to 50 % at every corner |
| fb stopped at ss, 1.14 V, -40 C (modes bench at ss_cold), and in the chain deck fb had its last edge at 26 ns of a 40 ns run (chain deck base_ss_cold, former cell) | the pass devices that held the coupling node on the replica's threshold rectified its 0.36 V swing and pumped the node 40 to 50 mV above it, where the first inverter no longer reached vdd; a resistor in their place held the node but settled with 4.8 ns there (Crossed corners, The level converter at ss_cold) | the input is DC-coupled into a pair with 1:1 mirrors and a push-pull output, which swings rail to rail from 0.3 Vppd at ss_cold and settles with the tail current (0.14 ns) |
| seqflop read 1 in both orders at ss | the 1/0.5 um PMOS mirror could not lift the amplifier output above the inverter threshold | 4/0.25 um mirror and an inverter threshold near 0.7 V |
| Divider outputs stayed at zero in the first chain runs | the symmetric circuit starts on its balanced operating point | an initial condition on one output in every deck |
| A plain zero-crossing count reported wrong division ratios below 4 GHz | clock feedthrough makes small glitches on the divider output at every clock edge | crossings are counted with 50 mV of hysteresis |
| Doubling D3's tracking and latch pairs at the same tail stopped division at ss, where D3 ran near 1.95 GHz | the larger pairs' capacitance pulled the self-oscillation far below 2.88 GHz | D3 takes scale=2, two latches in parallel with twice the tail and half the load resistance, which keeps the speed |
| Turning mismatch off for one group of D3's devices at a time (instance parameter mm_ok=0) could not apportion the offset | the leads did not add up (each group alone moved ss, seed 3, by 1.5 to 4.3 deg, against 3.4 deg in all), which shows that the other devices' draws changed | candidates were compared with the same device count and order, which keeps each seed's draws, and `alter` on the drawn values before the transient puts one group back to nominal while the others keep theirs |
| half_iq missed at ss, seed 3 (93.54 deg) once the drain-switched enables drew every seed anew | the lead spreads by about 1.6 deg a seed at ss: the int Q pair's offset against the tank's slope, and at ss the hout pairs' and D3 latch pairs' offsets against D3's slow output edges, with part of each offset from the kit's 2 nm length draw, which no width lowers | D3 at scale=3 with its clock pair scaled with the tail, so it drives a larger load faster, and the hout buffers at a 56 um input pair (pair=3.5) behind it, with the int buffers unchanged. The six seeds read 88.11 to 92.38 deg at ss and the spread over 18 seeds at ss is 1.25 deg (I/Q error of D3) |
