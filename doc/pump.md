# Bias generator, charge pump and loop filter

The bias generator, the charge pump and the loop filter set the loop gain of nelquad. The bias current
is a fixed fraction of vdd over an rppd resistor, and the loop resistor is rppd too, so the product Icp R
moves with vdd and not with the resistor corner. The pump is cascoded and steers its currents between
vctrl and a dump node that a unity-gain follower holds at vctrl. The pump current is 163 uA, which
centres the loop bandwidth on the oscillator gain measured inside the window (see Loop gain over the
operating range).

Every figure below is from a schematic simulation (ngspice 45, kit models, no extraction, no mismatch
seeds) in the pump's scratch run folder. Each table names its deck. The corners are tt (1.2 V, 27 C),
ss (1.14 V, 105 C, wcs passives) and ff (1.26 V, -40 C, bcs passives).

## Bias generator (cells/bias.spice)

A 30-unit rppd ladder (w=1u l=5u units, 40 kohm, 30 uA) gives vlo at 11/30, vhold at 13/30 and vhi at
19/30 of vdd, and each tap has a 0.6 pF cmim decoupling capacitor against comparator kickback. The
window vlo to vhi is 0.44 to 0.76 V at tt, 0.418 to 0.722 V at ss and 0.462 to 0.798 V at ff, and
vhold lies a quarter into it. The first ladder had 15 units with the taps at 5/15, 6/15 and 10/15
(0.40, 0.48 and 0.80 V at tt). A second
15-unit divider (w=1u l=20u units) gives the set point at 7/15 of vdd. It is kept apart from the tap
ladder because the hold switch loads vhold while C1 charges, and a shared ladder would pass that load
into the bias current.

An NMOS-input amplifier (pair w=4u l=0.5u, PMOS mirror w=0.5u l=0.5u, 10 uA tail from vbn) drives a PMOS
pass device (w=5u l=0.5u) that forces the set point across the set resistor (rppd w=2u, 85 um long,
11.1 kohm), so 50 uA flows at tt. A 2.4 pF cmim from the pass gate to vdd makes that gate the dominant
pole. A twice-wider PMOS copy feeds the vbn reference (sg13_lv_nmos w=5u l=0.5u, diode), and an NMOS
copy of vbn feeds the vbp reference (sg13_lv_pmos w=10u l=0.5u, diode).

With no current the amplifier tail is off, so the cell has a second stable state at zero. The start-up
leg (a weak PMOS w=0.15u l=10u into an NMOS sensing vbn) pulls the pass gate low until vbn rises past
its threshold, and then releases it.

| Figure (tb_bias_dc.cir, schematic) | tt | ss | ff |
|---|---|---|---|
| vbn reference current (uA) | 98.6 | 83.3 | 116.6 |
| vbp reference current (uA) | 97.6 | 80.1 | 119.5 |
| vbn (V) | 0.516 | 0.537 | 0.492 |
| vbp (V) | 0.485 | 0.419 | 0.567 |
| vlo, vhold, vhi (V), 15-unit ladder | 0.400, 0.480, 0.800 | 0.380, 0.456, 0.760 | 0.420, 0.504, 0.840 |
| vlo, vhold, vhi (V), 30-unit ladder (scratch deck bias_dc, operating point) | 0.440, 0.520, 0.760 | 0.418, 0.494, 0.722 | 0.462, 0.546, 0.798 |
| cell supply current (uA) | 300 | 251 | 359 |

The reference current follows 7/15 vdd over the set resistor, so it moves by -16 % at ss and +18 % at
ff. The vbp copy adds a further -3 % at ss and +3 % at ff, because its drain (vbp) sits up to 0.12 V
away from the vbn diode's drain voltage.

Start-up was checked with the supply stepped to its full value in 1 ns, and ramped from 0 V over 1 us
and over 20 us, with 2 pF on vbn for the tails across the chip (tb_bias_tran.cir, schematic). Every
case starts. After the 1 ns step, vbn is within 1 % of its final value at 50 ns (tt), 135 ns (ss) and
30 ns (ff). On the ramps it tracks the supply. A 5 uA step into the set node gives a monotonic response
with no overshoot at any corner (tb_bias_step.cir, schematic).

