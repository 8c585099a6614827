# Crossed corners, drift and pushing

The sign-off corners move the passives and the temperature with the transistors: ss is slow, hot, low
and wcs, ff is fast, cold, high and bcs. The specification's ranges (1.2 V +-5 %, -40 to 105 C) also
allow the crossings below, so each block's shortest bench is run once at them, outside CI. They are
defined in `benches/crossed.toml`, which includes the locked limits and repeats the cells, the short
benches and the project's own rows of `signoff/nelquad.toml`, so every figure is judged against the row
that the sign-off corners use. Like `signoff/nelquad.toml`, it simulates the quadrature core from its
drawn layout's extraction, so `make crossed` and `make drift` draw and extract the core first.

| Corner | Transistors | vdd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot | ff | 1.14 | 105 | bcs |
| ss_bcs | ss | 1.14 | 105 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Running them

`make crossed` runs the core, half-rate and window comparator benches on the nominal devices and two
mismatch seeds, and the tuning, pump, modes and model benches on the nominal devices alone, at all four
corners. It runs three benches side by side with one ngspice run each (`NQ_JOBS=1`) and writes
`build/crossed/summary.md` with the figures of every bench and corner and signoff's row tables. The
benches with seeded rows go in their own `signoff sim` call, because signoff runs every bench of a call
on every seed it is given. `--samples 1` is refused, so the seeded rows see two seeds here against six
at the sign-off corners.

`make drift` runs the drift bench (`benches/drift.py`) at tt, ss and ff through the same configuration.
It takes about 95 CPU seconds in all, so it stays outside CI.

The loop bench is not run at the crossed corners, because it took 755 to 1,089 CPU seconds a corner in
the clean-clone run of `.ci/run` started at 06:17 on 22 December 2026. The logic bench bears on no corner.
The modes bench keeps its lock points by corner name and temperature, so `benches/crossed.toml` hands it
one for each crossed corner: the band nearest 5.76 GHz at 0.6 V, with vctrl on a straight line between
that band's two tuning runs at that corner (ss_cold band 4 at 0.598 V, ff_hot band 9 at 0.549 V, ss_bcs
band 11 at 0.616 V, ff_wcs band 3 at 0.685 V). The core there ran at 5,754 to 5,786 MHz in full mode, so
these were close to the lock points. They come from tuning runs on the schematic core, so they must be
taken again from the tuning runs of the next `make crossed` on the drawn core before its modes bench is
read.

## Results at the crossed corners

Every figure in this section was made on 21 December 2026 on the schematic core, with its four
estimated 10 fF wire loads, before the extraction entered the loop, and none of these runs was
repeated. The model bench's bandwidth, peaking and lock time are from the model fitted to those
schematic runs at each corner. The tuning bench then read the bands at vctrl 0.35 and 0.85 V, not at
the comparators' taps. Since then the core carries its drawn wiring (129.6 to 130.5 fF a tank node),
its fixed tank capacitor and smaller bank bits were redrawn, and the tuning bench reads every band at
the taps, so a new `make crossed` would read other band ends, overlaps, gains and bandwidths. At the
sign-off corners the extraction took the lowest KVCO on the pickable bands at tt from 235 to 218 MHz/V
(model bench, clean-clone run started at 06:17). The runs were made by these calls, each with
`NQ_JOBS=1`:

- `signoff sim benches/crossed.toml tuning halfrate core vwin pfdcp model --corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 2 -j 3`
  (stopped once every nominal run and the seeded runs of core, halfrate and vwin had ended, because it
  had gone on to run tuning, pfdcp and model on seeds as well, so its figures are read from each run's
  log and judged here against the rows),
- `signoff sim benches/crossed.toml modes --corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 3`.

`make crossed CROSSED_SEEDED=halfrate CROSSED_NOMINAL=model` was then run to check the target, and read
the same halfrate and model figures to the last printed digit. The whole `make crossed` was not run
again.

A range is the least and greatest over the nominal run and both seeds (core, halfrate, vwin) and, for
the core, over bands 0 and 15.

