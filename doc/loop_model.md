# Loop model

The model bench (`benches/model.py`) measures the loop's blocks as transistors at one corner, writes
the fit file that the real-number model reads, evaluates the linear loop model (`model/loop.py`) at
the extremes of the oscillator gain, and runs lock from reset on the SystemVerilog model with the
controller. It prints `bw_mhz`, `peaking_db` and `lock_us` for the rows bandwidth_low, bandwidth_high,
peaking and lock_time, and `lock_failures` for the project's own row model_lock_cases. The loop bench
uses the same block measurements to compare the model's response to a phase step with the
transistors' (`step_agree_pct`).

Run it at one corner with `make model CORNER=ss`, which then runs the logic bench around the model.

Every transistor run that holds the quadrature core simulates the capacitance-only extraction of its
drawn layout (Quadrature core layout (qvco), Extraction), and every other cell its schematic.

## Block measurements

Every measurement is a transistor run on the corner's header and cells, made through
`benches/simulate.py` with one ngspice thread.

| Figure in the fit file | Run | How it is read |
|---|---|---|
| icp_up, icp_dn | bias and pump alone, one current switched on by static levels, vctrl held by a source that sweeps 0.30 to 0.90 V in 300 ns | mean of the source current over v_lo to v_hi |
| v_lo, v_hi, v_hold | the same run | bias taps at the operating point |
| r_filter, c1, c2 | two lf instances: one with its zero node held 0.1 V below its top, one with both nodes ramped together by 0.1 V around 0.60 V in 10 ns | R from the held current, C2 from the top current and C1 from the zero-node current during the ramp |
| c2, its share beside the filter | the loaded core (reference band, or the lock band in the loop bench), the idle pump and the window comparators, vctrl driven by a source, one small-signal point at 1 MHz | imaginary part of the source current over 2 pi f, added to C2 |
| hold_tau | bias, pump and filter with hold closed, vctrl and C1 started at 0.85 V, 400 ns | slope of log(vctrl - v_hold) from 60 to 400 ns |
| pfd_reset | pfd loaded by the pump, both inputs on the same reference through 100 ohm, three cycles | time a cycle with up and dn both above vdd/2 |
| osc_band, osc_global | the core with its coils, four tank buffers, D1, D3, the sequence flop and the serializer loads, at a fixed vctrl, 3.5 ns at 50 steps a cycle and reltol 1e-3 | frequency of the I tank over the last 8 cycles |
| mode_shift_hz | the same deck on the reference band at 0.60 V in half mode (full_en low, half_en high), against the full-mode run of the reference band at 0.60 V | half-mode frequency less full-mode frequency, each over the last 8 cycles |

The ramped filter run stands for a small-signal run, because its 0.1 V swing leaves the rppd and cmim
values at those of 0.60 V. vctrl also carries the varactors' channel capacitance (their gates sit on
the tanks, which the coils hold at vdd at loop frequencies), the pump's output switches and the
comparator inputs. At tt this load is 0.823 pF on band 7 at mid window (0.600 V) in the model bench
and 0.832 pF at the loop bench's lock point (band 6, 0.580 V), so C2 in the loop is 1.84 pF, not the
filter's 1.0 pF (clean-clone run started at 06:17 on 22 December 2026). The load is a small-signal
value at the operating point, with the core not oscillating.

### Mode shift

In half mode the out buffers are off and D3 runs. The out buffers' input pairs then no longer load
the tanks as running devices, so the oscillator runs faster at the same band and vctrl. The bench
takes this from one extra run of its oscillator deck in half mode, on the reference band at 0.60 V,
which lies inside the window at every corner, and the full-mode run at the same level that the
reference band needs anyway. Both runs are the same deck but for the two enables, so the trapezoidal
period error and the unsettled amplitude at 3.5 ns fall out of the difference. The deck holds the
stages that the tank buffers drive (D1, D3 and the sequence flop) but not D2, the level converter, the
TSPC dividers or the half-rate output buffers, which load D1 and D3 rather than the tanks. The model
adds the shift as one constant on every band and level, and the logic bench's mode cases use it. The
bench prints it as `mode_shift_mhz`, which gates nothing. The extra run took 3.2 to 4.3 CPU seconds a
corner in the clean-clone run started at 06:17 on 22 December 2026.