## Charge pump (cells/cp.spice)

### Current sources

The kit's reference densities leave the PMOS source far from saturation at the top of the window. A
PMOS at the vbp density (10 uA/um, l=0.5u) gives only 70 % of its current at 0.25 V, while at ss with
vctrl at 0.85 V only 0.29 V is left for source, cascode and switch. The pump therefore runs its sources
at about 0.12 to 0.15 V and copies them from local references that are cascoded to the same drain
voltage, so the ratio holds even where the sources are close to triode.

| Device | Size | Current at tt |
|---|---|---|
| vbp copy into the NMOS local reference | pmos w=2.35u l=0.5u | 25 uA |
| NMOS local reference, its cascode | nmos w=10u l=0.5u ng=4, w=10u l=1u ng=4 | 25 uA |
| NMOS copy into the PMOS local reference | the same pair of sizes | 25 uA |
| PMOS local reference, its cascode | pmos w=20u l=0.5u ng=4, w=20u l=0.4u ng=4 | 25 uA |
| down sink, its cascode | nmos w=65u l=0.5u ng=26, w=65u l=1u ng=26 | 163 uA |
| up source, its cascode | pmos w=130u l=0.5u ng=26, w=130u l=0.4u ng=26 | 163 uA |
| NMOS and PMOS cascode bias | replica diode over rppd (w=1u, l=22u and 24u) | 25 uA each |

Every mirror uses the same finger (2.5 um NMOS, 5 um PMOS), so that edge effects cancel. The first
pump had 32 output fingers (200 uA). The outputs now have 26, so the pump current moved without
changing any device's current density or drain voltage. The cascode
gates come from replica diodes whose sources sit on an rppd resistor, so the source drain voltages are
a fixed fraction of vdd as well.

### Switches, enable and hold

PMOS switches (w=24u l=0.13u ng=6) steer the up source and NMOS switches (w=8u l=0.13u ng=2) steer the
down sink, each between vctrl and the dump node. up = 1 sources current into vctrl and dn = 1 sinks it.

The pump is on when en is high and hold is low. Otherwise both output cascode gates are cut from their
bias by transmission gates and pulled to their off rail, while the local references keep running so
that the pump restarts without a settling transient. With en low and 1 ns up pulses applied, the pump
moves 6.8 fC in 40 ns against 1085 fC when enabled (tb_enhold.cir, tt, schematic). Hold high closes a
transmission gate (nmos w=4u, pmos w=8u, l=0.13u) from vhold to vctrl.

### Bootstrap follower

The follower holds the dump node at vctrl so that the cascode drains don't jump when the switches flip.
Its input covers 0.35 to 0.85 V with two input halves whose outputs share one high-impedance node: an
NMOS pair (w=2u l=0.5u, 20 uA tail from vbn) with a PMOS mirror (w=4u l=0.5u) and a PMOS pair (w=16u
l=0.5u, 20 uA tail from vbp) with an NMOS mirror (w=1u l=2u). The output stage is a PMOS (w=40u l=0.5u)
against a 100 uA sink from vbn, with 0.34 pF and 1 kohm of Miller compensation and 0.6 pF on the dump
node. The output can source several hundred microamperes but sink only 100 uA, so a dn pulse much longer
than a nanosecond lets the dump node rise. In lock the follower carries only the up and down mismatch.

### Measured figures

The tables in this section up to the static phase error are from the first pump (200 uA, 32 output
fingers). The figures of the present pump are in the pump bench's table below.

Icp is measured with the real bias cell, vctrl held by a source, one switch pair on at a time
(tb_icp.cir, schematic). Mismatch is (up - down) over their mean. icp_r_v is the mean of up and down
times the loop resistor measured at the same corner (9.00, 10.04 and 8.03 kohm).

| vctrl (V) | tt up, down (uA) | ss up, down (uA) | ff up, down (uA) |
|---|---|---|---|
| 0.35 | 199.6, 196.0 | 162.9, 158.9 | 247.9, 243.6 |
| 0.60 | 199.4, 197.6 | 162.6, 160.8 | 247.7, 245.4 |
| 0.85 | 197.9, 197.9 | 160.2, 161.1 | 246.6, 245.8 |
| largest mismatch | 1.8 % | 2.5 % | 1.7 % |
| icp_r_v at 0.6 V (V) | 1.786 | 1.624 | 1.980 |