| Row (figure) | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|
| band_low (tuning.f_min_ghz) | at most 5.62 GHz | 5.118 | 5.434 | 5.503 | 5.056 | met |
| band_high (tuning.f_max_ghz) | at least 5.90 GHz | 6.132 | 6.365 | 6.481 | 6.014 | met |
| band_overlap (tuning.overlap_pct) | at least 30 % | 84.8 | 186.3 | 150.5 | 134.4 | met |
| iq_lead (core.i_lead_deg) | 87 to 93 deg | 88.24 to 90.34 | 89.04 to 90.28 | 88.92 to 90.31 | 88.69 to 90.20 | met |
| seq_report (core.seq_ok) | 1 | 1 | 1 | 1 | 1 | met |
| out_swing (core.swing_mvppd) | at least 400 mV | 746 | 790 | 743 | 945 | met |
| half_iq (halfrate.i_lead_deg) | 87 to 93 deg | 89.13 to 90.74 | 88.78 to 90.52 | 88.21 to 90.68 | 89.49 to 90.86 | met |
| half_swing (halfrate.swing_mvppd) | at least 400 mV | 859 | 871 | 758 | 1,093 | met |
| vwin_offset (vwin.trip_mv) | at most 5 mV | 2.13 | 3.38 | 2.75 | 2.17 | met |
| ref_spur (pfdcp.spur_dbc) | at most -42 dBc | -63.3 | -61.0 | -59.4 | -66.7 | met |
| modes_count_min (modes.fb_cycles_min) | at least 32 | 32 | 32 | 32 | 32 | met |
| modes_count_max (modes.fb_cycles_max) | at most 32 | 164 | 32 | 32 | 32 | missed at ss_cold |
| modes_seq (modes.seq) | 1 | 1 | 1 | 1 | 1 | met |
| bandwidth_low (model.bw_mhz) | at least 2.0 MHz | 1.53 | 4.06 | 1.80 | 4.98 | missed at ss_cold, ss_bcs |
| bandwidth_high (model.bw_mhz) | at most 4.5 MHz | 1.53 | 4.06 | 1.80 | 4.98 | missed at ff_wcs |
| peaking (model.peaking_db) | at most 1.5 dB | 1.33 | 1.25 | 1.60 | 0.80 | missed at ss_bcs |
| lock_time (model.lock_us) | at most 20 us | 15.7 | 16.1 | 18.3 | 16.7 | met |

The modes rows at ss_cold hold since the level converter's input was DC-coupled (The level converter
at ss_cold, below).

The model bench judges the bandwidth at whichever end of the KVCO range lies nearer its limit. Its two
ends read 1.53 and 3.80 MHz at ss_cold, 2.53 and 4.06 at ff_hot, 1.80 and 3.34 at ss_bcs, and 3.20 and
4.98 at ff_wcs. The figures behind them are as follows.

| Figure (model and pfdcp benches) | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| KVCO inside the window on the pickable bands (MHz/V) | 180 to 433 | 261 to 413 | 205 to 389 | 283 to 428 |
| pump current, up and down (uA) | 130.6, 130.3 | 176.3, 173.9 | 156.5, 154.9 | 169.5, 168.0 |
| Icp R (V) | 1.28 | 1.44 | 1.28 | 1.65 |

The CPU seconds of each bench, summed over its runs at the four corners, were: tuning 1,149, core 477,
halfrate 55, vwin 292, pfdcp 1,052, modes 1,019, model 566, 4,608 in all. The machine ran other work
beside them, so they run up to about 80 % above what the same decks take alone.

### The level converter at ss_cold

