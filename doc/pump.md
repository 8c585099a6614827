# Bias generator, charge pump and loop filter

The bias generator, the charge pump and the loop filter set the loop gain of nelquad. The bias current
is a fixed fraction of vdd over an rppd resistor, and the loop resistor is rppd too, so the product Icp R
moves with vdd and not with the resistor corner. The pump is cascoded and steers its currents between
vctrl and a dump node that a unity-gain follower holds at vctrl. The pump current is 163 uA, which
centres the loop bandwidth on the oscillator gain measured inside the window (see Loop gain over the
operating range).

The bias cell, the pump and the filter have no layout and are simulated from their schematics. The
figures of the pump bench, the model bench and the loop bench are from the clean-clone run of `.ci/run`
started at 06:17 on 22 December 2026, in which every bench that holds the quadrature core simulated its
drawn layout's extraction, unless a table names an earlier run. The other figures come from scratch
decks (ngspice 45, kit models, no mismatch seeds), named with each table. Those of the bias cell, pump
and filter hold no quadrature core, and the few that do say so. The corners are tt (1.2 V, 27 C), ss
(1.14 V, 105 C, wcs passives) and ff (1.26 V, -40 C, bcs passives).

## Bias generator (cells/bias.spice)

A 30-unit rppd ladder (w=1u l=5u units, 40 kohm, 30 uA) gives vlo at 11/30, vhold at 13/30 and vhi at
19/30 of vdd, and each tap has a 0.6 pF cmim decoupling capacitor against comparator kickback. The
window vlo to vhi is 0.44 to 0.76 V at tt, 0.418 to 0.722 V at ss and 0.462 to 0.798 V at ff, and
vhold lies a quarter into it, as the model bench read them in the clean-clone run started at 06:17.
The first ladder had 15 units with the taps at 5/15, 6/15 and 10/15 (0.40, 0.48 and 0.80 V at tt). A
second 15-unit divider (w=1u l=20u units) gives the set point at 7/15 of vdd. It is kept apart from
the tap ladder because the hold switch loads vhold while C1 charges, and a shared ladder would pass
that load into the bias current.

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
| vlo, vhold, vhi (V) (scratch deck bias_dc, operating point) | 0.440, 0.520, 0.760 | 0.418, 0.494, 0.722 | 0.462, 0.546, 0.798 |
| cell supply current (uA) | 300 | 251 | 359 |

The modes bench's operating point in the clean-clone run started at 06:17 reads the same vbn (0.5156,
0.5371 and 0.4919 V) and vbp (0.4846, 0.4194 and 0.5666 V). The reference current follows 7/15 vdd over
the set resistor, so it moves by -16 % at ss and +18 % at ff. The vbp copy adds a further -3 % at ss and
+3 % at ff, because its drain (vbp) sits up to 0.12 V away from the vbn diode's drain voltage.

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
5.6 % higher at ff, mostly from the vbp copy in the bias cell and the vbp copy in the pump. The present
pump keeps the same spread (Targets not met).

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

The worst case, 2.3 fC at ff, is the charge of 9 ps of pump current (0.4 uA on average). The dump
node stays within 30 mV of vctrl through every switching edge.

### Static phase error in lock

The switch pairs turn over away from mid-rail. Both NMOS switches are off while dn and dnb cross
near vdd/2, so the down current leaves the dump side when dnb falls through about 0.95 V and leaves
vctrl when dn falls through the same level. The PMOS pair turns over near 0.4 V. The charge per cycle
therefore depends on the shape of the four pfd edges as much as on their mid-rail widths, and the pfd
drives every switch gate through its own two-stage taper ending in an 8u/4u inverter. With the loop
open and the error held at zero, the first pump's net charge was 0.9 fC (tt), 0.7 fC (ss) and 1.1 fC
(ff) at 0.69 V, and 0.9 fC and 2.3 fC at 0.40 and 0.85 V at tt (openq.py, schematic).

The loop settles where the net pump charge per cycle is zero. In the IP both detector inputs come
through clkbuf with like edges, and the ten-cycle twin run of the loop bench reads the static phase
error at each corner's own pump current (Closed loop, Results). The table is from the loop bench in
the clean-clone run started at 06:17, on the extracted core.

