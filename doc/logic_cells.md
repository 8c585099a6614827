# Clocked CMOS cells

The CMOS clock cells of nelquad are the TSPC divider (tspcdiv2), the phase-frequency detector
(pfd), the buffer on each detector input (clkbuf) and the vctrl window comparator (vwin). The divider,
the detector and the buffer use sg13_lv devices only and contain no resistor, capacitor or bias
input, so their figures follow the MOS corner and the supply. The window comparator has its own
resistor-set bias and cmim capacitors, so its figures also follow the passive corner.

Every figure below is from a schematic transient run with trap integration and one ngspice thread.
Each figure names the scratch deck or bench that produced it. The cells' own decks hold no quadrature
core, so the core's extraction does not enter them. The figures of the vwin, loop and model benches
are from the clean-clone run of `.ci/run` started at 06:17 on 22 December 2026, in which every bench
that holds the quadrature core simulated its drawn layout's extraction. Corners are tt (1.2 V, 27 C),
ss (1.14 V, 105 C) and ff (1.26 V, -40 C).

## tspcdiv2

The divider is a nine-transistor TSPC flip-flop whose inverted output `d` is fed back to its data
input, followed by an inverter for `q` and a second one for `qb`. The first stage samples `d` into
`s1` while `clk` is low, the second stage precharges `s2` while `clk` is low and evaluates it on
the rising edge, and the third stage drives `d` from `s2` while `clk` is high. `q` toggles on every
rising edge of `clk`. The cell has 13 transistors, all at l = 0.13 um, with 1 um PMOS and 0.5 to
1 um NMOS devices.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Divides correctly, 50 ps input edges | 0.01 to 6 GHz | 0.01 to 4 GHz | 0.01 to 7 GHz | tspc_range.py, tspc_slow.py (schematic) |
| First failing input frequency | 7 GHz | 5 GHz | not reached at 7 GHz | tspc_range.py (schematic) |
| Divides at 180 MHz with 500 ps input edges | yes | yes | yes | tspc_slow.py (schematic) |
| Supply current of T1 to T5 in the chain | 58 uA | 54 uA | 62 uA | chain_tt.cir, chain_ss.cir, chain_ff.cir (schematic) |

The range was checked with each divider driving a second tspcdiv2, and the chain decks run T1 to T5 as
in the loop, with T3 driving the pfd (T3 now drives the fb buffer, see clkbuf) and T5 clocked by the
reference through 100 ohm with 100 ps edges. The current excludes the drive of the T1 clock input, which
comes from cml2cmos. Because the sampled and precharged nodes are dynamic, the low end was checked down
to 10 MHz at ss (105 C), where the divider still counts correctly.

### Presetting a state

You can start a divider in a known state with `.ic` on its inner nodes. Set the state while its
clock is low, because then every node is driven and the values below are exactly what the cell
would hold.

| State (clock low) | d | s1 | s2 | q | qb |
|---|---|---|---|---|---|
| q low, goes high on the next rising edge | vdd | 0 | vdd | 0 | vdd |
| q high, goes low on the next rising edge | 0 | vdd | vdd | vdd | 0 |

If the clock is high at the preset instant, use (d, s1, s2, q, qb) = (vdd, 0, 0, 0, vdd) for q low
and (0, 0, vdd, vdd, 0) for q high. Note that `q` of one divider is the `clk` of the next, so a
chain must be preset consistently: with every divider at q low and the input clock low, the first
rising edge of the input raises every q in turn. The chain decks preset T1 to T5 this way (for
example `.ic v(xt1.d)={vdd} v(xt1.s1)=0 v(xt1.s2)={vdd} v(c720)=0 v(c720b)={vdd}`) and show the
first fb edge 0.29 ns after the first input edge at tt, with every output at its right frequency
from then on.

## pfd