In the run above fb stopped at ss_cold 3 ns after the full-to-half change, at 33 ns, and the bench
counted 164 VCO cycles without an fb edge. D1 and D2 kept toggling, but the level converter
(`cells/cml2cmos.spice`) lost its output. It then coupled D2's output through a capacitor into an
inverter whose input x was held on a replica's threshold vt through two long pass devices. These
carried x's 0.36 V swing with unequal conduction in its two halves, so the mean of x crept 40 to 50 mV
above vt with a time constant of about 9 ns, and at 1.14 V and -40 C the first inverter no longer
reached vdd, so T1 stopped (scratch deck modes_sscold, schematic). The same modes deck with the mode
changes moved to 90 and 104 ns read one fb cycle ending at 29.8 ns and then no fb edge for 505 VCO
cycles, to the end of the run at 118 ns (schematic core). In the product fb2 then stops, the core check sees a dead core
and raises error_seq, so the IP would not start on slow parts at -40 C.

Six changes to the AC-coupled converter were tried first (design failures below). The sixth held x on
vt through a 35 kohm rppd and kept fb running at every corner of the modes bench, but the loop bench's
anchor deck at ss, on the schematic core of the time, found no operating point. On the extracted core
the same anchor deck at ss now finds its operating point and runs (scratch deck anc_res_ss_tran, 35
CPU seconds). That bias does not rectify, but it settles slowly: with an ideal 1.44 GHz drive at D2's
levels, x settled with a time constant of 2.7 ns at tt and 4.8 ns at ss_cold, and the converter's
first edge came 14.8 ns after en at ss_cold (CML clock blocks, Converter figures).

The converter is now DC-coupled (CML clock blocks, cml2cmos). D2's output steers a 0.3 mA tail into
two PMOS diodes, whose 1:1 mirrors pull the output node up and down from rail to rail. It has no
coupling node and no bias that can drift, it clocks T1 from 0.3 Vppd at ss_cold against the 0.94 Vppd
that D2 gives there, and it settles with its tail current, 0.11 ns at tt and 0.14 ns at ss_cold.
The figures with it, all on the extracted core, are as follows.

| Run | Result |
|---|---|
| `signoff sim benches/crossed.toml modes --corner ss_cold` (lock point band 4 at 0.598 V) | fb's first edge at 4.6 ns, 5 counted fb cycles of 32 VCO cycles from 10.16 to 38.17 ns, seq 1 at all four reads, 70 CPU seconds |
| the same deck with the mode changes at 90 and 104 ns, the other steps as at the failure, stop at 118 ns (scratch run long_ss_cold) | fb from 4.61 to 116.81 ns, every one of the 18 cycles from the one open at 20 ns at 32 VCO cycles, 194 CPU seconds |
| the modes bench at ss and -40 C in the clean-clone run started at 06:17, with the enable buffers (`signoff sim signoff/nelquad.toml modes --corner ss --at temp=-40`, band 3 at 0.4316 V) | 6 counted fb cycles of 32 from 4.96 to 38.43 ns, seq 1, 81 CPU seconds |
| `signoff sim benches/crossed.toml modes --corner CORNER` at ff_hot, ss_bcs and ff_wcs, one after the other | 32 VCO cycles in every counted fb cycle and seq 1 at each, 69, 61 and 74 CPU seconds |

A change of the converter moves the loop bench's fb edges. The loop bench in the clean-clone run
started at 06:17 on 22 December 2026, which also holds the enable buffers, meets every loop row.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock, band and lock point (V) | 1, 6, 0.5800 | 1, 3, 0.4618 | 1, 9, 0.6562 |
| ten-cycle runs, VCO cycles in every fb cycle | 32 | 32 | 32 |
| twin, static phase error (ps) | +5.4 | +3.5 | +0.1 |
| twin, largest departure of the gap before the step (fC) | 2.21 | 1.45 | 3.08 |
| power, twin run (mW) | 27.51 | 21.05 | 35.44 |
| step_agree_pct | 3.02 | 5.12 | 10.94 |
| CPU of the bench (s) | 927 | 755 | 1,089 |

The static phase error rose from +0.4 to +1.6 ps over the corners in the clean-clone run started at
04:31 on 22 December 2026, on the AC-coupled converter, to +0.1 to +5.4 ps, well inside the 50 ps of
the lock row, and was not traced. The power at tt rose by 0.2 mW with the converter's output mirrors.
At ff the twin's gap departs by 3.08 fC before the step, against 3.49 fC before (twin_start_ff in the
open items). The pump and model benches hold their rows at every corner in the same run (at tt, spur
-63.44 dBc, bandwidth 2.127 MHz, peaking 1.224 dB and lock in 15.87 us). Neither of them simulates the
converter, because their fits run the core alone.