| Figure (ten-cycle twin run) | tt | ss | ff |
|---|---|---|---|
| lock band, settled vctrl (V) | 6, 0.5806 | 3, 0.4627 | 9, 0.6568 |
| static phase error (ps) | +5.4 | +3.5 | +0.1 |
| steady charge gap (fC a cycle) | -0.87 | -0.46 | -0.03 |
| rise of ref_buf and fb at the detector, 20 to 80 % (ps) | 46, 46 | 62, 63 | 34, 34 |

The first pump drew 424 uA at tt with both currents on the dump node, which is Icp plus 226 uA. The
bias cell draws 300 uA. The pump holds 47 transistors and the bias cell 13.

### Hold

With the first ladder (vhold 0.48 V), closing hold from vctrl = 1.05 V moves vctrl to 0.637 V in
200 ns, 0.556 V in 1 us and 0.493 V in 3 us (tb_enhold.cir, tt, schematic). The loop filter's C1
discharges through R and the ladder's output resistance at vhold (about 7 kohm), a time constant near
0.9 us, and vhold itself is pulled 13 mV high at 3 us. vbn moves by less than 0.3 mV during this. A band
search that starts right after a lost lock should allow for this settling. The 30-unit ladder's
resistance at vhold is 2 % above the first ladder's, but the hold run was not repeated with it. The
model bench's hold deck reads a time constant of 1134, 1444 and 891 ns at tt, ss and ff with the
30-unit ladder (clean-clone run started at 06:17).

## Loop filter (cells/lf.spice)

R is two rppd pieces in series (w=2u l=34.55u each), 9.00 kohm at tt. C1 is four cap_cmim plates of
96 x 96 um (36,900 um2, 55.4 pF at tt). C2 is one cap_cmim of 25.8 x 25.8 um (1.0 pF). 30 fF of wire is
placed on the node joining the plates. The model bench measures them at each corner (clean-clone run
started at 06:17).

| Figure | tt | ss | ff |
|---|---|---|---|
| R (kohm) | 9.00 | 10.04 | 8.03 |
| C1 (pF) | 55.38 | 60.93 | 49.84 |
| C2 (pF) | 1.011 | 1.111 | 0.911 |
| vctrl load of the core, pump and comparators (pF) | 0.823 | 0.792 | 0.859 |

The vctrl load is read on band 7 at 0.600, 0.570 and 0.630 V with the extracted core, and the model
counts it in C2 (Loop model, Block measurements).

## Pump bench