The detector is the usual tri-state design built from two static master-slave flip-flops with their
data input tied high. Each input passes through two inverters, which give the flops both clock
phases, so ref and fb see the same load and delay. The master is a NAND latch that loads vdd while
the clock is low and is cleared through its NAND input, and the slave is a NOR latch that takes the
master output while the clock is high and is cleared through its NOR input. Both outputs feed a NAND
followed by three inverters, the middle two with l = 0.25 um, which make the reset signal `rst` (and
`rstb` for the masters). That reset delay removes the dead zone. Each flop output
is split into a true and an inverted copy, the true one through an always-on transmission gate that
matches the delay of the inverter. Each copy then drives its output through two inverters (3 um and
8 um PMOS, half that NMOS), sized for the pump switch gates (about 60 fF on `up` and `upb`, 20 fF on
`dn` and `dnb`). The dn side repeats the up side exactly, so both flops see the same load. The
splitting inverter has a 2.5 um PMOS against a 1 um NMOS, which makes the inverted copy lead by about
30 ps at the start of a pulse and 5 ps at its end. That lead sets the charge balance of the pump
(Bias generator, charge pump and loop filter, Static phase error in lock), so keep it when you resize
the cell. The cell has 82 transistors at l = 0.13 um except
the two delay inverters.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Reset delay, later flop output to `rst` | 269 ps | 374 ps | 194 ps | diag_lock2.py, pump run folder (schematic) |
| Reset pulse (up and dn width at lock) | 281 to 284 ps | 394 to 396 ps | 208 to 213 ps | diag_lock2.py, pump run folder (schematic) |
| Reset pulse, both inputs on one reference through their buffers, pump as load | 273 ps | 381 ps | 203 ps | model bench, clean-clone run started at 06:17 |
| up minus dn at zero error, matched input edges | -0.1 ps | -0.1 ps | 0.0 ps | pfd_ph_*_+0_5556.cir (schematic) |
| up minus dn at zero error, fb with 50 ps edges | -14 ps | -14 ps | -14 ps | pfd_ph_*_+0_5556.cir (schematic) |
| Complement skew at vdd/2, upb against up and dnb against dn | -31 to -5 ps | -43 to -6 ps | -20 to -5 ps | openq.py, pump run folder (schematic) |
| up minus dn at +1 ns error | 995 ps | 998 ps | 993 ps | pfd_ph_*_+1000_5556.cir (schematic) |
| up minus dn at -2 ns error | -2017 ps | -2018 ps | -2015 ps | pfd_ph_*_-2000_5556.cir (schematic) |
| up and dn duty, fb 10 % slow | 48 % and 5 % | 43 % and 7 % | 47 % and 3 % | pfd_fq_*.cir (schematic) |
| up and dn duty, fb 10 % fast | 5 % and 50 % | 7 % and 43 % | 4 % and 48 % | pfd_fq_*.cir (schematic) |
| Supply current in lock | 60 uA | 56 uA | 65 uA | chain_tt.cir, chain_ss.cir, chain_ff.cir (schematic) |

The reset delay, reset pulse and complement skew rows were measured with the real pump and loop filter
as loads, and the model bench's reset pulse with the pump on a held vctrl. The other rows were measured
with 10 fF loads and the earlier output stage, and must be repeated for the present cell.

In the bench, ref comes from a source with 100 ps edges through 100 ohm and fb from a source with
50 ps edges, with the phase error taken between the mid-rail crossings of the two sources. Over
-2 to +2 ns of error the width of the leading output is the error plus the reset pulse, and the
lagging output stays at the reset pulse. The gain stays linear through zero (the ±50 ps steps give
52 and 55 ps of change at tt), so there is no dead zone. The -14 ps at zero error comes from the
slower ref edge through the input inverters, which the loop takes up as a static phase offset. With
equal edges on both inputs up and dn match to 0.1 ps.

In the IP both inputs now arrive through clkbuf (below) with like edges, so the detector works at
the matched-edge figure.

## clkbuf

The detector input buffer is two inverters at l = 0.13 um, 1u/0.5u and then 4u/2u. One instance
(xfbbuf in nelquad_clock) takes T3's output fb_div and drives fb, and its twin (xrefbuf in the top)
takes the reference from its pad and drives ref_buf. Each output carries the same load: one pfd input
(a 2u/1u inverter), the clock input of one TSPC stage (T4 on fb, T5 on ref_buf) and 10 fF of wire,
about 25 fF in all. Both detector inputs therefore come from the same output stage into the same
load, and their edges match whatever drives the buffers. The first stage has 1.5 um of gate, no
more than a TSPC clock input, so T3's output inverter keeps an edge of 27 to 46 ps on fb_div, and the
output stage is a fanout of about four from it. The window comparators take their clock from the
reference pad, not from ref_buf.