Scaled with vdd alone, icp_r_v would be 1.697 V at ss and 1.875 V at ff. It is 4.3 % lower at ss and
5.6 % higher at ff, mostly from the vbp copy in the bias cell and the vbp copy in the pump.

The follower's offset (dump minus vctrl, both currents on the dump node) is from the same deck.

| vctrl (V) | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| 0.35 | 1.9 | -0.7 | 8.1 |
| 0.60 | 0.7 | -0.4 | 2.3 |
| 0.85 | -0.7 | -2.3 | 0.8 |

With equal up and dn pulses from ideal sources (50 ps edges, 180 MHz), the real loop filter and the
real bias cell, the net charge per cycle is averaged over six cycles (tb_cp_tran.cir, schematic). A
pulse of 200 ps carries 40 fC at tt.

| vctrl (V) | tt, 150/200/250 ps (fC) | ss (fC) | ff (fC) |
|---|---|---|---|
| 0.35 | 0.18, 0.68, 0.99 | 0.06, 0.63, 0.97 | 0.72, 1.24, 1.59 |
| 0.60 | 0.37, 0.68, 0.84 | 0.14, 0.45, 0.63 | 0.81, 1.13, 1.34 |
| 0.85 | 1.41, 1.41, 1.43 | 0.63, 0.53, 0.47 | 2.10, 2.19, 2.29 |

The worst case, 2.3 fC at ff, is the charge of 9 ps of pump current (0.4 uA on average). The dump node stays within 30 mV of
vctrl through every switching edge.

### Static phase error in lock

The switch pairs turn over away from mid-rail. Both NMOS switches are off while dn and dnb cross
near vdd/2, so the down current leaves the dump side when dnb falls through about 0.95 V and leaves
vctrl when dn falls through the same level. The PMOS pair turns over near 0.4 V. The charge per cycle
therefore depends on the shape of the four pfd edges as much as on their mid-rail widths, and the pfd
drives every switch gate through its own two-stage taper ending in an 8u/4u inverter.

The loop settles where the net pump charge per cycle is zero. With the fitted oscillator at 322 MHz/V,
vctrl near 0.69 V and both inputs with about 100 ps edges (diag_lock2.py, 120 ns from a start near the
settled value, schematic), the static phase error is:

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase error, fb minus ref at vdd/2 (ps) | -3.3 | -3.3 | -4.4 |
| up, dn width in lock (ps) | 281, 284 | 394, 396 | 208, 213 |

With the loop open and the error held at zero, the net charge is 0.9 fC (tt), 0.7 fC (ss) and 1.1 fC
(ff) at 0.69 V, and 0.9 fC and 2.3 fC at 0.40 and 0.85 V at tt (openq.py, schematic).

In the IP both detector inputs come through clkbuf with like edges (45, 62 and 33 ps from 20 to
80 % at tt, ss and ff). The ten-cycle twin runs then read a static phase error of +2.80, -0.27 and
+0.41 ps at each corner's own pump current (loop bench, see the loop document), where T3's slow
edge into the pfd had given about -40, -70 and -24 ps.

The pump draws 424 uA at tt with both currents on the dump node, which is Icp plus 226 uA. The bias cell
draws 300 uA. The pump holds 47 transistors and the bias cell 13.

### Hold

With the first ladder (vhold 0.48 V), closing hold from vctrl = 1.05 V moves vctrl to 0.637 V in
200 ns, 0.556 V in 1 us and 0.493 V in 3 us (tb_enhold.cir, tt, schematic). The loop filter's C1
discharges through R and the ladder's output resistance at vhold (about 7 kohm), a time constant near 0.9 us, and vhold itself is pulled 13 mV high
at 3 us. vbn moves by less than 0.3 mV during this. A band search that starts right after a lost lock
should allow for this settling. The 30-unit ladder's resistance at vhold is 2 % above the first
ladder's, but the hold run was not repeated with it.

## Loop filter (cells/lf.spice)

