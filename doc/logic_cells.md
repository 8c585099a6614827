# Clocked CMOS cells

The CMOS clock cells of nelquad are the TSPC divider (tspcdiv2), the phase-frequency detector
(pfd), the buffer on each detector input (clkbuf) and the vctrl window comparator (vwin). All of them
use sg13_lv devices only and contain no resistor, capacitor or bias input, so their figures follow
the MOS corner and the supply.

Every figure below is from a schematic transient run with trap integration and one ngspice thread.
Each figure names the scratch deck or bench script that produced it, in the logic designer's run
folder. Corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C) and ff (1.26 V, -40 C).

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

The range was checked with each divider driving a second tspcdiv2, and the chain decks run T1 to T5
as in the loop, with T3 driving the pfd (T3 now drives the fb buffer, see clkbuf) and T5 clocked by the reference through 100 ohm with
100 ps edges. The current excludes the drive of the T1 clock input, which comes from cml2cmos.
Because the sampled and precharged nodes are dynamic, the low end was checked down to 10 MHz at
ss (105 C), where the divider still counts correctly.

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
30 ps at the start of a pulse and 5 ps at its end. That lead sets the charge balance of the pump (see
doc/pump.md), so keep it when you resize the cell. The cell has 82 transistors at l = 0.13 um except
the two delay inverters.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Reset delay, later flop output to `rst` | 269 ps | 374 ps | 194 ps | diag_lock2.py, pump run folder (schematic) |
| Reset pulse (up and dn width at lock) | 281 to 284 ps | 394 to 396 ps | 208 to 213 ps | diag_lock2.py, pump run folder (schematic) |
| up minus dn at zero error, matched input edges | -0.1 ps | -0.1 ps | 0.0 ps | pfd_ph_*_+0_5556.cir (schematic) |
| up minus dn at zero error, fb with 50 ps edges | -14 ps | -14 ps | -14 ps | pfd_ph_*_+0_5556.cir (schematic) |
| Complement skew at vdd/2, upb against up and dnb against dn | -31 to -5 ps | -43 to -6 ps | -20 to -5 ps | openq.py, pump run folder (schematic) |
| up minus dn at +1 ns error | 995 ps | 998 ps | 993 ps | pfd_ph_*_+1000_5556.cir (schematic) |
| up minus dn at -2 ns error | -2017 ps | -2018 ps | -2015 ps | pfd_ph_*_-2000_5556.cir (schematic) |
| up and dn duty, fb 10 % slow | 48 % and 5 % | 43 % and 7 % | 47 % and 3 % | pfd_fq_*.cir (schematic) |
| up and dn duty, fb 10 % fast | 5 % and 50 % | 7 % and 43 % | 4 % and 48 % | pfd_fq_*.cir (schematic) |
| Supply current in lock | 60 uA | 56 uA | 65 uA | chain_tt.cir, chain_ss.cir, chain_ff.cir (schematic) |

The reset delay, reset pulse and complement skew rows were measured with the real pump and loop
filter as loads. The other rows were measured with 10 fF loads and the earlier output stage, and must be
repeated for the present cell.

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
| largest rise of ref_buf and fb in the ten-cycle twin run (loop bench) | 45.6, 46.1 | 62.3, 63.0 | 33.9, 34.2 |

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
phase error (see the loop document, Loop with the detector buffers). The scratch deck offset runs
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

The direct charge matches the twin runs' steady gap of the sign-off run (6.64, 9.55 and 4.89 fC)
within 1.1 fC, and the buffered one the gap of the loop bench with the buffers (-0.47, 0.04 and
-0.09 fC).

## vwin

The window detector contains two StrongARM comparators, both evaluating while clk90 is low and
resetting while it is high, so `lo` and `hi` change early in the low half and are stable at the next
rising edge, where the logic samples them. The high comparator has an NMOS input pair (vctrl against
vhi near 0.8 V) and is clocked by an inverted clk90. The low comparator has a PMOS input pair (vctrl
against vlo near 0.4 V), which keeps enough gate drive at that common mode at ss, and is clocked
through an always-on transmission gate with the inverter's delay. Each comparator output passes
through two equal minimum inverters into an SR latch (NOR for `hi`, NAND for `lo`), which holds the
result while the comparator resets. `lo` is high when vctrl is below vlo, and `hi` is high when vctrl
is above vhi. The input pairs are 1 um by 0.13 um and the tails 1 um. The cell has 50 transistors.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Correct and held decisions at 10 mV overdrive | 32 of 32 | 32 of 32 | 32 of 32 | vwin_res_*_10mV.cir (schematic) |
| Correct and held decisions at 1 mV overdrive | 32 of 32 | 32 of 32 | 32 of 32 | vwin_res_*_1mV.cir (schematic) |
| Decision delay after the clk90 falling edge, 1 mV | 0.64 ns | 0.96 ns | 0.44 ns | vwin_res_*_1mV.cir (schematic) |
| Kickback peak on 1 pF, vctrl at 0.40 V | +0.53 / -0.16 mV | +0.41 / -0.20 mV | +0.68 / -0.17 mV | vwin_kick_*_400mV.cir (schematic) |
| Kickback peak on 1 pF, vctrl at 0.60 V | +0.10 / -0.48 mV | +0.08 / -0.61 mV | +0.11 / -0.43 mV | vwin_kick_*_600mV.cir (schematic) |
| Kickback peak on 1 pF, vctrl at 0.80 V | +0.10 / -0.97 mV | +0.08 / -0.94 mV | +0.11 / -0.97 mV | vwin_kick_*_800mV.cir (schematic) |
| Average supply current | 3.3 uA | 3.1 uA | 3.6 uA | chain_tt.cir, chain_ss.cir, chain_ff.cir (schematic) |