### Bandwidth and peaking

On the schematic core the loop gain Icp R KVCO / N spread 3.25 to 1 over the crossed corners (1.53 to
4.98 MHz), where the rows allow 2.25 to 1, so no pump current met both ends. KVCO inside the window
fell to 180 MHz/V at ss_cold, and Icp R reached 1.65 V at ff_wcs against 1.28 V at both slow crossings.
The peaking at ss_bcs came from a low KVCO with the bcs filter's lower R and C (8.23 kohm, 49.9 pF),
which both lower the damping. Both stand in `signoff/pending` (crossed_bandwidth, crossed_peaking). On
the drawn core the bandwidth at the sign-off corners spans 2.097 to 3.763 MHz (model bench, clean-clone
run started at 06:17), a spread of 1.79 to 1, but the crossed corners were not run on it. A flatter
varactor curve or a pump current that follows the corner (the TRIM register's icp_trim has no analog
trim yet) would serve both, and neither was tried.

## Drift and pushing

The drift bench runs the loaded core (the core, its four tank buffers, D1, D3 and the sequence flop,
with the serializer loads) at a lock band and lock point of each corner that it keeps in
`benches/drift.py`, with vctrl held by a source. On the corner's device models it runs at -40 and 105 C
at the corner's supply, and at 1.14 and 1.26 V at the corner's temperature, which is three runs at ss
and ff and four at tt. Only the IP's supply moves, and the serializer loads stay at the corner's supply.
The frequency is read from the last 16 cycles of a 5 ns run, at the tuning bench's 50 steps a cycle.
Drift is the frequency at 105 C less that at -40 C, and pushing is the frequency change from 1.14 to
1.26 V over 0.12 V.