R is two rppd pieces in series (w=2u l=34.55u each), 9.00 kohm at tt. C1 is four cap_cmim plates of
96 x 96 um (36,900 um2, 55.4 pF at tt). C2 is one cap_cmim of 25.8 x 25.8 um (1.0 pF). 30 fF of wire is
placed on the node joining the plates. Measured with the same geometry (tb_pass.cir, schematic), R is
8.99, 10.03 and 8.02 kohm and C1 is 55.4, 60.9 and 49.8 pF at tt, ss and ff.

## Pump bench

The sign-off bench `pfdcp` keeps the pfd, pump, filter and bias as transistors, with both detector
input buffers (clkbuf), T4 and T5 as the top has them, so the detector sees the product's edges and
loads. It first fits the oscillator at the corner (two band runs, three wide fit runs and two runs
25 mV either side of the lock point, each the core with its tank buffers, without the dividers), so
the spur takes the gain measured at the lock point, and then runs three decks, which carry no serializer loads
and so no serializer bias. In the locked run the fitted divider drives a copy of T3's output stage
through 200 ohm, and that stage drives fb_div, the fb buffer's input. The reference enters at the
pad through 100 ohm with 100 ps edges and its own buffer. The pump runs clock one buffer input and
tie the other to ground through 100 ohm.

| Run | Length | Maximum step | Prints |
|---|---|---|---|
| locked, with the fitted oscillator and divider by 32 | 0.4 us | 100 ps, trtol 20 | spur_dbc |
| pump up, vctrl held at 0.6 V | 60 ns | 50 ps | icp_up_ua, icp_r_v |
| pump down, vctrl held at 0.6 V | 60 ns | 50 ps | icp_down_ua |

icp_mismatch_pct comes from both pump runs. The spur is taken from the vctrl ripple at 180 MHz over the
last 64 reference cycles. The locked run starts at the fitted lock point with fb on a reference edge, so
8 cycles are enough to settle it. In the former 0.8 us run at ss (run base_pfdcp_ss, schematic),
windows ending at 0.4, 0.5, 0.6 and 0.7 us give -61.083, -61.076, -61.077 and -61.078 dBc.

The ripple is integrated on the simulator's own time points. An earlier version resampled it at 64
points a cycle, which is coarser than the reset pulse, so the estimate moved by up to 0.4 dB with the
position of the window against the reference edges. With the integration on the simulator's points,
windows ending anywhere from 0.37 to 0.40 us give -61.320 to -61.336 dBc at ss (run
nelquad.sim.pfdcp at ss, schematic, which reports -61.332 dBc), so the stop time is free. The tables
below were made with the resampling version.

The maximum step of the locked run was checked at ss against 10 ps (scratch decks t10_04, c20_04, c40_04
and c50_04, 0.4 us each, and chk_20_08 with the former 0.8 us and 20 ps, schematic).

| Maximum step | Stop | spur_dbc | CPU (s) |
|---|---|---|---|
| 10 ps | 0.4 us | -60.947 | 191 |
| 20 ps | 0.4 us | -60.933 | 118 |
| 40 ps | 0.4 us | -60.941 | 111 |
| 50 ps | 0.4 us | -60.914 | 92 |
| 20 ps | 0.8 us | -60.931 | 199 |

The CPU times are from runs made two at a time on a loaded machine (20 and 50 ps side by side, 10 and
40 ps side by side, and the 0.8 us run beside a second 50 ps run that took 84 s). The 50 ps run
stays within 0.04 dB of the 10 ps run.

The locked run now takes a 100 ps step with trtol 20. The reference is the locked run of the
clean-clone run of `.ci/run` started at 13:59 on 21 December 2026 (50 ps, default trtol), and each
candidate is its deck with the step or trtol changed (scratch folder pfd, schematic). The spur is
read with the bench's gain at each corner.