In that run the model bench read +19.21, +18.34 and +19.94 MHz at tt, ss and ff. The modes bench,
which runs the whole top, read +22.38 MHz on band 9 at 0.581 V (tt), +23.33 MHz on band 4 at 0.462 V
(ss) and +20.42 MHz on band 8 at 0.657 V (ff). The shift that the model takes as one constant
therefore moves by up to 5.0 MHz between decks, bands and levels, a small share of a band step.

### Oscillator

The tuning curve of a band is written as 1/f^2 = a_band + G(v). The varactor part G(v) is the same on
every band, and a band only moves a_band. The bench therefore runs the reference band (band 7) at
0.350, 0.475, 0.600, 0.725 and 0.850 V and fits G as a cubic, then runs every other band once at
v_hold. Each of those runs gives that band's a_band. A straight line through the a_band values gives
osc_global, and every measured band gets its own osc_band cubic in f. The local gain follows as
df/dv = -f^3 / 2 dG/dv, so the bands that reach 5.90 GHz have the larger gain, as seen on the
transistors. dG/dv is the slope of a not-a-knot cubic spline through the five reference runs, not of
the cubic. The cubic holds every run to about a MHz, but its slope is a parabola that flattens the
varactor's peak (design review R20).

| Band 6 at ff, gain (MHz/V) | 0.45 V | 0.50 V | 0.55 V | 0.80 V | Highest, 0.462 to 0.798 V |
|---|---|---|---|---|---|
| runs every 25 mV (central difference; highest 25 mV secant) | 347.0 | 373.9 | 383.1 | 231.4 | 383.8 |
| spline of band 7's five runs, band 6 anchored at 0.55 V | 340.9 | 374.0 | 386.2 | 237.6 | 386.2 |
| cubic of band 7's five runs, band 6 anchored at 0.55 V | 334.3 | 361.8 | 376.1 | 230.7 | 378.2 |

The runs are the model bench's oscillator deck at ff (scratch runs scan_b6 and scan_b7, bands 6 and
7 every 25 mV from 0.35 to 0.85 V, made on the schematic core before the extraction entered the
loop), and `tests/cases/gain_scan_ff.txt` keeps them. A unit test holds the bench's highest gain on
band 6 within 1 % of the highest 25 mV secant and shows the cubic's slope below it. The remaining
error at 0.80 V (238 against 231 MHz/V) comes from the form itself, because band 6's curve near the
top of the window is not exactly band 7's.

The bands that the search can pick are those whose range over v_lo to v_hi meets 5.62 to 5.90 GHz,
because only there can a target settle with vwin inside. Bands 5 and 9 are run with the reference
band, and the set is then completed with one run a band until every band in it has been measured.

This form was checked against fixed-vctrl runs at six levels on bands 4, 7 and 10 at tt (scratch runs
g_b4, g_b7 and g_b10, 4.5 ns each, made on the schematic core before the extraction entered the loop).
With G taken from band 7 and one anchor at 0.45 V, band 4 is predicted within 2.7 MHz and band 10
within 1.1 MHz. The gain over each 0.1 V step is predicted within 8 % on band 4 (403 against 376 MHz/V
over 0.45 to 0.55 V is the worst) and 4 % on band 10. The extracted core's wiring adds mostly fixed
capacitance to each tank, which the form takes into a_band. In the clean-clone run started at 06:17 on
22 December 2026 the cubic of band 7 stays within 1.11, 0.36 and 0.27 MHz of its runs at tt, ss and ff.

#### Why fixed levels and not a vctrl ramp