| Corner | Band, vctrl (V) | -40 C (GHz) | 105 C (GHz) | Drift, -40 to 105 C (MHz) | 1.14 V (GHz) | 1.26 V (GHz) | Pushing (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 7, 0.6670 | 5.74972 | 5.75166 | +1.94 | 5.77102 | 5.74243 | -238 |
| ss (1.14 V, 105 C) | 5, 0.7093 | 5.75196 | 5.75658 | +4.62 | 5.75658 | 5.72945 | -226 |
| ff (1.26 V, -40 C) | 9, 0.6326 | 5.75681 | 5.75347 | -3.35 | 5.78985 | 5.75681 | -275 |

These figures are from `make drift` on 21 December 2026 (`signoff sim benches/crossed.toml drift
--corner tt,ss,ff -j 3`), made on the schematic core before the extraction entered the loop and not
repeated. The lock points are those of the loop bench on the schematic core at the time, which the
drift bench still keeps. The run took 39, 27 and 29 CPU seconds at tt, ss and ff. The
frequencies read a few MHz low, alike at every condition, as in the tuning bench. A 15 ns run of the
same decks at tt (scratch deck drift_long) read +2.02 MHz and -238.8 MHz/V, against +1.94 MHz and -238.2
MHz/V at 5 ns.

The drift is small: at most 4.6 MHz over the whole range, which the loop takes up with about 17 mV of
vctrl at the ss gain. The pushing is about 0.8 of KVCO at the lock point (304, 277 and 363 MHz/V at tt,
ss and ff in the loop bench on the schematic core) with the opposite sign, because the varactors see vdd
less vctrl, so a supply step moves the frequency much as a vctrl step of the opposite sign would. Inside
the loop bandwidth the loop takes it up as well, and above it a supply ripple modulates the output
frequency at about 240 MHz/V at tt.

On the drawn core those lock points no longer sit at 5.76 GHz at tt and ss. In the tuning bench of the
clean-clone run started at 06:17, band 7 at tt reaches at most 5.7506 GHz and band 5 at ss at most
5.7180 GHz inside the window, where the loop bench settles on band 6 at 0.5806 V, band 3 at 0.4627 V and
band 9 at 0.6568 V. A new `make drift` would run tt and ss off the lock frequency until the drift bench
takes the extracted core's lock points.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| fb stops at ss_cold 3 ns after the full-to-half change, and the modes bench counts 164 VCO cycles in an fb cycle | The level converter's coupling node settles 40 to 50 mV above its replica threshold at 1.14 V and -40 C, and the inverter behind it no longer reaches vdd | Six changes to the AC-coupled converter did not serve. Scratch deck modes_sscold at ss_cold, schematic, 40 ns: pass devices 0.3/1 um (four times the conductance) stopped fb at 8 ns, 0.3/0.5 um (eight times) at 7 ns, 0.3/1 um with the replica at twice its current at 8 ns; a first inverter and replica PMOS of 3 um kept fb running to 40 ns, but x still climbed (0.624 V at 38 ns) and the inverter's high level fell to 0.94 V; a 100 kohm rppd in place of the pass devices centred x on vt within 1 mV, but the inverter's output then swung only 0.32 to 1.13 V and fb never rose; a 35 kohm rppd with the inverter and replica at 4/2 um kept fb running at every corner of the modes bench, but the ss anchor deck on the schematic core then found no operating point. The converter's input is now DC-coupled: D2's output steers a 0.3 mA tail into 1:1 mirrors with a push-pull output, which has no coupling node to drift and settles in 0.14 ns at ss_cold; the modes bench reads 32, 32 and 1 at ss_cold and at ss, -40 C, and the loop bench locks at tt, ss and ff with it. |
| The resistor bias of the sixth change, with its operating point found, still gave the converter's first edge 14.8 ns after en at ss_cold and a coupling-node time constant of 4.8 ns, against the 1.5 ns that its 35 kohm and 40 fF suggest (scratch decks set_res_<corner>, ideal 1.44 GHz drive) | at 1 MHz the coupling node sees 104 fF at tt and 116 fF at ss_cold, the cmim capacitor with the first inverter's gate and its Miller share, through 42 and 112 kohm, because at ss_cold the 1/0.13 um pass gate, whose gates sit only 0.57 V from vt, adds about 70 kohm to the rppd's 38 kohm (scratch AC decks acx/x_<corner>); the node also starts parked low, 0.57 V from vt | not taken; the DC-coupled converter has no coupling node |
| Bandwidth 1.53 MHz at ss_cold and 1.80 MHz at ss_bcs, 4.98 MHz at ff_wcs | KVCO and Icp R spread 3.25 to 1 over the crossings | Not mended, listed as crossed_bandwidth |
| Peaking 1.60 dB at ss_bcs | Low KVCO with the bcs filter's lower R and C | Not mended, listed as crossed_peaking |
| The modes bench has no lock point at a crossed corner and stops there (found in its code before the runs) | Its lock points are kept by corner name | `benches/crossed.toml` runs it with a lock point for each crossed corner from its tuning runs |
| The first crossed call ran tuning, pfdcp and model on mismatch seeds too | signoff runs every bench of a call on every seed it is given | `make crossed` runs the benches with seeded rows in a call of their own |
| On the drawn core the drift bench's lock points at tt and ss (band 7 at 0.6670 V, band 5 at 0.7093 V) give at most 5.7506 and 5.7180 GHz (tuning bench, clean-clone run started at 06:17), and the crossed modes bench's lock points come from schematic tuning runs | Both were taken on the schematic core, and the drawn core's wiring, fixed capacitor and bank bits moved every band | `benches/drift.py` takes the loop bench's lock points on the extracted core (band 6 at 0.5801 V, band 3 at 0.4618 V, band 9 at 0.6566 V, clean-clone run started at 04:31); `make drift` was not run again. The crossed modes lock points are not mended: they need the tuning runs of the next `make crossed` |
| The drift bench's header copy joined the .temp and .param lines | The pattern's trailing `\s*` took the newline with it | Patterns match spaces and tabs only; the unit test that caught it stays |