| Corner, setting | Points | spur_dbc | Ripple at 180 MHz (uV) |
|---|---|---|---|
| tt, 50 ps (reference) | 14,234 | -63.911 | 762.4 |
| tt, 100 ps | 11,333 | -63.982 | 756.2 |
| tt, 50 ps, trtol 20 | 11,418 | -63.714 | 779.9 |
| tt, 100 ps, trtol 20 (used) | 8,380 | -63.758 | 776.0 |
| ss, 50 ps (reference) | 13,398 | -63.004 | 976.0 |
| ss, 100 ps, trtol 20 (used) | 8,015 | -62.652 | 1016.4 |
| ff, 50 ps (reference) | 14,721 | -63.946 | 629.6 |
| ff, 100 ps, trtol 20 (used) | 8,863 | -63.996 | 626.1 |

At 50 ps the quiet 3.6 ns of a cycle take 72 points, and at 100 ps 36, and trtol 20 thins the
points at the edges. The setting used saves 40 % of the points and moves the spur by at most 0.35 dB
(ss, toward the limit), against the 21 dB between the spur and its limit. The whole bench at tt
(`signoff sim signoff/nelquad.toml pfdcp --corner tt`, schematic) reads spur_dbc -63.745 against
-63.898 dBc in the clean-clone run, with the pump figures unchanged, in 268 CPU seconds against 320
(the locked run 93 against 137 s). The tt locked deck run side by side with the former setting
(scratch folder pair) took 98.2 against 140.9 CPU seconds, 30 % less for 41 % fewer points.

### CPU time

The table gives the bench's figures and CPU time, fits included, from `signoff sim` at each corner
(runs base_pfdcp_<corner> with the former 0.8 us locked run at 20 ps and new_pfdcp_<corner>, schematic).
The pump runs are unchanged, so icp_r_v and icp_mismatch_pct are the same in both.

| Corner | spur_dbc, former and new | icp_r_v (V) | icp_mismatch_pct | CPU, former and new (s) |
|---|---|---|---|---|
| tt | -63.866, -63.892 | 1.787 | 0.87 | 490, 342 |
| ss | -60.931, -60.914 | 1.624 | 1.12 | 448, 292 |
| ff | -65.840, -65.816 | 1.981 | 0.93 | 607, 384 |

The bench first fitted the whole clock generator, as the loop bench does, for the lock point, the gain
and an anchor fb edge. The pump bench needs only the gain and the lock point, so it now fits the core
alone at 100 steps a cycle over 4.5 ns. At tt that read 5.6742, 5.7434 and 5.7994 GHz at 0.40, 0.60 and
0.80 V against 5.6721, 5.7414 and 5.7979 GHz, the same band (7) and gain (295 MHz/V), the lock point at
0.655 against 0.661 V, and spur_dbc -60.964 against -60.929 dBc, in 169 CPU seconds against 312 (runs
lev_pfdcp_tt2 and lev_pfdcp_tt, schematic, with the locked and pump runs also free of the serializer's
bias cell in both).

### Pump at 156 uA

The pump bench with the 156 uA pump and the 30-unit ladder (`make bench BLOCK=pfdcp`, one corner at
a time, schematic) gives the figures below. At tt the bench ran with NQ_JOBS=1 beside a scratch
settling run, and at ss and ff with NQ_JOBS=2 alone.

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc, 200 uA pump (table above) | -63.892 | -60.914 | -65.816 |
| spur_dbc | -63.178 | -62.156 | -64.564 |
| icp_up_ua, icp_down_ua | 155.84, 154.53 | 127.14, 125.81 | 193.56, 191.81 |
| icp_r_v (V) | 1.3966 | 1.2700 | 1.5480 |
| icp_mismatch_pct | 0.84 | 1.05 | 0.91 |
| CPU (s) | 448 | 466 | 518 |

### Pump at 163 uA

`signoff sim signoff/nelquad.toml pfdcp --corner tt` with 26 output fingers and the drain-switched
enables (schematic) reads spur_dbc -63.78 dBc, icp_up_ua 162.06 and icp_down_ua 160.72 uA,
icp_r_v 1.4525 V and icp_mismatch_pct 0.83, in 294 CPU seconds. ss and ff were not run on their own.

### Pump with the detector buffers