One transient a band with vctrl ramped across the window would be cheaper, but the slice-B varactor
gates sit behind 0.26 pF and 20 kohm, a time constant of about 6 ns, so their bias does not follow a
ramp of a few nanoseconds. Averaging a down and an up sweep does not cancel it, because at this speed
the gates follow vctrl through the capacitive divider on both sweeps and the error has the same sign.
The table compares band 7 at tt (scratch runs ramp_b7 and rampup_b7, made on the schematic core
before the extraction entered the loop, 2.5 ns of start-up, then 4 ns down and 4 ns up between 0.32
and 0.88 V, or up first) with fixed-vctrl runs of 9 ns.

| Run | Error at 0.35, 0.50, 0.65, 0.80 V (MHz) | Gain over 0.35-0.50, 0.50-0.65, 0.65-0.80 V (MHz/V) | CPU (s) |
|---|---|---|---|
| fixed vctrl, four runs | 0 (reference) | 290, 367, 309 | 22 to 30 each |
| ramp, down then up, sweeps averaged | +8.1, +4.0, -0.4, -0.3 | 263, 338, 310 | 32 |
| ramp, up then down, sweeps averaged | +1.6, -2.5, -2.4, +0.6 | 263, 368, 329 | 36 |

A ramp slow enough to settle the gates (about 20 ns a sweep) would cost about 50 s a band, more than
the five fixed levels and one anchor a band that the bench now takes.

#### Run length and deck

The runs stop at 3.5 ns, while the amplitude is still settling. The figures of this paragraph were made
on the schematic core before the extraction entered the loop. Cutting the 4.5 ns scratch runs above at
3.5 ns read every frequency 0.45 to 0.84 MHz higher, nearly the same at every level, so the gain moves
by about 1 MHz/V. The bench's own runs at tt and ss, cut from 4.0 to 3.5 ns, gave the same bands, KVCO
ends within 1.1 MHz/V and bandwidth ends within 0.012 MHz. With the serializer loads biased from the
IP's own bias cell instead of a second one, band 7 at 0.60 V read 5.72699 against 5.72687 GHz, and the
run took 15.9 against 18.1 s (scratch runs light_b7 and full_b7, tt, side by side). The loads now take
a buffered copy of the IP's vbn (CPU time, below). Trapezoidal integration at 50 steps a cycle reads
every frequency about 0.1 % low (Quadrature core (qvco), Tuning), which leaves the gain alone and moves
a band by about a tenth of a band step.

## Linear model

`model/loop.py` gives the pump's impedance, the open loop, the jitter transfer and its figures:

    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2))
    G(s) = Icp KVCO Z(s) / (N s)        (Icp in A, KVCO in Hz/V; the two factors of 2 pi cancel)
    H(s) = G(s) / (1 + G(s))            (phi_out / (N phi_ref))

The bandwidth is the highest frequency where |H| falls through 1/sqrt(2), found on a grid and refined
by bisection, and the peaking is the largest |H| above 0 dB. The tests hold the bandwidth to the
second-order closed form with C2 = 0 within 1e-6, the peaking likewise, and the plan's 3.07 MHz and
0.83 dB. Icp is the mean of icp_up and icp_dn.

### Which bandwidth is printed

One figure serves both bandwidth rows, so the bench evaluates the loop at the lowest and the highest
local KVCO inside vwin on every band that the search can pick, and prints as `bw_mhz` the end with the
smaller signed margin: the bandwidth less 2.0 MHz at the lowest KVCO, or 4.5 MHz less the bandwidth at
the highest. A miss at either end then shows in its own row. Both ends are printed as well
(`bw_low_kvco_mhz`, `bw_high_kvco_mhz`), and `peaking_db` is the larger of the two peakings.
`kvco_target_min_mhz_per_v` and `kvco_target_max_mhz_per_v` give the gain where the band's frequency
is also inside 5.62 to 5.90 GHz, the points where a target can really settle, and
`bw_target_high_kvco_mhz` the bandwidth at the highest of them. They gate nothing.