The resolution bench steps vctrl each cycle through a sequence of signs around vlo and then around
vhi, so a comparator with memory or a systematic offset would miss. The decisions also hold with
vctrl at 0 V, 0.3 V, 0.6 V, 0.9 V and vdd (vwin_rail.py). In the kickback bench vctrl is 1 pF fed
through 100 Mohm, which is the worst case because the pump is a current source. The kickback returns
to zero when the comparators reset, so it leaves no net charge on the filter (under 0.001 mV a cycle).
Note that the random offset of the 1 um input pairs is not covered by these schematic runs and must
come from a mismatch run. The SR latches power up in an
arbitrary state, so `lo` and `hi` are valid only after the first falling edge of clk90.

## Design failures

| Block | Failure | Cause | Fix |
|---|---|---|---|
| vwin | `hi` stayed low with vctrl 10 mV above vhi at tt. | The NAND latch loaded the StrongARM outputs directly, and its input capacitance depended on the state it held, so the comparator favoured its previous decision. | Two equal inverters were placed between each comparator and its latch, so the comparator sees the same load whatever the latch holds. |
| vwin | The kickback reached +1.86 mV at ff with vctrl at 0.4 V. | The PMOS input pair was 2 um wide. | The pair was reduced to 1 um. |
| vwin | The kickback at the reset edge reached -0.93 mV at ff. | The high comparator was clocked one inverter later than the low one, so their opposite kicks did not overlap. | The low comparator is clocked through an always-on transmission gate that matches the inverter delay, which brought the worst peak to 0.97 mV at the evaluation edge. |
| pfd | The reset delay was 242 ps at ff and 465 ps at ss. | The delay inverters had l = 0.4 um, which gave more delay than the 150 ps needed at ff and widened every pump pulse. | The delay inverters were shortened to l = 0.25 um (170 ps at ff, 326 ps at ss). |
| pfd | `upb` lagged `up` by up to 48 ps at ss. | The single inverter in front of the transmission gate was too small to match the two-inverter path. | The inverter was widened to 1.5 um PMOS and 0.75 um NMOS, which left at most 7.6 ps at ss. |
| pfd | The closed loop settled with fb 55 ps behind ref at tt, beyond the 50 ps lock limit. | The output inverters were sized for 10 fF but drove about 60 fF of pump switch gate, and `upb` and `dnb` fell over 200 ps from one inverter on the slow flop output. The pump switches turn over far from mid-rail, so the slow complements gave 13 fC of net down charge a cycle. | Each flop output is split by a pass gate and an inverter into two equal two-stage tapers ending at 8 um PMOS. The static error is now -3.3 ps at tt and ss and -4.4 ps at ff. |
| clkbuf | In the ss ten-cycle twin run of the sign-off run fb took 173 to 183 ps from 20 to 80 % of vdd against ref's 60 ps, and the twin runs carried 6.6, 9.6 and 4.9 fC a cycle at tt, ss and ff that their phase error did not ask for, about -40, -70 and -24 ps of static phase error at each corner's pump current. | T3's 1u/0.5u output inverter drove the pfd, T4 and 10 fF directly. The pfd's input inverters turn the slow fb edge later than the reference's, so the detector saw a lagging fb at zero error (+9.37 fC a cycle at ss in the scratch deck offset). The settling run and the pump bench drove fb from a tanh source through 200 ohm and could not see it. | A buffer (clkbuf) after T3 and its twin on the reference, each with the pfd, one TSPC clock input and 10 fF as its load. The pump bench and the settling run drive fb_div through a copy of T3's output stage. The open-loop charge at zero error is now within 0.43 fC at every corner. |
| pfd bench | The run at exactly +2.000 ns of error stopped with "timestep too small" at an fb source edge. | This is a numerical failure of the fixture, and +1.999 ns and +2.001 ns run normally. | The run was repeated with a 1 ps maximum step, which gave 2267 ps up and 273 ps dn at tt. |