The table compares the pump bench in the clean-clone run of `.ci/run` started at 09:02 on 21 December
2026 (before, fb from a tanh source through 200 ohm straight into the pfd, gain from the wide fit)
with the clean-clone run started at 13:59 the same day (after, both detector inputs through their
buffers, gain from the close runs). Both are schematic.

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| spur_dbc | -60.93, -63.90 | -63.29, -63.02 | -65.20, -63.93 |
| gain at the lock point, after (MHz/V) | 301 | 261 | 363 |
| icp_up_ua, icp_down_ua (after) | 168.28, 166.86 | 137.28, 135.82 | 209.02, 207.12 |
| icp_r_v (V) | 1.508, 1.508 | 1.371, 1.371 | 1.672, 1.672 |
| icp_mismatch_pct (after) | 0.85 | 1.07 | 0.91 |
| CPU, whole bench (s) | 231, 320 | 227, 302 | 234, 322 |

The pump currents do not change, since the pump runs hold vctrl with a source. The spur stays more
than 21 dB inside its limit at every corner. At ff it rises by 1.3 dB, about what a gain 14 % above
the wide fit's gives (1.1 dB). The locked run holds 38 more devices and took 14,225
points against 13,456 at tt (scratch decks cpucmp from the bench's own deck functions, schematic),
and 132 CPU seconds against 102 s, which were not run at the same moment. The two close runs add
about 50 CPU seconds a corner.

## Loop gain over the operating range

The bandwidth rows of the specification hold at every corner and are judged at the lowest and the
highest local oscillator gain (KVCO) inside the vctrl window, on every band that can lock a target from
5.62 to 5.90 GHz. Three things spread the loop gain Icp R KVCO / N over that range:

- KVCO peaks near the middle of the window, where both varactor slices move, and falls toward both
  ends (at tt on the fastest candidate band, 272 MHz/V at 0.40 V, 419 MHz/V at 0.56 V and 280 MHz/V at
  0.80 V). The peak moves down at ss and up at ff.
- KVCO grows roughly as the cube of the frequency, so the bands for 5.90 GHz run about 16 % above
  those for 5.62 GHz.
- Icp R follows vdd and a further -4 % at ss and +6 % at ff (see Targets not met).

KVCO was measured on the loaded core (core, tank buffers, D1, D3 and the serializer loads, schematic)
with vctrl ramped from 0.32 to 0.90 V and back over 18 ns each way after 2 ns at 0.32 V (scratch decks
ramp_b<band> at each corner, reltol 1e-3, 100 steps a VCO cycle). The local gain is the slope of a
quadratic through the cycle frequencies within 40 mV, averaged over the two directions, which differ
by up to 8 % because slice B's 20 kohm gate bias lags the ramp. Two bands were run at each corner
(tt 4 and 9, ss 2 and 7, ff 6 and 11, 122 to 190 CPU seconds each) and the bands between and beside
them were interpolated, with KVCO scaled as the cube of the frequency. A band counts when its
frequency inside the window reaches into 5.62 to 5.90 GHz. The bandwidth and peaking come from the
third-order loop with the corner's R, C1 and C2 (see Loop filter) and icp_r_v from the pump bench. This
is a design estimate, not the model bench's figure.

| Corner | Window (V) | Candidate bands | KVCO, lowest and highest (MHz/V) |
|---|---|---|---|
| tt | 0.40 to 0.80 (first ladder) | 3 to 9 | 226, 434 |
| ss | 0.38 to 0.76 (first ladder) | 1 to 7 | 205, 426 |
| ff | 0.42 to 0.84 (first ladder) | 5 to 12 | 198, 429 |
| tt | 0.440 to 0.760 | 4 to 9 | 260, 421 |
| ss | 0.418 to 0.722 | 2 to 7 | 270, 413 |
| ff | 0.462 to 0.798 | 6 to 12 | 248, 418 |

Each attempt below is judged over tt, ss and ff together (estimates from the scratch runs above).

| Attempt | Bandwidth (MHz), tt, ss, ff | Largest peaking (dB) | Result |
|---|---|---|---|
| 1. First loop: 200 uA, window 1/3 to 2/3 of vdd | 2.56 to 5.06, 2.11 to 4.56, 2.50 to 5.47 | 1.15 | misses 4.5 MHz at tt, ss and ff |
| 2. Pump current alone, 156 uA | 2.02 to 3.86, 1.66 to 3.47, 2.00 to 4.20 | 1.39 | misses 2.0 MHz at ss |
| 3. Pump current alone, with Icp R following vdd only (best scale, 0.90 of 200 uA) | 2.31 to 4.50, 1.98 to 4.26, 2.16 to 4.61 | 1.30 | the spread (2.33 to 1 between the extremes) is wider than the rows allow (2.25 to 1) at any current |
| 4. Window 11/30 to 19/30 of vdd alone, 200 uA | 2.93 to 4.89, 2.78 to 4.40, 3.10 to 5.32 | 0.97 | misses 4.5 MHz at tt and ff |
| 5. Window 11/30 to 19/30 of vdd and 156 uA (taken) | 2.30 to 3.74, 2.16 to 3.35, 2.45 to 4.08 | 1.17 | met, with 8 % to spare at the low end (ss) and 9 % at the high end (ff) |
| 5, with icp_r_v from the pump bench of the present pump (1.3966, 1.2700 and 1.5480 V) | 2.30 to 3.75, 2.17 to 3.36, 2.46 to 4.10 | 1.17 | met, as above |
| 6. Attempt 5 judged by the model bench on the core with 36 tail units | 2.07 to 3.35, 1.85 to 3.17, 2.01 to 3.70 | 1.38 | misses 2.0 MHz at ss |
| 7. Window 11/30 to 19/30 of vdd and 181 uA (29 output fingers), model bench | 2.39 to 3.91, 2.14 to 3.72, 2.29 to 4.31 | 1.24 | met, but with C2 alone on vctrl (see below) |
| 8. The same with the vctrl load of the core, pump and comparators (about 0.64 pF) added to C2, 181 uA, third-order loop | 2.50 to 4.18, 2.24 to 3.96, 2.38 to 4.61 | 1.30 | misses 4.5 MHz at ff |
| 9. Window 11/30 to 19/30 of vdd, 169 uA (27 output fingers), vctrl load included, model bench | 2.34 to 3.89, 2.09 to 3.67, 2.24 to 4.31 | 1.38 | met, with 4.5 % to spare at the low end (ss) and 4.3 % at the high end (ff) |
| 9, with the comparators' 5 mV allowance and the drain-switched enables, model bench | 2.36 to 4.33, 2.19 to 3.89, 2.36 to 4.48 | 1.34 | met, with 0.5 % to spare at the high end (ff) |
| 10. 163 uA (26 output fingers, taken), model bench | 2.27 to 4.16, 2.11 to 3.73, 2.28 to 4.30 | 1.37 | met, with 5.4 % to spare at the low end (ss) and 4.4 % at the high end (ff) |

Attempts 6, 7 and 9 are the model bench's own figures (`signoff sim signoff/nelquad.toml model --corner
C` at tt, ss and ff, schematic, model). With the core's tails raised from 30 to 36 units, the top of
the window at ss falls to about 230 MHz/V (237 MHz/V at 0.722 V on band 7 in a ramp run), below the 270
MHz/V of the scratch estimate, so attempt 5 missed the low end at ss. The spread over all three
corners is 2.0 to 1, inside the 2.25 to 1 that the rows allow, so a pump current centred on it holds
both rows. The third-order loop predicted the 181 uA figures from the 156 uA fits within 0.02 MHz.
The loop bench then showed the model correcting a phase step about 10 % faster than the transistors,
because vctrl carries about 0.64 pF of varactor, switch and comparator load beside the filter's 1 pF
(doc/loop_model.md). With that load in C2 the third pole moves down and the high end rises, so the
pump was re-centred at 169 uA (attempt 9, runs model169 at tt, ss and ff). The drain-switched
enables (bias note) raised the highest KVCO by 3 to 4 % at every corner, and the comparators'
allowance widens the window by 5 mV at each end, so the pump was re-centred again at 163 uA
(attempt 10, `signoff sim signoff/nelquad.toml model` at tt, ss and ff on the present cells).

Attempts 1 to 4 scale icp_r_v of the first pump (1.786, 1.624 and 1.980 V) with the current. At the
lock points of the loop bench (321, 279 and 337 MHz/V) the present loop gives 2.83, 2.24 and 3.30 MHz.

The narrower window trims the low-gain ends of the varactor curve. It must still be wider than a
band step, or vwin stepping would hunt between two bands. From the same scratch data, after a band
step out of the window at either edge vctrl lands at least 130 mV (tt), 95 mV (ss) and 170 mV (ff)
inside the far edge, and adjacent bands overlap by at least 70 %, 47 % and 107 % of a step inside the
window. A flatter varactor curve would have kept the wider window, but it needs a second slice bias
or a level shift of slice A's source and drain, which was not tried.

## Targets not met

| Target | Result | Reason |
|---|---|---|
| Icp within 10 % of its typical value at every corner | first pump, 200 uA at tt: 161 uA at ss (-19 %), 246 uA at ff (+23 %) | The current follows vdd over rppd by design, so it carries the rppd corner (+-10 %) and the supply (+-5 %). icp_r_v, which sets the loop, stays within 6 % of its vdd scaling. |
| Icp R moving only with vdd | -4.3 % at ss, +5.6 % at ff beyond the vdd scaling (first pump) | Drain-voltage error of the vbp copies. A long-channel mirror for vbp was tried and gave the same spread for 25 uA more, so it was dropped. The bandwidth estimate of the present loop carries this spread and keeps 8 % and 9 % to its limits. |

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Loop bandwidth of the first loop 2.1 to 5.5 MHz over the bands and the window at tt, ss and ff (estimate), where the rows allow 2.0 to 4.5 MHz | KVCO at the lock points ran 20 to 30 % above the plan's 270 MHz/V, it peaks in the middle of the window and falls by a third toward both ends, and the bands for 5.90 GHz run 16 % above those for 5.62 GHz | 169 uA pump and a window of 11/30 to 19/30 of vdd, with the vctrl load counted in C2 (see Loop gain over the operating range) |
| bandwidth_high at ff read 4.479 MHz, 0.5 % inside its limit, after the drain-switched enables (model bench) | the enables raised the highest KVCO by 3 to 4 % at every corner | 163 uA pump (26 output fingers), 4.30 MHz |
| First cut: up current fell from 201 to 189 uA across the window (tt) | Sources at the vbp density (10 uA/um) need 0.35 V to saturate and ran at 0.09 V | Local references cascoded to the source drain voltage, and sources at 1.25 uA/um (PMOS) and 2.5 uA/um (NMOS) |
| Down current 267 uA where 200 was meant | A single 2.5 um reference against 10 um fingers, with a narrow-width shift near triode | One finger size in every mirror |
| Up and down 6 % apart at ss, vctrl 0.85 V | Cascode DIBL moved the source drains, and the PMOS switch dropped 57 mV | Wider, lower-density sources, l=1u NMOS cascodes, PMOS switches widened to 24 um |
| Dump node 0.12 to 0.36 V below vctrl with the up switch on vctrl | Follower output PMOS (10 um) could not source the sink current | Output PMOS widened to 40 um |
| 5.9 fC net charge per cycle at vctrl 0.85 V, dump 20 mV off | The PMOS mirror of the NMOS input half was dense enough to push the input pair out of saturation at the top of the window | 4 um mirror, 2 um input pair, l=2u NMOS mirror in the PMOS half |
| vbn rose 33 mV (6.5 %) when hold closed from a high vctrl | The set point shared the tap ladder, and the hold switch loads vhold | Separate divider for the set point, vbn now moves less than 0.3 mV |
| Static phase error of +55 ps in the closed loop at tt, where 50 ps is the lock limit | The pfd output inverters (2u/1u) were sized for 10 fF and drove about 60 fF of PMOS switch gate. upb and dnb came from a single inverter on the slow flop output and fell over 200 ps, so the dump NMOS cut off early in the dnb fall and the vctrl PMOS opened late in the upb fall. Net down charge was 13 fC a cycle at zero error (up 48 fC and dn 62 fC for equal 288 ps widths). | The pfd splits each flop output through a pass gate and an inverter into two equal tapers (3u/1.5u, then 8u/4u). The error is now -3.3 ps (tt, ss) and -4.4 ps (ff), with the pump unchanged |