The window comparators trip within an allowance of their taps, not on them, so the KVCO ends are
taken over v_lo - A to v_hi + A, where the loop can really settle. A is stated once, as the max of the
row vwin_offset in signoff/nelquad.toml (5 mV), which the vwin bench holds every corner and seed to;
the model bench reads it from there and prints it as `vwin_allowance_mv`. `window_overlap_pct` is the
worst overlap of adjacent pickable bands inside the window narrowed by A at each end, where
comparators that trip early leave the least of it (as a share of the step, like the tuning bench's
overlap_pct). The load on vctrl is taken with the comparators clocked from the reference as the top
clocks them, ref held low. The results of the model bench are in the table under Results below.

## Lock from reset

`lock_us` is the worst lock time of the controller's RTL around the real-number model
(`tb/lock_run.sv`, compiled with Icarus in the run folder, see Real-number model, Running the benches)
over six targets and four core start phases. The targets are 5.62, 5.69, 5.76, 5.83 and 5.90 GHz, and
a count tie at the hold point of the middle band that the search can pick. The core of each run
starts 3 ns (the model's own delay), then a quarter, a half and three quarters of an fb2 cycle later
after core_en. fb2 toggles on every fb rise, so its cycle is 2 n_div / target, 11.1 ns at 5.76 GHz
with the fit's n_div of 32. The start phase sets where the fb2 edges fall in the controller's count
windows, and it moves the lock time by up to 4.9 us at one target, so a single phase can read short.
The runs read the fit file that the bench has just written, as many at a time as NQ_JOBS allows, and
the bench prints the spread of each target over the four phases. The bench fails when any run raises
error or does not lock.

### Lock judgement

A rise of locked does not show that the loop has settled. A detector that asks for fewer good count
windows raises it sooner and so improves lock_us. Each lock run therefore hands its first lock to the
lock judge (`tb/lock_judge.sv`, module lock_judge), which watches ref, fb, locked and f_vco for 2 us
from the rise of locked. The phase error is the fb rise less the reference rise it is paired with,
positive when fb lags. A lock is good when every check below holds.

| Check | Limit |
|---|---|
| f_vco against the target, at the flag and 1 us later | within 0.1 % |
| every phase error from 1 to 2 us after the flag, against the error at 2 us | within 2 ps |
| phase error at 2 us after the flag | within 50 ps |
| reference rises from 1 to 2 us after the flag | each paired with an fb rise within half a reference period |
| locked | high for the whole 2 us |

The 2 ps is a twentieth of the 43.5 ps unit interval at 23 Gb/s. The judge prints
`freq_error_pct` (the larger of its two reads), `phase_settle_ps`, `static_error_ps`, `phase_samples`
and `lock_ok`. The bench counts the runs with lock_ok = 0 as `lock_failures`, which the row
model_lock_cases holds at 0 at tt, ss and ff, and prints the largest phase_settle_ps of its runs as
`lock_settle_ps`.

To judge a lock in another testbench, compile `tb/lock_judge.sv` with it, instantiate
`lock_judge judge (.ref_clock(ref_clock), .fb(fb), .locked(locked), .f_vco(f_vco))` on the model's
signals, and call `judge.judge(target_hz, label, ok)` at the rise of locked. The task returns 2 us
and half a reference period later, and every figure line it prints begins with label when one is
given. The figures also stay in the instance (`judge.lock_ok`, `judge.phase_settle_ps` and so on).

The judgement separates the detector as built from one that asks for a single good window
(`tests/cases/lock_windows_cut.patch`, a deliberate test bug applied to a copy of the RTL). The table
gives the 24 runs of each corner in the model bench runs under Results, and those of the cut detector
from scratch runs on the same fit files.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase_settle_ps, detector as built | 0.001 to 0.016 | 0.003 to 0.248 | 0.001 |
| static_error_ps, detector as built | -1.21 to -1.20 | -2.42 to -2.37 | -1.02 |
| freq_error_pct, detector as built | at most 0.0007 | at most 0.0011 | at most 0.0007 |
| phase_settle_ps, one window | 0.07 to 5.04 | 0.28 to 26.1 | 0.01 to 1.41 |
| runs judged bad, one window | 5 | 18 | 0 |
| lock_us, one window | 13.58 | 14.15 | 15.20 |

The static error comes from the unequal up and down currents of the fit. The cut detector fails the
row at tt and ss. At ff its loop settles within 1.41 ps of its final error a microsecond after the
flag, so no run there fails. The frequency read stays below 0.021 % in every run, with the cut
detector as well, so it catches a flag raised while the oscillator is still off its target, not a
loop still settling in phase.

`tests/test_lock_run.py` checks the judge in about 3 s (33 tests). A testbench of synthetic edges
(`tests/cases/lock_judge_tb.sv`) gives known answers: a settled lock passes, a phase error that moves
1.5 ps over the judged microsecond reads 1.5 ps and passes with its sign kept either way, one that
moves 3 ps in either direction fails, static errors of 60 ps of either sign fail and 45 ps pass,
f_vco 0.2 % off at the flag or 1 us later fails, the larger of two frequency reads is kept in either
order, and a lost fb edge or a flag that falls fails. The lock run at 5.62 GHz on the ss fit of 21 December 2026 (schematic
core, `tests/cases/lock_fit_ss.txt`) passes as built and fails with the lock windows cut, and a start half an fb2 cycle later locks 2.1 us
sooner. Recorded logs of those two runs (`tests/cases/lock_run_ss_*.log`), with a figure left out,
given twice or garbled, test the bench's reading, and made-up logs test the worst over the phases,
in both orders, and the count of bad locks.

## Step comparison

The loop bench writes a fit file of its own in its run folder from the lock band's curve (its three fit
runs), the band step of its band estimate and the same block runs as above. These add about 6 CPU
seconds to a bench of 755 to 1,089 s (clean-clone run started at 06:17 on 22 December 2026). It then runs
`tb/step_run.sv` on the lock band and the lock point, with and without the 100 ps step, for twelve
reference cycles. Both the transistors' and the model's responses are taken as the stepped run less its
twin from the first cycle that carries the step, so that a preset off frequency drifts out.
step_agree_pct is the largest gap between the two over the last four cycles, each as a share of the
transistors' own correction in that cycle (the step less the error). The measure fails when the
transistors do not correct the step.

