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

The loop bench is not run at the crossed corners, because it took 680 to 971 CPU seconds a corner in the
clean-clone run of `.ci/run` started at 04:31 on 22 December 2026. The logic bench bears on no corner.
The modes bench keeps its lock points by corner name, so `benches/crossed.toml` hands it one for each
crossed corner: the band nearest 5.76 GHz at 0.6 V, with vctrl on a straight line between that band's
two tuning runs at that corner (ss_cold band 4 at 0.598 V, ff_hot band 9 at 0.549 V, ss_bcs band 11 at
0.616 V, ff_wcs band 3 at 0.685 V). The core there ran at 5,754 to 5,786 MHz in full mode, so these were
close to the lock points. They come from tuning runs on the schematic core, so they must be taken again
from the tuning runs of the next `make crossed` on the drawn core before its modes bench is read.

## Results at the crossed corners

Every figure in this section was made on 21 December 2026 on the schematic core, with its four
estimated 10 fF wire loads, before the extraction entered the loop, and none of these runs was
repeated. The model bench's bandwidth, peaking and lock time are from the model fitted to those
schematic runs at each corner. The tuning bench then read the bands at vctrl 0.35 and 0.85 V, not at
the comparators' taps. Since then the core carries its drawn wiring (129.6 to 130.5 fF a tank node),
its fixed tank capacitor and smaller bank bits were redrawn, and the tuning bench reads every band at
the taps, so a new `make crossed` would read other band ends, overlaps, gains and bandwidths. At the
sign-off corners the extraction took the lowest KVCO on the pickable bands at tt from 235 to 218 MHz/V
(model bench, clean-clone run started at 04:31). The runs were made by these calls, each with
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