The sign-off bench `pfdcp` keeps the pfd, pump, filter and bias as transistors, with both detector
input buffers (clkbuf), T4 and T5 as the top has them, so the detector sees the product's edges and
loads. It first fits the oscillator at the corner in five runs of the extracted core with its tank
buffers, without the dividers. Bands 7 and 8 at 0.60 V pick the band, as in the loop bench. A pair of
runs 25 mV either side of a first guess (band 8's frequency, the band step and 300 MHz/V) gives a
straight line to the target, and a third run mirrors one of the pair about that line's lock point: the
nearer one where it lies at least 25 mV from it, the farther one otherwise. The quadratic through the
three runs gives the lock point and the gain there, so the spur takes the gain measured at the lock
point. The bench then runs three decks, which carry no serializer loads and so no serializer bias. In
the locked run the fitted divider drives a copy of T3's output stage through 200 ohm, and that stage
drives fb_div, the fb buffer's input. The reference enters at the pad through 100 ohm with 100 ps edges
and its own buffer. The pump runs clock one buffer input and tie the other to ground through 100 ohm.

| Run | Length | Maximum step | Prints |
|---|---|---|---|
| locked, with the fitted oscillator and divider by 32 | 0.4 us | 200 ps, trtol 20 | spur_dbc |
| pump up, vctrl held at 0.6 V | 40 ns | 50 ps | icp_up_ua, icp_r_v |
| pump down, vctrl held at 0.6 V | 40 ns | 50 ps | icp_down_ua |

The pump currents are averaged from 20 to 40 ns, and icp_mismatch_pct comes from both pump runs. The
spur is taken from the vctrl ripple at 180 MHz over the last 64 reference cycles. The ripple is
integrated on the simulator's own time points, because the reset pulse is shorter than any practical
resampling grid. A version that resampled at 64 points a cycle moved the estimate by up to 0.4 dB with
the position of the window against the reference edges. The locked run starts at the fitted lock point
with fb on a reference edge, and its first 8 cycles are left out of the window. Its mean vctrl still
moves by about 12 mV over the first 150 ns at tt, so the window holds some of that settling.

The bench fits the core alone over 4.5 ns, not the whole clock generator as the loop bench does,
because it needs only the gain and the lock point. Its band runs and close runs take 50 steps a cycle.
At a fixed step h the trapezoidal rule reads an oscillator about (2 pi f h)^2 / 12 low, 7.6 MHz at 50
steps a cycle, and the bench undoes that on each reading. Its lock point therefore lies about 6 mV
below the loop bench's, whose runs at 100 steps read about 1.9 MHz low and are not corrected. In the
clean-clone run started at 06:17, with the former fit at 100 steps and without the correction, both
benches picked the same band at every corner, with lock points within 3 mV of each other and gains
within 2 MHz/V.

The run length and step were checked on the schematic core before the extraction entered the loop.
In a 0.8 us locked run at ss (run base_pfdcp_ss), windows ending at 0.4, 0.5, 0.6 and 0.7 us gave
-61.083 to -61.076 dBc. A 10 ps step read -60.947 dBc at ss against -60.914 dBc at 50 ps (scratch
decks t10_04 and c50_04). A 100 ps step with trtol 20 took 40 % fewer points than 50 ps with the
default trtol and moved the spur by at most 0.35 dB at tt, ss and ff (scratch folder pfd), which is
small against the 20 dB between the spur and its limit.

### Levers for the CPU budget

The settings are constants in `benches/pfdcp.py` and, for the fit, in `benches/oscillator.py`. Each
lever was measured on 22 and 23 December 2026 with the former deck or bench and the new one run side by
side on the same machine, extracted core, in the scratch folders named in the last column. The spur is
held to within 0.1 dB, half a percent of the 20 dB between it and its limit, and less than the 0.35 dB
that the step setting above was allowed.

| Run | Setting | Reason | Measured in |
|---|---|---|---|
| fit | a close pair about a first guess and a third run mirrored about the pair's lock point, in place of three wide runs and a close pair | The quadratic through the three close runs takes the place of the wide runs' curvature. At 100 steps a cycle the bench took 128 against 152 CPU seconds at tt, with the lock point at 0.5772 against 0.5773 V and the gain at 329 against 331 MHz/V. Mirroring the farther run every time put ss's third run 91 mV from the lock point and read the gain 2 % low (327 against 334 MHz/V), so the nearer run is mirrored where it can be. | pf_old_tt and pf_new_tt, pf_old_ss and pf_new_ss |
| fit | band and close runs at 50 steps a cycle, corrected for the trapezoidal rule | Side by side, each run took half the points and 33 to 40 % less CPU. At tt, band 6, the corrected readings at 50 steps lay within 0.5 MHz of corrected 100-step runs, which put the lock point within 1.4 mV and the gain within 0.6 %. Uncorrected, 50 steps read 5.2 MHz low and put the lock point 16 mV high. Runs of 3.5 ns, as the model bench takes for KVCO, read the gain at tt 6 % low (310 against 331 MHz/V) and were not taken. The corrected band runs read band 8 2.3 MHz higher than the loop bench's runs at tt, which moves the unrounded band pick by 0.05 of a band (5.99 at tt, 3.43 at ss and 8.74 at ff before the change) and the first guess by 8 mV. | fit50_tt, pfg_new_tt |
| locked run | 200 ps maximum step instead of 100 ps | On the same fit the spur moved by 0.035 dB at tt, 0.045 dB at ss and 0.043 dB at ff, on 14 to 17 % fewer points and 6 to 13 % less CPU. | lk_tt, lk_ss and lk_ff |
| pump runs | stop at 40 ns, currents from 20 to 40 ns | The held current is flat once the detector has turned over. Every current read within 0.03 uA of the window from 20 to 60 ns at tt, ss and ff, icp_mismatch_pct within 0.021 points and icp_r_v within 0.01 %, on a third fewer points. | waveforms of pf_old_tt, pf_old_ss and pf_old_ff |
| locked and pump runs | gminsteps=0 noopiter refused | Source stepping would find the operating point in half the CPU of gmin stepping, but it leaves the detector's flops in another state at tt and ff (up and dn low where gmin stepping leaves both high), so the locked run would start elsewhere. | lockop |
| whole bench | the four settings above | 122.1 against 201.0 CPU seconds at tt, 122.7 against 185.8 s at ss and 121.0 against 172.0 s at ff, 35 % less, on 46 % fewer points (15,885 against 29,960 at tt). At tt the band runs took 9 and 10 against 16 and 17 s, the fit runs 9 to 11 s against five of 13 to 16 s, the locked run 61 against 68 s and the pump runs 7 against 12 and 13 s. spur_dbc read -63.478 against -63.440 dBc at tt, -62.043 against -62.104 at ss and -65.173 against -65.190 at ff. The lock point lies 7 to 9 mV lower (the trapezoidal correction), and the gain at it within 2 % (332 against 331, 336 against 334, 312 against 306 MHz/V). icp_up_ua and icp_down_ua moved by at most 0.03 uA and icp_mismatch_pct by 0.021 points. | pfh_old_<corner> and pfh_new_<corner> |
| locked run | 200 ps kept, not 300 ps | 300 ps took 5 % fewer points and 3 % less CPU at tt (71.5 against 73.5 s). | lk3 |
| pump runs | 50 ps kept, not 100 ps | 100 ps saved 0.8 CPU seconds a run at tt. | lk3 |
| locked run | default solver kept | KLU took 72.9 against 72.2 CPU seconds on the same points at tt. | klu_locked |
| locked run | 0.4 us kept | vctrl and its ripple still settle over the first 150 ns at tt, and windows of 32 to 48 cycles in shorter runs read -62.8 to -63.5 dBc against -63.43 dBc for the 64 cycles, which is more than the spur may move. | waveforms of pf_old_tt |

### Results

The table is from the pump bench in the clean-clone run started at 06:17 on 22 December 2026
(`signoff sim signoff/nelquad.toml pfdcp` at tt, ss and ff, extracted quadrature core in the fits).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, lock point (V), gain at the lock point (MHz/V) | 6, 0.5773, 331 | 3, 0.4594, 334 | 9, 0.6536, 306 |
| spur_dbc | -63.44 | -62.10 | -65.19 |
| vctrl ripple at 180 MHz (uV) | 732.0 | 846.4 | 646.9 |
| icp_up_ua, icp_down_ua | 162.07, 160.72 | 132.21, 130.84 | 201.29, 199.49 |
| icp_r_v (V) | 1.4525 | 1.3207 | 1.6099 |
| icp_mismatch_pct | 0.83 | 1.04 | 0.90 |
| cpu_s | 87 | 84 | 92 |

The spur stays at least 20 dB inside its limit of -42 dBc at every corner. The pump currents do not
depend on the core, since the pump runs hold vctrl with a source. The locked run took 29 to 34 CPU
seconds of each corner's 84 to 92 s, and the seven fit runs about 7 s each.

## Loop gain over the operating range

The bandwidth rows of the specification hold at every corner and are judged at the lowest and the
highest local oscillator gain (KVCO) inside the vctrl window, on every band that can lock a target from
5.62 to 5.90 GHz. Three things spread the loop gain Icp R KVCO / N over that range:

- KVCO peaks near the middle of the window, where both varactor slices move, and falls toward both
  ends. The model bench's runs of band 7 at tt at 0.350, 0.475, 0.600, 0.725 and 0.850 V step by 262,
  326, 280 and 221 MHz/V (clean-clone run started at 06:17). The peak moves down at ss and up at ff.
- KVCO grows roughly as the cube of the frequency, so the bands for 5.90 GHz run about 16 % above
  those for 5.62 GHz.
- Icp R follows vdd and a further -4 % at ss and +6 % at ff (see Targets not met).

The model bench takes the local KVCO from its oscillator fit on the bands that the search can pick,
over the window widened by the comparators' 5 mV allowance (Loop model, Oscillator), and judges the
third-order loop with the corner's R, C1, C2, vctrl load and icp_r_v at the lowest and the highest.
The table is from the model bench in the clean-clone run started at 06:17, on the extracted core.

| Corner | Window with the allowance (V) | Pickable bands | KVCO, lowest and highest (MHz/V) | Bandwidth at each (MHz) | Peaking (dB) |
|---|---|---|---|---|---|
| tt | 0.435 to 0.765 | 3 to 9 | 218 (band 9), 371 (band 3) | 2.127, 3.699 | 1.22 |
| ss | 0.413 to 0.727 | 1 to 6 | 238 (band 6), 377 (band 1) | 2.097, 3.422 | 1.05 |
| ff | 0.457 to 0.803 | 5 to 12 | 195 (band 12), 342 (band 5) | 2.137, 3.763 | 1.46 |

The rows hold with 4.9 % to spare at the low end (2.097 MHz at ss) and 16 % at the high end
(3.763 MHz at ff), and the peaking with 0.04 dB (ff). The drawn core's 130 fF of wiring a tank node
took the lowest KVCO at tt from 235 to 218 MHz/V and the highest from 417 to 371 MHz/V against the
schematic core with its 10 fF estimates (model bench on the schematic core, before the extraction
entered the loop), so the spread still exceeds the plan's +-20 % (`signoff/pending`, kvco_spread).

Each attempt below was judged over tt, ss and ff together. Attempts 1 to 5 are estimates from ramp
runs of the loaded core (scratch decks ramp_b<band>, two bands a corner, the bands between
interpolated with KVCO scaled as the cube of the frequency) and the third-order loop, and attempts 6
to 10 are the model bench's own figures (`signoff sim signoff/nelquad.toml model` at tt, ss and ff).
Every attempt was made on the schematic core before the extraction entered the loop. The last row is
the present loop on the extracted core.

| Attempt | Bandwidth (MHz), tt, ss, ff | Largest peaking (dB) | Result |
|---|---|---|---|
| 1. First loop: 200 uA, window 1/3 to 2/3 of vdd | 2.56 to 5.06, 2.11 to 4.56, 2.50 to 5.47 | 1.15 | misses 4.5 MHz at tt, ss and ff |
| 2. Pump current alone, 156 uA | 2.02 to 3.86, 1.66 to 3.47, 2.00 to 4.20 | 1.39 | misses 2.0 MHz at ss |
| 3. Pump current alone, with Icp R following vdd only (best scale, 0.90 of 200 uA) | 2.31 to 4.50, 1.98 to 4.26, 2.16 to 4.61 | 1.30 | the spread (2.33 to 1 between the extremes) is wider than the rows allow (2.25 to 1) at any current |
| 4. Window 11/30 to 19/30 of vdd alone, 200 uA | 2.93 to 4.89, 2.78 to 4.40, 3.10 to 5.32 | 0.97 | misses 4.5 MHz at tt and ff |
| 5. Window 11/30 to 19/30 of vdd and 156 uA | 2.30 to 3.74, 2.16 to 3.35, 2.45 to 4.08 | 1.17 | met, with 8 % to spare at the low end (ss) and 9 % at the high end (ff) |
| 6. Attempt 5 judged by the model bench on the core with 36 tail units | 2.07 to 3.35, 1.85 to 3.17, 2.01 to 3.70 | 1.38 | misses 2.0 MHz at ss |
| 7. Window 11/30 to 19/30 of vdd and 181 uA (29 output fingers), model bench | 2.39 to 3.91, 2.14 to 3.72, 2.29 to 4.31 | 1.24 | met, but with C2 alone on vctrl (see below) |
| 8. The same with the vctrl load of the core, pump and comparators (about 0.64 pF) added to C2, 181 uA, third-order loop | 2.50 to 4.18, 2.24 to 3.96, 2.38 to 4.61 | 1.30 | misses 4.5 MHz at ff |
| 9. Window 11/30 to 19/30 of vdd, 169 uA (27 output fingers), vctrl load included, model bench | 2.34 to 3.89, 2.09 to 3.67, 2.24 to 4.31 | 1.38 | met, with 4.5 % to spare at the low end (ss) and 4.3 % at the high end (ff) |
| 9, with the comparators' 5 mV allowance and the drain-switched enables, model bench | 2.36 to 4.33, 2.19 to 3.89, 2.36 to 4.48 | 1.34 | met, with 0.5 % to spare at the high end (ff) |
| 10. 163 uA (26 output fingers, taken), model bench | 2.27 to 4.16, 2.11 to 3.73, 2.28 to 4.30 | 1.37 | met, with 5.4 % to spare at the low end (ss) and 4.4 % at the high end (ff) |
| 10 on the extracted core, model bench in the clean-clone run started at 06:17 | 2.13 to 3.70, 2.10 to 3.42, 2.14 to 3.76 | 1.46 | met, with 4.9 % to spare at the low end (ss) and 16 % at the high end (ff) |

With the core's tails raised from 30 to 36 units, the top of the window at ss fell to about 230 MHz/V
(237 MHz/V at 0.722 V on band 7 in a ramp run), below the 270 MHz/V of the scratch estimate, so
attempt 5 missed the low end at ss. The spread over all three corners was 2.0 to 1, inside the 2.25 to
1 that the rows allow, so a pump current centred on it holds both rows. The third-order loop predicted
the 181 uA figures from the 156 uA fits within 0.02 MHz. The loop bench then showed the model
correcting a phase step about 10 % faster than the transistors, because vctrl carries a load of
varactor, switch and comparator beside the filter's 1 pF (Loop model, Block measurements). With that
load in C2 the third pole moves down and the high end rises, so the pump was re-centred at 169 uA (attempt
9, runs model169 at tt, ss and ff). The drain-switched enables (Bias and enables) raised the highest
KVCO by 3 to 4 % at every corner, and the comparators' allowance widens the window by 5 mV at each end,
so the pump was re-centred again at 163 uA (attempt 10). Attempts 1 to 4 scale icp_r_v of the first
pump (1.786, 1.624 and 1.980 V) with the current.

The narrower window trims the low-gain ends of the varactor curve. It must still be wider than a
band step, or vwin stepping would hunt between two bands. In the tuning bench of the clean-clone run
started at 06:17, which runs every band at the comparators' taps, adjacent bands overlap by at least
58.9, 43.6 and 76.8 % of a step at tt, ss and ff. A flatter varactor curve would have kept the wider
window, but it needs a second slice bias or a level shift of slice A's source and drain, which was not
tried.

## Targets not met

| Target | Result | Reason |
|---|---|---|
| Icp within 10 % of its typical value at every corner | 161.4 uA at tt, 131.5 uA at ss (-18.5 %) and 200.4 uA at ff (+24.2 %), the mean of up and down in the pump bench (clean-clone run started at 06:17) | The current follows vdd over rppd by design, so it carries the rppd corner (+-10 %) and the supply (+-5 %). icp_r_v, which sets the loop, stays within 6 % of its vdd scaling. |
| Icp R moving only with vdd | -4.3 % at ss, +5.6 % at ff beyond the vdd scaling (same run) | Drain-voltage error of the vbp copies. A long-channel mirror for vbp was tried and gave the same spread for 25 uA more, so it was dropped. The bandwidth rows carry this spread with 4.9 % and 16 % to spare. |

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
| Static phase error of +55 ps in the closed loop at tt, where 50 ps is the lock limit | The pfd output inverters (2u/1u) were sized for 10 fF and drove about 60 fF of PMOS switch gate. upb and dnb came from a single inverter on the slow flop output and fell over 200 ps, so the dump NMOS cut off early in the dnb fall and the vctrl PMOS opened late in the upb fall. Net down charge was 13 fC a cycle at zero error (up 48 fC and dn 62 fC for equal 288 ps widths). | The pfd splits each flop output through a pass gate and an inverter into two equal tapers (3u/1.5u, then 8u/4u). The error was then -3.3 ps (tt, ss) and -4.4 ps (ff) with the pump unchanged (diag_lock2.py, schematic), and the loop bench reads +0.1 to +5.4 ps with the detector buffers and the DC-coupled level converter (clean-clone run started at 06:17) |