The loop bench at tt in the clean-clone run started at 06:17 on 22 December 2026 (full mode,
extracted quadrature core) gives the following, in ps, with step_agree_pct = 3.02 %.

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistors | -100.0 | -98.2 | -94.4 | -89.4 | -83.4 | -76.8 | -70.0 | -63.1 | -56.3 |
| model | -100.0 | -97.6 | -93.6 | -88.5 | -82.6 | -76.4 | -70.1 | -63.7 | -57.6 |

The same run reads lock = 1, a correction of 43.7 ps (42.4 ps for the model), a twin drift of
+1.10 ps a cycle and 27.51 mW, and took 927 CPU seconds (settling run 166 s, ten-cycle runs 325 and
329 s). Its block runs took 4.5 s, the vctrl load 1 s and each model run less than 0.01 s. At ss
step_agree_pct reads 5.12 % and at ff 10.94 % (Closed loop, Results).

The unit tests keep an earlier record of the loop bench at tt, whose lock band was 7 at 0.6900 V
(`signoff sim signoff/nelquad.toml loop --corner tt`, made on the schematic core before the
extraction entered the loop, step_agree_pct 4.9 %). Against that record the model at 1.3 times its
pump current (`+icp_scale=1.3`) reads 32.1 %, at 1/1.3 times 21.5 % and at 1.25 times 27.7 %, so a
loop gain 25 % off fails the row.
`tests/test_step_agree.py` keeps this as a test on the recorded response and its fit file
(`tests/cases/step_tt_full.txt`, `tests/cases/fit_loop_tt.txt`). Its other tests take both responses
from the continuous-time linear model: equal models read 0 %, a drift common to the step run and its
twin reads 0 %, a model whose error grows the wrong way reads above 20 %, and models at 1.3 and 1/1.3
times the pump current read 25 % and 30 %. One more test compares the recorded half-mode runs of the
loop bench at tt (`tests/cases/step_tt_half.txt`) with the linear model. They agree to 12.7 %, but the
record matches the continuous-time model best at about 1.15 times its pump current, so the linear
model at 1.3 times reads only 12.4 % against it. That case is kept as a listed miss, and the row is
judged against the sampled real-number model.