The runs of this section were made on the schematic core on 21 December 2026 and were not repeated on
the drawn core. At ss_cold the feedback clock stops 3 ns after the full-to-half change, at 33 ns, and
the bench counts 164 VCO cycles without an fb edge. D1 and D2 keep toggling. The level converter
(`cells/cml2cmos.spice`) loses its output: its coupling node x settles at about 0.62 to 0.63 V, 40 to 50
mV above the replica's threshold vt (0.58 V), while swinging 0.36 V, and the first inverter's output no
longer rises above 0.8 to 0.87 V, so T1 stops. The two long pass devices that bias x from vt carry the
0.36 V swing with unequal conduction in its two halves, so the mean of x is pumped away from vt. At 1.14
V and -40 C the pass devices and the inverter are all near their thresholds (scratch deck modes_sscold,
the modes deck at ss_cold with the converter's nodes saved, schematic core). With x centred on vt by a
linear resistor the inverter still does not switch fully at 1.44 GHz there, so the converter needs more
gain or swing at this corner, not only a better bias for x. The changes tried are in the design failures
below. At tt and ss the same node also settles above vt, by 20 to 25 mV, but there it is still by about
50 ns and fb runs to the end of the modes deck stretched to 100 ns, with the first inverter's high level
at 1.19 V of 1.2 V at tt and 0.99 V of 1.14 V at ss (scratch deck converter_long, schematic core). No
change was taken, because a change to the converter moves the loop bench's fb edges and needs the loop
bench again at tt, ss and ff, so it stands in `signoff/pending` (crossed_level_converter).

A sixth change held x on vt through a 35 kohm rppd (0.5/66 um), fed from vt through a 1/0.13 um pass
gate that cuts its current while en is low, and made the first inverter and its replica 4/2 um. In the
modes deck at ss_cold, stopped at 45 ns (scratch folder conv, schematic core), fb then ran from 10.8 ns
every 5.6 ns, x stayed within 7 mV of vt, and the first inverter swung 0.06 to 1.15 V. The whole modes
bench held every fb cycle at 32 VCO cycles and seq at 1 at tt, ss, ff and the four crossed corners. The
loop bench's anchor deck at ss, which enables the clock generator from time zero with the CML dividers
preset, then found no operating point: dynamic and true gmin stepping and source stepping failed, and
the transient operating point ran for more than 10 minutes (scratch folder anchor, and a clean-clone run
of `.ci/run` that was stopped for it). The same deck with the pass-gate bias finds its operating point
in dynamic gmin stepping. The change was therefore taken out again, and the converter keeps its
pass-gate bias.

### Bandwidth and peaking

On the schematic core the loop gain Icp R KVCO / N spread 3.25 to 1 over the crossed corners (1.53 to
4.98 MHz), where the rows allow 2.25 to 1, so no pump current met both ends. KVCO inside the window
fell to 180 MHz/V at ss_cold, and Icp R reached 1.65 V at ff_wcs against 1.28 V at both slow crossings.
The peaking at ss_bcs came from a low KVCO with the bcs filter's lower R and C (8.23 kohm, 49.9 pF),
which both lower the damping. Both stand in `signoff/pending` (crossed_bandwidth, crossed_peaking). On
the drawn core the bandwidth at the sign-off corners spans 2.097 to 3.763 MHz (model bench, clean-clone
run started at 04:31), a spread of 1.79 to 1, but the crossed corners were not run on it. A flatter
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
clean-clone run started at 04:31, band 7 at tt reaches at most 5.7506 GHz and band 5 at ss at most
5.7180 GHz inside the window, where the loop bench locks band 6 at 0.5808 V, band 3 at 0.4624 V and
band 9 at 0.6572 V. A new `make drift` would run tt and ss off the lock frequency until the drift bench
takes the extracted core's lock points.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| fb stops at ss_cold 3 ns after the full-to-half change, and the modes bench counts 164 VCO cycles in an fb cycle | The level converter's coupling node settles 40 to 50 mV above its replica threshold at 1.14 V and -40 C, and the inverter behind it no longer reaches vdd | Not mended. Scratch deck modes_sscold at ss_cold, schematic, 40 ns: pass devices 0.3/1 um (four times the conductance) stopped fb at 8 ns, 0.3/0.5 um (eight times) at 7 ns, 0.3/1 um with the replica at twice its current at 8 ns; a first inverter and replica PMOS of 3 um kept fb running to 40 ns, but x still climbed (0.624 V at 38 ns) and the inverter's high level fell to 0.94 V; a 100 kohm rppd in place of the pass devices centred x on vt within 1 mV, but the inverter's output then swung only 0.32 to 1.13 V and fb never rose; a 35 kohm rppd with the inverter and replica at 4/2 um kept fb running at every corner of the modes bench, but the ss anchor deck then found no operating point. Listed as crossed_level_converter. |
| Bandwidth 1.53 MHz at ss_cold and 1.80 MHz at ss_bcs, 4.98 MHz at ff_wcs | KVCO and Icp R spread 3.25 to 1 over the crossings | Not mended, listed as crossed_bandwidth |
| Peaking 1.60 dB at ss_bcs | Low KVCO with the bcs filter's lower R and C | Not mended, listed as crossed_peaking |
| The modes bench has no lock point at a crossed corner and stops there (found in its code before the runs) | Its lock points are kept by corner name | `benches/crossed.toml` runs it with a lock point for each crossed corner from its tuning runs |
| The first crossed call ran tuning, pfdcp and model on mismatch seeds too | signoff runs every bench of a call on every seed it is given | `make crossed` runs the benches with seeded rows in a call of their own |
| On the drawn core the drift bench's lock points at tt and ss (band 7 at 0.6670 V, band 5 at 0.7093 V) give at most 5.7506 and 5.7180 GHz (tuning bench, clean-clone run started at 04:31), and the crossed modes bench's lock points come from schematic tuning runs | Both were taken on the schematic core, and the drawn core's wiring, fixed capacitor and bank bits moved every band | `benches/drift.py` takes the loop bench's lock points on the extracted core (band 6 at 0.5801 V, band 3 at 0.4618 V, band 9 at 0.6566 V, clean-clone run started at 04:31); `make drift` was not run again. The crossed modes lock points are not mended: they need the tuning runs of the next `make crossed` |
| The drift bench's header copy joined the .temp and .param lines | The pattern's trailing `\s*` took the newline with it | Patterns match spaces and tabs only; the unit test that caught it stays |