The table gives the 20 to 80 % times at the detector in the scratch deck edges: T2 and T3 clocked
from a 720 MHz source, the reference from its 100 ohm source with 100 ps edges, each buffer loaded as
in the top (schematic). The first row is the former netlist, where T3 drove the pfd, T4 and 10 fF
directly.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| fb rise, T3 driving the detector directly | 128 to 135 | 172 to 183 | 90 to 96 |
| fb rise through clkbuf | 44 to 46 | 61 to 63 | 33 to 34 |
| ref_buf rise | 43 to 45 | 60 to 62 | 32 to 34 |
| fb fall, ref_buf fall | 40 to 41, 40 to 41 | 55 to 57, 55 to 56 | 30 to 31, 29 to 30 |
| fb_div rise (T3's output into clkbuf) | 36 | 46 | 27 |
| reference at the pad node, rise | 60 | 60 | 60 |
| delay, fb_div to fb | 115 | 162 | 83 |
| delay, reference pad node to ref_buf | 115 | 154 | 91 |
| largest rise of ref_buf and fb in the ten-cycle twin run (loop bench, clean-clone run started at 06:17, extracted core) | 45.5, 46.1 | 62.3, 63.0 | 33.9, 34.2 |

The two delays differ because the first stage sees a 100 ps reference edge against T3's 27 to 46 ps.
That difference only moves the output clock against the reference pad, and the detector never sees
it. Other sizes were run in the same deck:

| First stage, output stage (PMOS, NMOS half) | fb rise tt, ss, ff (ps) | fb_div rise at ss (ps) | fb less ref_buf rise (ps) |
|---|---|---|---|
| 1u, 2u | 60, 81, 43 | 47 | 1 to 2 |
| 1u, 4u (used) | 44, 61, 33 | 46 | 1 to 2 |
| 1u, 6u | 46, 63, 34 | 46 | 1 to 2 |
| 1.5u, 6u | 37, 51, 27 | 54 | 1 to 2 |
| 2u, 8u | 33, 46, 25 | 62 | 1 to 2 |

Every size gives like edges, since both paths carry the same buffer and load. A 6u output stage
behind the 1u input gains nothing, and the larger input stages buy faster edges with more load on
T3 and more supply current, which the detector does not need, because with matched input edges its
up and dn agree to 0.1 ps at zero error (pfd table above).

The slow edge was the cause of the steady charge that the ten-cycle twin runs carried at zero
phase error before the buffers (Closed loop, Design failures). The scratch deck offset runs
the bias, pfd and pump open loop with vctrl held at the corner's lock point by a source, the
reference from its pad source, and fb from a copy of T3's output stage driven by a source with 60 ps
edges. fb slides through the reference by 5 ps a cycle over 32 cycles, and a line through the pump's
charge a cycle against the error between the detector inputs (within 60 ps) gives the charge at zero
error and the error where the charge is zero. "Direct" is the former netlist, with T3's output
driving the pfd, T4 and 10 fF, and "buffered" the present one (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| fb, ref rise at the detector, direct (ps) | 125, 60 | 169, 60 | 89, 61 |
| charge a cycle at zero error, direct (fC) | +6.66 | +9.37 | +3.77 |
| error at zero charge, direct (ps) | -36.8 | -65.9 | -16.4 |
| fb, ref_buf rise at the detector, buffered (ps) | 45, 44 | 62, 61 | 34, 33 |
| charge a cycle at zero error, buffered (fC) | -0.34 | -0.43 | -0.09 |
| error at zero charge, buffered (ps) | +1.8 | +2.8 | +0.4 |

The direct charge matches the steady gap that the twin runs carried before the buffers (6.64, 9.55
and 4.89 fC in the clean-clone run started at 09:02 on 21 December 2026, schematic core) within 1.1 fC.
The buffered charge lies within 0.06 fC of the steady gap of the loop bench at ss and ff in the
clean-clone run started at 06:17 (-0.87, -0.46 and -0.03 fC at tt, ss and ff, extracted core), and
0.53 fC away at tt. The loop bench in that run holds the DC-coupled level converter, and on the former
converter its gap at tt was -0.21 fC (clean-clone run started at 04:31).

## vwin

The window detector has two comparators, `lo` (vctrl below vlo) and `hi` (vctrl above vhi), each a
matched pair of source followers, a resistor-loaded preamplifier, a StrongARM latch and an SR latch
(cells/vwin.spice, 70 transistors, 8 rppd resistors and 4 cmim capacitors). The low comparator has a
second, small stage between its preamplifier and its latch. Both latches evaluate while clk is low, so
they decide on the falling edge of the reference, half a cycle from the pump pulse, and hold their
result while they reset; the controller reads them at the next clk90 rising edge. The followers and
preamplifiers are never switched, so nothing is sampled from vctrl, and nothing but follower gates
touches it. The SR latches power up in an arbitrary state: `lo` and `hi` are valid after the first
falling edge of ref.

Why this design and these sizes:

- Offset. The kit's mismatch is delvto = A / sqrt(W L) one sigma a device, A = 3.9 mV um for
  sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The old 1 um x 0.13 um pairs had about 15 mV a pair;
  a 1.5 mV pair needs about 14 um2 of nmos or 4 um2 of pmos a device.
- vctrl load. Large pairs straight on vctrl cost too much capacitance: a 16 um2 nmos pair and a
  9.6 um2 pmos pair loaded vctrl with 99 fF at mid window, because the pair device on the far side
  of its tap is off there and its gate sees the depleted channel (3.6 to 5 fF a um2 of gate). A
  source follower with a current-source load keeps its gate charge still: a pmos follower with its
  n-well on its source left 4 fF for 16 um2, an nmos follower, whose body is the substrate, leaves
  about (1 - 1/n) of its gate, 25 fF for 16 um2. So vctrl sees only follower gates.
- Low side (vlo near 0.42 V). Pmos followers, 32 um x 1 um in 4 fingers (0.39 mV a device), shift
  vctrl and vlo up by about 0.4 V on 5 uA sources; 1 um has the lowest Vsg of the lengths tried
  (0.38 V at 2.5 uA against 0.45 V at 2 um), which keeps the sources out of triode up to mid window.
  An nmos pair of 20 um x 3 um (0.50 mV a device) on a 10 uA tail with 80 kohm loads follows, with a
  gain of about 6, then a second nmos pair of 4 um x 1 um on 5 uA with 80 kohm loads (gain about 3),
  and an nmos StrongARM (inputs 1 um x 0.26 um, latch devices 1 um x 0.26 um) at about 1 V. The
  second stage takes the latch's kick, so the first stage and the followers hardly see it, and the
  latch's offset is divided by both gains.
- High side (vhi near 0.76 V). A pmos follower would need vhi + 0.4 V, above vdd at ss, so nmos
  followers of 12 um x 1 um (1.13 mV a device, 22 fF on vctrl) shift vctrl and vhi down by about
  0.28 V on 5 uA sinks of 8 um x 4 um. A pmos pair of 20 um x 1 um with its n-well on the tail,
  10 uA and 80 kohm loads (gain about 6) follows, and a pmos StrongARM (inputs 2 um x 0.25 um) at
  about 0.42 V.
- Kickback. Each StrongARM swings the node that drives it by some 0.6 V at each clock edge; the
  pair's drain capacitance carries part of that back onto the follower outputs and so through the
  follower gates onto vctrl. A 0.5 pF cmim on each follower output holds them, which brought the kick
  on 1 pF from 2.7 mV to under 0.85 mV, and the low side's second stage to under 0.36 mV.
- Memory. What is left of that kick on the follower outputs decays through the follower's output
  resistance, and the part that depends on the last decision acts as hysteresis. 5 uA followers on
  the low side cut it from 2.2 to 1.5 mV at ss against 2.5 uA. The high side keeps one stage: a second stage there raised
  its hysteresis (see the failures).
- Bias. One 140 kohm rppd sets about 5 uA through a 16 um x 2 um pmos diode; every mirror uses the
  same finger width as its diode (8 um pmos, 4 um nmos fingers), because the kit's pmos model loses
  current per um beyond about 16 um a finger (0.085 against 0.345 uA/um at 32 um against 8 um).

The vwin bench (`signoff sim signoff/nelquad.toml vwin`, benches/vwin.py) runs the comparators with the
bias cell's ladder and tap capacitors alone (taken from the bias cell in the netlist), clocked by the
180 MHz reference through 100 ohm with 100 ps edges. vctrl is a 1 pF capacitor (the filter's C2) fed
through 20 kohm from a source that leads the ramp by its lag, softer than the filter's own 9 kohm to
55 pF, so the kickback and any charge left show on it. vctrl rests 2 cycles at vhi - 6 mV after the
first reference edge, ramps at 0.3 mV a decision to vhi + 6 mV and back, moves down in 120 ns, rests 10
cycles, and ramps through vlo the same way. Each decision is read 2 ns after ref falls. A trip is the
midpoint between the last decision that still reads the start side and the next one, less the tap as
simulated there (so the ladder's own mismatch is not counted): `lo_trip_rising_minus_vlo_mv` is
positive when lo lets go above vlo, `hi_trip_rising_minus_vhi_mv` positive when hi sets above vhi.
`trip_mv` is the largest of the four distances, the figure the row vwin_offset holds to its max of
5 mV, which the model bench reads as its allowance. The measurement code has unit tests with known
answers (tests/test_vwin.py).

The table is from the vwin bench in the clean-clone run started at 06:17 on 22 December 2026
(`signoff sim signoff/nelquad.toml vwin` at tt, ss and ff, six mismatch seeds a corner, trtol 20). The
seeds are the same draws at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest trip distance, six seeds (row vwin_offset, at most 5 mV) | 3.82 mV (seed 4, hi falling) | 4.22 mV (seed 5, hi falling) | 3.50 mV (seed 4, hi falling) |
| Trip distances, six seeds: lo rising, lo falling | -0.90 to +1.61, -2.05 to +0.46 mV | -0.90 to +2.20, -2.65 to +0.45 mV | -0.59 to +1.98, -1.74 to +0.83 mV |
| Trip distances, six seeds: hi rising, hi falling | -3.07 to +2.74, -3.82 to +1.93 mV | -3.11 to +3.07, -4.22 to +1.97 mV | -2.95 to +2.43, -3.50 to +2.18 mV |
| Hysteresis (rising less falling), worst comparator, six seeds | 1.15 to 1.45 mV | 1.75 mV | 1.15 mV |
| Kickback on 1 pF, peak within a cycle | 0.33 to 0.35 mV | 0.30 to 0.32 mV | 0.36 mV |
| Net charge left on vctrl a cycle, over a ramp up and down | +0.002 fC | +0.002 fC | +0.002 fC |
| Supply current of the cell | 97 to 98 uA | 76 to 77 uA | 125 to 126 uA |
| Slowest output edge after ref falls | 0.68 ns | 0.86 ns | 0.45 ns |
| CPU seconds, six runs | 89 | 85 | 83 |

Two figures come from runs that were not repeated, made on 21 December 2026 before the extraction
entered the loop (schematic). The nominal parts (`--samples 0`, run G_n, trtol 10) trip at +0.72,
-0.73, +0.25 and -0.28 mV at tt (lo rising, lo falling, hi rising, hi falling), +1.02, -1.03, +0.56
and -0.57 mV at ss, and +0.44, -0.42, +0.25 and -0.31 mV at ff. The scratch deck capt.py (the cell
alone, clk held low, ac at 1 MHz) gives the cell's load on vctrl.

| vctrl load (capt.py) | tt | ss | ff |
|---|---|---|---|
| at vlo, mid window, vhi | 34.3, 34.9, 73.3 fF | 34.6, 36.0, 75.3 fF | 34.6, 34.5, 56.7 fF |
| the old cell at the same points | 3.2, 3.6, 3.3 fF | 3.0, 3.1, 3.1 fF | 3.5, 3.6, 3.6 fF |

The supply current of the run started at 06:17 is the plain mean of the simulator's samples, which
crowd at the clock edges where the latches draw their spikes, so it reads high. The bench now takes the
mean over time, which the same decks read as 69.6 to 71.1 uA at tt, 58.7 to 59.7 uA at ss and 85.1 to
87.2 uA at ff (scratch folders vwg<seed>_new_<corner>, 23 December 2026). At 87 uA the cell takes at
most 0.11 mW (ff), inside the 2.0 mW that the plan's power budget gives the pfd, pump, bias, window
comparators and logic together.

The load rises above mid window because the low side's pmos followers run out of headroom under vdd
there (their current sources leave saturation), which only happens where the low comparator's answer
is not in doubt. In the clean-clone run started at 06:17 the model bench read the whole vctrl load,
with the cell clocked from a held ref, as 0.823, 0.792 and 0.859 pF at tt, ss and ff (band 7 at 0.600,
0.570 and 0.630 V, extracted core). With the 5 mV allowance it met bandwidth_low (2.097 MHz at ss),
bandwidth_high (3.763 MHz at ff) and peaking (1.458 dB at ff) in that run (Loop model, Results).

The bench runs at trtol 20 instead of 10. The six tt seeds of an earlier clean-clone run, each run from
its kept deck with trtol 20 (scratch folder vwin, schematic), took 11,049 to 11,072 points against
12,453 to 12,645. Every trip read the same to 0.001 mV except one in each of seeds 5 and 6, which
moved by one decision (0.3 mV), and the hysteresis, net charge and kickback moved by at most 0.3 mV,
0.00002 fC and 0.011 mV. The slowest output edge reads up to 0.07 ns earlier, because its crossing is
read between coarser points.

The bench's 18 runs took 257 CPU seconds in the clean-clone run started at 06:17. The high side sets
the largest trips (its nmos followers, 1.6 mV a pair at one sigma, which only the vctrl load limits,
and up to 1.1 mV of hysteresis at ss).

### Levers for the CPU budget

The settings are constants in `benches/vwin.py`. Each lever was measured on 22 and 23 December 2026
with the former deck and the new one run side by side on the same machine, on the extracted core's
corner netlists, in the scratch folders named in the last column.

| Run | Setting | Reason | Measured in |
|---|---|---|---|
| every run | 400 ps maximum step instead of 200 ps, and 2 cycles at rest after power-up instead of 10 | The comparators start from their operating point, so the shorter first rest leaves the high tap's ramps as they were, and whole cycles keep every decision at its place on the ramps. Over the nominal run and six seeds at tt, ss and ff, every trip read the same decision (within 0.0007 mV), the hysteresis within 0.00003 mV, the kickback within 0.014 mV, the net charge within 0.00005 fC and the slowest output edge within 0.013 ns, on 21 % fewer points (182,959 against 230,340) and 14 % less CPU (414 against 483 s for the 21 runs). 300 ps read the same trips at tt and at ss, seed 5, on 11 % fewer points. | vwg<seed>_old_<corner> and vwg<seed>_new_<corner>, vw_step_tt and vw_step_ss5 |
| supply_ua | mean over time instead of the mean of the samples | Not a lever but needed for one: the plain mean followed the points, 97.5 uA at 200 ps and 102.2 uA at 300 ps at tt, while the mean over time read 70.50 uA at both. | vw_step_tt |
| every run | 400 ps kept, not 500 ps | 500 ps read the same decisions at tt (nominal and seed 4), ss (seed 5) and ff (seed 4), but took only 3 to 4 % fewer points, and no less CPU at ss and ff. | vw5 |
| every run | trtol kept at 20 | trtol 30 took 8 % fewer points but moved ss, seed 5, by one decision on both falling trips (hi falling -4.22 to -3.92 mV) and its slowest output edge from 0.82 to 1.16 ns. | vw_step_ss5 |
| rest after the move | kept at 10 cycles, and the move at 120 ns | Five cycles and a 64 ns move took 9 % off the CPU, but the kickback figure takes its peak in that rest, where vctrl still settles from the move (0.34 mV at tt against 0.10 mV at most over the ramps), and it rose to 0.50 mV. | vw_old_tt and vw_new_tt |
| every ramp | 6 mV either side of the tap kept | A narrower span would take a decision off each end of a ramp for every 0.3 mV, but failing cells were read at 5.2 and 5.37 mV (Design failures), which a span close to the 5 mV row would turn into a bench error without a figure. | |

## Design failures

| Block | Failure | Cause | Fix |
|---|---|---|---|
| vwin | The 1 um x 0.13 um input pairs tripped -27.7 to +21.3 mV from vhi and -13.0 to +16.7 mV from vlo at ss over six mismatch seeds (design review R16). | About 15 mV of pair offset at one sigma, and the latch's own. | Followers and preamplifiers with pairs of 12 to 60 um2 in front of the latches (this section). |
| vwin | Large pairs straight on vctrl (a 16 um2 nmos pair for hi, a 9.6 um2 pmos pair for lo, resistor tails) loaded vctrl with 99 fF at mid window at tt (scratch deck cap.cir). | The pair device on the far side of its tap is off at mid window, and its gate sees the depleted channel, 3.6 to 5 fF a um2. | vctrl drives source followers only: a pmos follower with its n-well on its source (4 fF for 16 um2) and an nmos follower (25 fF for 16 um2). |
| vwin | The low side's pmos followers (32 um x 0.5 um at 5 uA) loaded vctrl with 42 to 54 fF at mid window. | Their Vsg of 0.49 V put their sources within 0.1 V of vdd there, out of saturation, so the follower stopped holding its gate charge. | 1 um long followers, which have the lowest Vsg of the lengths tried (0.38 V at 2.5 uA), and wide sources: 29 to 31 fF. |
| vwin | The high preamplifier's gain was 1.3, and the high trips spread as the latch's offset. | Its 32 um single-finger pmos tail gave 2.7 uA, not 10.6: the kit's pmos model loses current per um beyond about 16 um a finger (0.085 against 0.345 uA/um at 32 um against 8 um, l = 2 um). | Every mirror device is built of the same finger width as its diode (8 um pmos, 4 um nmos fingers); gain 6.2. |
| vwin | The kickback on 1 pF reached 2.7 mV at tt, following the clock, and the bench read 0.84 fC a cycle. | Each StrongARM swung its preamplifier's outputs by 0.5 to 0.6 V; through the preamplifier pairs' drain capacitance the follower outputs moved 44 to 73 mV, and vctrl with them through the follower gates. | 0.5 pF on each follower output: 0.48 to 0.84 mV over the corners. The 0.84 fC was the move's settling, not charge left: the bench now takes the net charge over a ramp up and back down (+0.007 to +0.012 fC). |
| vwin | 0.2 pF on each preamplifier output raised the low hysteresis from 1.4 to 2.4 mV at tt. | The preamplifier outputs recovered from the latch's kick more slowly, so more of the last decision was left at the next. | Removed. |
| vwin | The low trips spread far wider than the preamplifier chain's offset: tt seed 1 sat at -0.93 mV in a dc sweep of its preamplifier and beyond -6 mV in the bench. | The nmos StrongARM with 0.25 um inputs and minimum latch devices, at 0.85 to 1.0 V of input common mode, had some 30 mV of offset at its inputs, 5 mV after the gain of 6. | 80 kohm loads (inputs near 0.75 V), latch devices of 1 um x 0.26 um, inputs of 2 um x 0.5 um: the worst tt trip came to 5.2 mV, and 4.2 mV with larger pmos followers. |
| vwin | A narrower low pair (10 um x 6 um, to halve its drain capacitance) raised the low hysteresis to 2.6 to 3.0 mV and put ss seed 1 beyond -6 mV. | Lower gm over I: less gain in front of the latch. | Back to 20 um x 3 um. |
| vwin | The low hysteresis was 2.2 to 2.4 mV at ss with 2.5 uA followers. | What the kick leaves on the follower outputs decays through the followers' output resistance, and its part that follows the last decision acts as memory. | 5 uA followers on the low side: 1.4 to 1.7 mV. |
| vwin | With one stage on each side, ss seed 1 tripped 5.37 mV below vlo going down, over the 5 mV allowance (tt 3.86, ff 3.67 mV; commit c4edbe6). | A 4.5 mV draw of the low side's followers, preamplifier and latch (its offset after a gain of 6), with 1.7 mV of hysteresis. | A second small stage on the low side (4 um x 1 um nmos pair, 5 uA, 80 kohm) and 1 um x 0.26 um latch inputs: low trips within 2.7 mV at every corner and seed, kickback under 0.36 mV. |
| vwin | Larger low latch inputs (4 um x 0.5 um) brought ss within 4.8 mV, but the kickback reached 1.05 mV at ss and 1.6 mV at ff; a 1 pF follower capacitor took it to 0.68 mV at ss but left 1.03 mV at ff and 2.3 mV of hysteresis. | More gate charge switched at each edge. | Not kept; the second stage instead. |
| vwin | A second stage on both sides, with the first stages at half current and 160 kohm, raised the hysteresis of both sides to about 2.3 mV; with the first stages as before, the high side's hysteresis rose to 1.4 mV at ss and seed 4 tripped beyond -4.6 mV falling. | The slower first-stage outputs, and on the high side a second stage at 0.42 V of common mode with 0.21 V outputs. | The high side keeps one stage. |
| vwin bench | With vctrl fed by a current into 1 pF, the 0.3 V move between the taps ended 16 mV short at tt, so hi never tripped; counting the comparators' 40 fF in the current still left some seeds' ramps starting past their tap. | The comparators' load, 30 to 75 fF and not constant, took its share of the charge, and the low side's followers slew at 2.5 uA into 0.5 pF after a move up. | vctrl is fed through 20 kohm from a source that leads the ramp by its lag, and the high tap comes first, so the move goes down. |
| vwin bench | One seed (tt, seed 4) stopped with a time step too small where the move begins, at trtol 20. | Numerical, at the source's slope change. | trtol 10 and 4 ns source edges; trtol 10, a 100 ps step and gear each ran the seed with the same trips to 0.01 mV. |
| vwin bench | A run took 158 CPU seconds with the whole bias cell and a 50 ps step, against about 14 s planned for 21 runs in 300 s. | The cell's PSP devices at about 57 time points a reference cycle over some 230 cycles. | The ladder and tap capacitors alone, a 200 ps step, trtol 10 and ramps of +-6 mV: 45 to 53 s a run, 1,020 s for 21 runs. With trtol 20 and the six seeds a corner that signoff runs, the bench took 257 s for its 18 runs in the clean-clone run started at 06:17. |
| vwin | `hi` stayed low with vctrl 10 mV above vhi at tt. | The NAND latch loaded the StrongARM outputs directly, and its input capacitance depended on the state it held, so the comparator favoured its previous decision. | Two equal inverters were placed between each comparator and its latch, so the comparator sees the same load whatever the latch holds. |
| vwin | The kickback reached +1.86 mV at ff with vctrl at 0.4 V. | The PMOS input pair was 2 um wide. | The pair was reduced to 1 um. |
| vwin | The kickback at the reset edge reached -0.93 mV at ff. | The high comparator was clocked one inverter later than the low one, so their opposite kicks did not overlap. | The low comparator is clocked through an always-on transmission gate that matches the inverter delay, which brought the worst peak to 0.97 mV at the evaluation edge. |
| pfd | The reset delay was 242 ps at ff and 465 ps at ss. | The delay inverters had l = 0.4 um, which gave more delay than the 150 ps needed at ff and widened every pump pulse. | The delay inverters were shortened to l = 0.25 um (170 ps at ff, 326 ps at ss). |
| pfd | `upb` lagged `up` by up to 48 ps at ss. | The single inverter in front of the transmission gate was too small to match the two-inverter path. | The inverter was widened to 1.5 um PMOS and 0.75 um NMOS, which left at most 7.6 ps at ss. |
| pfd | The closed loop settled with fb 55 ps behind ref at tt, beyond the 50 ps lock limit. | The output inverters were sized for 10 fF but drove about 60 fF of pump switch gate, and `upb` and `dnb` fell over 200 ps from one inverter on the slow flop output. The pump switches turn over far from mid-rail, so the slow complements gave 13 fC of net down charge a cycle. | Each flop output is split by a pass gate and an inverter into two equal two-stage tapers ending at 8 um PMOS. The static error is now -3.3 ps at tt and ss and -4.4 ps at ff. |
| clkbuf | In the ss ten-cycle twin run of the sign-off run fb took 173 to 183 ps from 20 to 80 % of vdd against ref's 60 ps, and the twin runs carried 6.6, 9.6 and 4.9 fC a cycle at tt, ss and ff that their phase error did not ask for, about -40, -70 and -24 ps of static phase error at each corner's pump current. | T3's 1u/0.5u output inverter drove the pfd, T4 and 10 fF directly. The pfd's input inverters turn the slow fb edge later than the reference's, so the detector saw a lagging fb at zero error (+9.37 fC a cycle at ss in the scratch deck offset). The settling run and the pump bench drove fb from a tanh source through 200 ohm and could not see it. | A buffer (clkbuf) after T3 and its twin on the reference, each with the pfd, one TSPC clock input and 10 fF as its load. The pump bench and the settling run drive fb_div through a copy of T3's output stage. The open-loop charge at zero error is now within 0.43 fC at every corner. |
| pfd bench | The run at exactly +2.000 ns of error stopped with "timestep too small" at an fb source edge. | This is a numerical failure of the fixture, and +1.999 ns and +2.001 ns run normally. | The run was repeated with a 1 ps maximum step, which gave 2267 ps up and 273 ps dn at tt. |