## Results

The figures below are the model bench's in the clean-clone run of `.ci/run` started at 16:40 on
22 December 2026: block runs on transistors with the extracted quadrature core, the linear model for
bandwidth and peaking, and the real-number model with the controller's RTL for lock. The window is
the bias cell's taps widened by the comparators' 5 mV allowance, the gain is the slope of the spline
through the reference runs, and C2 holds the vctrl load. Each target's cell gives the shortest and
longest lock time over the four start phases, in us.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp R (V) | 1.452 | 1.319 | 1.609 |
| window taps of the bias cell (V) | 0.440, 0.760 | 0.418, 0.722 | 0.462, 0.798 |
| vctrl load beside C2, band 7 at mid window (pF) | 0.823 | 0.792 | 0.859 |
| bands the search can pick | 3 to 9 | 1 to 6 | 5 to 12 |
| lowest local KVCO, v_lo - 5 mV to v_hi + 5 mV (MHz/V) | 218 (band 9) | 238 (band 6) | 195 (band 12) |
| highest local KVCO, v_lo - 5 mV to v_hi + 5 mV (MHz/V) | 371 (band 3) | 377 (band 1) | 342 (band 5) |
| bandwidth at the lowest and highest KVCO (MHz) | 2.127, 3.699 | 2.097, 3.422 | 2.137, 3.763 |
| bw_mhz (the end with the smaller margin) | 2.127 | 2.097 | 2.137 |
| peaking_db | 1.224 | 1.052 | 1.458 |
| window_overlap_pct (window narrowed by 5 mV at each end) | 75.6 | 60.0 | 99.3 |
| mode_shift_mhz (half less full mode, band 7 at 0.60 V) | +19.21 | +18.34 | +19.94 |
| lock at 5.62 GHz | 11.79 to 16.07 | 11.79 to 16.07 | 13.89 to 16.07 |
| lock at 5.69 GHz | 13.71 to 15.87 | 13.71 to 15.87 | 13.80 to 15.87 |
| lock at 5.76 GHz | 11.50 to 15.68 | 12.73 to 15.68 | 13.63 to 15.68 |
| lock at 5.83 GHz | 13.48 to 15.50 | 13.48 to 15.50 | 12.68 to 17.61 |
| lock at 5.90 GHz | 12.44 to 15.31 | 13.49 to 18.36 | 12.44 to 16.60 |
| lock at the tie (band, target) | 12.88 to 15.75 (6, 5.7355 GHz) | 13.76 to 15.82 (4, 5.7087 GHz) | 12.82 to 15.79 (9, 5.7207 GHz) |
| lock_us (worst target) | 16.08 (5.62 GHz) | 18.36 (5.90 GHz) | 17.61 (5.83 GHz) |
| lock_failures | 0 | 0 | 0 |
| lock_settle_ps | 0.016 | 0.248 | 0.001 |
| logic_failures, logic_oob_flagged | 0, 1 | 0, 1 | 0, 1 |
| cpu_s, of which the 24 lock runs | 154, 19.4 | 150, 18.1 | 179, 23.8 |

The worst lock leaves 1.64 us to the 20 us of lock_time, at ss, where 5.90 GHz lies between the hold
points of band 1 and band 0 and the search counts band 0 in a fifth trial (`doc/controller.md`).

The low end sets bw_mhz at every corner. The extracted core carries about 130 fF of wiring on each
tank node, which the varactors do not tune, so the gain on the pickable bands is lower than on the
schematic core with its 10 fF estimates (235 to 417 MHz/V at tt there). bandwidth_low holds with
4.9 % to spare at ss and bandwidth_high with 16 % at ff, while peaking reaches 1.458 dB at ff against
at most 1.5 dB. The gain still spans 1.58 to 1.76 to 1 over the pickable bands at a corner, against
the plan's +-20 %, which stays open as kvco_spread in `signoff/pending`. lock_us is set by the
controller's waits and the search, so the pump current does not move it.

## Pump-mirror fault

The fault `fault_pump_mirror` (`tests/faults/pump_mirror.patch`) doubles the widths and fingers of the
pump's up source and down sink (XM27 and XM29 in `cells/cp.spice`) and leaves their cascodes alone. It
reruns this bench at every corner and must fail bandwidth_high. In the clean-clone run started at
16:40 on 22 December 2026 it read bw_mhz 6.82, 5.93 and 7.25 MHz and icp_r_v 2.61, 2.23 and 3.00 V
at tt, ss and ff, so the row fails at every corner and the faults group passes. Icp does not quite
double, because the unchanged cascodes leave the doubled sources closer to triode.

## CPU time

In the clean-clone run started at 16:40 on 22 December 2026 the bench took 154, 150 and 179 CPU
seconds at tt, ss and ff, and its fault 370 s over the three corners, 852 s together. The same benches
took 54, 52 and 65 s in the clean-clone run started at 06:17, in a session on another machine,
where every bench of the run read about half the seconds it reads here. Of a corner's seconds the 12
or 13 oscillator runs take most, the 24 lock runs at four start phases, each ending 2 us after its
lock, take 18 to 24 s, and the controller's cases on the corner's fit about 14 s. At ss band 9, one
of the first anchors, falls outside the final set of bands. CPU seconds of the same deck vary by up
to about 40 % between runs an hour apart on one machine (Closed loop, Runs at once).

The bench's settings were chosen on the schematic core before the extraction entered the loop, in the
runs named below. Their CPU seconds were measured two runs side by side while the machine carried a
load of about 7, and read higher than those of the run above.

| Change | Measured against | CPU | Figures |
|---|---|---|---|
| fixed levels instead of a ramp a band | ramp runs of band 7, tt | 12 to 17 s a level and band, against 32 to 36 s a ramp | the ramp misses the gain by up to 9 % (table above) |
| serializer loads on the IP's bias | the loaded core of the tuning bench, band 7, 0.60 V, tt | 15.9 against 18.1 s | +0.12 MHz |
| serializer loads on a buffered copy of the IP's vbn, the deck shared with the pump bench's fits | the bench at tt before (run lev_model_tt against the sign-off run) | 109 against 117 s for the whole bench | bw_mhz 2.3388 against 2.3365 MHz, peaking 1.1216 against 1.1224 dB, lock_us unchanged at 16.537 |
| oscillator runs 4.0 instead of 4.5 ns | the same tt runs cut at 4.0 ns | about 11 % less | +0.10 to +0.29 MHz, gain within 0.5 MHz/V |
| oscillator runs 3.5 instead of 4.0 ns | the bench's runs at tt and ss cut at 3.5 ns | about 12 % less | same bands, KVCO ends within 1.1 MHz/V, bandwidth ends within 0.012 MHz |
| reset run of 3 cycles at 20 ps instead of 4 at 10 ps | the first tt run of the bench | 7.2 against 15.6 s | 273 against 272 ps |

The first anchors (bands 5 and 9) could follow the band step of the reference corner instead of
being fixed, which would save a run at ss. Stopping at 3.0 ns moved the frequencies by about 1.5 MHz
at tt and changed the set of pickable bands, so 3.5 ns is kept.

## Design failures and misses

| Failure | Cause | Fix or status |
|---|---|---|
| lock_us was read at one core start phase, and a lock was judged by its flag alone (design review R28): the ss tie target read 12.91 to 18.05 us over eight start phases against the 17.23 us reported, and with the detector cut to one good window every lock case still passed while lock_us at 5.62 GHz fell from 16.07 to 13.58 us | every run started the core 3 ns after core_en, and nothing looked at the loop after locked rose | every target runs at four start phases a quarter of an fb2 cycle apart and lock_us is the worst of them, and every lock is judged by its frequency and the settling of its phase error (Lock judgement); the cut detector now fails model_lock_cases at tt and ss |
| A ramp of 4 ns a sweep read band 7 up to 8 MHz high at 0.35 V and its gain up to 9 % low (tt, scratch runs ramp_b7 and rampup_b7) | the slice-B varactor gates settle through 20 kohm and 0.26 pF in about 6 ns | fixed-vctrl runs on one band and one run a band at v_hold, with the 1/f^2 form |
| bandwidth_high missed at tt (4.80 MHz) and ff (5.32 MHz) with the first loop (model bench runs at tt and ff, schematic) | the gain on the fastest band that the search can pick reaches 413 and 417 MHz/V inside vwin, against 230 and 185 MHz/V on the slowest, a spread of about +-30 % around the middle, where the loop needs +-20 % | a narrower window and a pump current centred on the measured gain (Bias generator, charge pump and loop filter, Loop gain over the operating range); met in the sign-off run |
| step_agree missed at tt (22.6 %) and ss (20.9 %), met at ff (7.1 %), with the 181 uA pump (`signoff sim signoff/nelquad.toml loop` at each corner, schematic, runs loop181_tt, loop181_ss and loop181_ff). The model corrected the step about 10 % faster than the transistors at tt | the model's C2 was the filter's 1.0 pF alone, and the varactors, pump and comparators add about 0.64 pF on vctrl | the bench adds the measured vctrl load to C2. Replayed on the recorded tt run, the model with 1.6 pF reads 3.0 % at tt, and with 1.55 pF 11.4 % at ff (step runs on those runs' fit files). Adding the load also raised the bandwidth at the high end, so the pump was re-centred at 169 uA |
| A unit test held the third-order loop below the second-order one | C2 costs phase margin, so the loop peaks more and its -3 dB point moves up (3.07 against 2.73 MHz for the plan's values) | the test now holds the opposite, as the plan's own figures show |
| The recorded transistor response does not reject the continuous-time model at 1.3 times the pump current (12.4 %) | the continuous-time model corrects more slowly than the sampled loop | listed miss in `tests/test_step_agree.py`; the loop bench compares with the sampled real-number model |
| The model bench read the highest gain inside the window at ff as 378 MHz/V (band 6), where runs every 25 mV read 384 MHz/V near 0.54 V, so bandwidth_high read 4.31 instead of about 4.41 MHz (design review R20) | the slope of a cubic in 1/f^2 is a parabola, which flattens the varactor's peak | the gain takes the slope of a spline through the same five reference runs; a unit test holds it to the scan |
| On the extracted core with the former fixed tank capacitor (14.35 um square) and bank bits (4.5 um wide, 4.5, 9, 18 and 36 um long), the bands at ss overlapped by 22.3 % at the window's taps (bands 7 and 8, a step of 59.3 MHz against 73 MHz of tuning a band in the 0.294 V window), against at least 30 %, and band 0 reached only 5.909 GHz, 9 MHz above the 5.90 GHz it must cover (scratch runs `signoff sim signoff/nelquad.toml tuning --corner ss` on 22 December 2026) | the drawn core's wiring lowered the bands, and the fixed load on each bank bit's switch side takes a larger share of a small bit's step, so bits 0 to 2 read 2.12, 4.37 and 8.87 LSBs at ss (fits of 1/f^2 over the 16 bands) | the fixed capacitor is drawn 14.35 x 13.35 um and bits 0 to 2 are drawn long (4.5 x 5.0, 4.5 x 9.45 and 4.5 x 18.3 um), so they read 1.98, 3.97 and 7.90 LSBs; band_overlap reads 43.6 % at ss (design review R22) |
