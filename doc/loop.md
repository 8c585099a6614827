# Closed loop

The loop is a type-II charge-pump PLL: the tri-state pfd (`cells/pfd.spice`) drives a cascoded pump
with a bootstrapped dump node (`cells/cp.spice`), which charges a second-order passive filter
(`cells/lf.spice`, 9 kohm, 55 pF and 1 pF) on vctrl. The quadrature core tunes upward with vctrl, and the
feedback divides by 32 through two CML stages, a CML-to-CMOS converter and three TSPC stages. The
analog top is `cells/nelquad.spice`, which holds three levels: `nelquad_core` (core, coils and the four
tank buffers), `nelquad_clock` (that, the dividers, the half-rate path and the sequence flop) and
`nelquad` (that, the bias, pfd, pump, filter, T4, T5 and the window comparators). T3 drives fb
through a buffer (clkbuf), and the reference passes through a twin of it to ref_buf, so both detector
inputs come from the same output stage into the same load (the pfd, T4 or T5, and 10 fF of wire).

## How lock is shown

A transistor loop settling from a phase error would take hours a corner in ngspice, so the loop bench
(`benches/loop.py`) shows lock with two runs, each named in its figures.

1. Fits. Two short runs at bands 7 and 8 give the band step, and the band nearest 5.76 GHz at 0.6 V is
   taken. Three runs at vctrl 0.40, 0.60 and 0.80 V give a quadratic fit of the frequency and its root
   at 5.76 GHz. In full mode these runs are the core alone with its tank buffers, because they only
   find the region. Two runs of the whole clock generator 25 mV either side of that root then give
   the slope and level there, and the quadratic about them (with the wide fit's curvature) sets the
   lock point and the oscillator gain (`settle_gain_mhz_per_v`, printed beside the wide fit's own
   slope, `settle_wide_gain_mhz_per_v`). One more run at the lock point gives the anchor, the first
   fb rise after 4 ns at the detector's input. That run also holds the reference's buffer, the pfd,
   T4 and T5, so fb carries the top's load, and it gives the delay from a reference edge to ref_buf.
   Every fit run is on transistors, with the serializer loads, at the bench's own corner.
2. Settling run (`settle_...`). Bias, pfd, pump and filter are transistors, with both detector
   buffers, T4 and T5 as the top has them. The oscillator is a phase integrator driven by the fitted
   frequency curve, and the divider a tanh of the phase over 32 with edges of about 60 ps, through
   200 ohm into a copy of T3's output stage, which drives fb_div. The run starts at the lock point
   with the reference 1 ns late and runs 1.6 us at a maximum step of 200 ps.
3. Ten-cycle runs (`tran_...`). Every block is a transistor, with vctrl preset to the lock point. The
   pump is enabled from the operating point, so its internal nodes start at their running values,
   and the detector's flops are preset idle (neither output high). fb sits high at the operating
   point and first rises at the anchor. The first reference edge is placed the reference buffer's
   delay ahead of it, so that ref_buf rises on the anchor and the detector's first event is a locked
   one. The ten cycles are counted from half a cycle after the anchor, and the runs stop 0.5 ns
   after the tenth counted edge. The step run delays the reference by 100 ps from the second of them,
   and its twin has no step.

`lock` is 1 when all of these hold:

- the settling run's phase error (fb less ref_buf at the pfd pins, at vdd/2) stays within 10 ps of
  its mean over the last 32 cycles, and the mean is within 50 ps,
- the twin run's static phase error (below) is within 50 ps,
- every feedback cycle of both ten-cycle runs holds exactly 32 rising zero crossings of the I tank,
- the step run ends with a correction of the right sign against its twin (the loop has removed part
  of the step) and with vctrl below the twin's.

The bench prints, for every reference edge of the twin run, the charge that the pump left on the
filter (C1 times the change on its plate plus C2 times the change on vctrl, read half a cycle after
each edge) against the charge that the edge's phase error asks for (the corner's mean pump current
times the error, read between ref_buf and fb). Their largest gap over the edges before the step is
printed as `tran_twin_start_gap_fc`. A gap within 3 fC (about 20 ps of pump current) means the pump
has settled before the step lands. The median gap from the step's cycle on is `tran_twin_gap_fc`,
charge that the pump delivers at zero phase error. In lock the loop cancels it with a static phase
error of minus that gap over the mean pump current, printed as `tran_static_error_ps` (fb less
ref_buf, negative when fb leads). The bench also prints the largest 20 to 80 % rise time of ref_buf
and of fb in the twin run (`tran_ref_rise_ps`, `tran_fb_rise_ps`).

The twin run removes what the preset gets wrong: the fit runs hold vctrl with a source, while in the
loop the oscillator's start-up moves vctrl by about 10 mV through the varactors, so fb starts about
20 ps off the anchor. That offset, and any drift from the time step, is common to both runs.

## Results

Figures of the loop bench in the clean-clone run of `.ci/run` started at 17:37 on 21 December 2026
(full mode, schematic for the loop, model for the step comparison), with both detector inputs
buffered (clkbuf), the window comparators behind source followers and preamplifiers, the gain at the
lock point from the close runs, the drain-switched enables, the 163 uA pump and the CPU levers below.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock | 1 | 1 | 1 |
| band, lock point (V) | 7, 0.6670 | 5, 0.7093 | 9, 0.6326 |
| gain at the lock point from the close runs, and from the wide fit (MHz/V) | 304, 302 | 277, 269 | 363, 323 |
| settling run at 1.6 us, mean error and spread over the last 32 cycles (ps) | 3.58, 1.50 | 7.25, 4.94 | -0.38, 0.99 |
| ten-cycle runs, VCO cycles in every fb cycle | 32 | 32 | 32 |
| correction of the 100 ps step after nine cycles, transistors and model (ps) | 39.7, 40.6 | 32.4, 33.3 | 53.0, 53.2 |
| step_agree_pct | 8.25 | 9.85 | 5.66 |
| vctrl, step run less twin, at the end (mV) | -24.6 | -14.1 | -23.6 |
| twin, steady charge gap (fC a cycle) and static phase error (ps) | -0.19, +1.2 | -0.14, +1.0 | -0.41, +2.0 |
| twin, largest departure of the gap before the step (fC) | 1.76 | 0.99 | 5.46 |
| twin, 20 to 80 % rise of ref_buf and fb at the detector (ps) | 45.6, 46.1 | 62.3, 63.0 | 33.9, 34.2 |
| power, twin run (mW) | 27.29 | 20.85 | 35.17 |
| CPU: settling run, step run, twin run (s) | 489, 773, 794 | 481, 638, 633 | 505, 1,120, 1,122 |
| CPU: whole bench (s) | 2,371 | 2,075 | 3,097 |

The final vctrl difference is read 0.5 ns after the tenth counted edge now, where the runs used to
stop later, so it differs from earlier runs while its sign, the part that lock uses, is unchanged.
The lock points moved by +8.5, -2.1 and +18.4 mV against the run started at 13:59 the same day, with
the drain-switched enables (doc/bias.md).

The twin runs of the run started at 09:02 the same day carried a steady 6.64, 9.55 and 4.89 fC a
cycle at tt, ss and ff, which in lock asks for -40, -70 and -24 ps of static phase error. It was a
detection offset, not a leak. T3's output inverter drove the pfd, T4 and 10 fF with 173 to 183 ps
edges at ss, against 60 ps on the reference. The pfd and pump alone, open loop at zero error (scratch
deck offset, schematic), took 6.66, 9.37 and 3.77 fC a cycle with T3 driving the pfd, within 1.1 fC
of those gaps, and -0.34, -0.43 and -0.09 fC with the buffers. The errors are now read at ref_buf and
fb, the detector's inputs, and the ten-cycle runs place the reference that much ahead of the anchor
that its buffer's delay (115.6, 154.4 and 90.9 ps) puts ref_buf's first edge on it.

The close runs moved the gain at the ff lock point from 317 to 366 MHz/V in the run started at 13:59,
and step_agree at ff from 12.0 % to 5.7 %. At tt and ss step_agree rose from 2.9 and 2.6 % in the
09:02 run to 8.9 and 8.2 % at 13:59, and 8.3 and 9.8 % now, with the transistors correcting the step
about 2 to 3 % less than the model at the last cycle. That rise came with the detector buffers (6.9
and 5.9 % at tt and ss in loop bench runs with the buffers and the former comparators, before the
close runs) and was not traced further.

At ff the twin's gap departs by 5.46 fC on the anchor edge (4.39 fC in the run started at 13:59), the detector's first event, against the
3 fC that marks a settled pump, while the edge before the step departs by less than 1 fC. The first
12 ns of the same deck with the pump held off from the operating point (scratch deck ffstart,
schematic) show the filter's charge climbing the same way (5.5 fC from 6 to 11 ns against 5.1 fC
with the pump on), so it is a start-up charge from another load on vctrl, which was not traced
(pending, twin_start_ff). The step lands on a settled pump.

Half mode (`make loop MODE=half`) was not run with this version. The CPU of the ten-cycle runs fell
by 11 to 23 % against the run started at 13:59, and that of the settling runs by 2 to 4 % (Levers for
the CPU budget, below). The settling run holds 38 more devices than in the 09:02 run (both buffers,
T3's output stage, T4 and T5), and the top's window comparators decide on every reference cycle with
70 devices.

## Running the bench

`make loop` and `make bench` print each simulation's start and end as the benches run, with the wall
time and CPU seconds it took, because a loop bench takes many minutes. `signoff sim` keeps a bench's
own output in the run's command.log, so the benches also append these lines to the file named by
`NQ_PROGRESS`, which make sets to build/progress.log and follows. For example:

```
01:55:05 loop tt: tran_step: started
02:10:51 loop tt: tran_step: ended after 947 s (906 s of CPU)
```

## CPU time

The plan estimated a ten-cycle run at 32,000 steps and about 6 minutes of CPU. With the settings below
it takes about 27,200 time points at tt, 21,000 at ss and 33,900 at ff (the clean-clone run's
points up to the present stop), and took 742 to 1,262 CPU seconds (12 to 21 minutes) in that run. A
ten-cycle run holds 495 MOS devices and 120 rppd resistors on the kit's OSDI models,
and every time point costs about 30 ms of CPU, nearly all of it in evaluating those models. The cost of a run is therefore its number
of time points, and ngspice's truncation-error control sets that number, not the maximum step. At
the default trtol of 7 the step stays between 1.2 and 2.6 ps (median 1.6 ps, about 110 a VCO cycle),
so a maximum step of 1/100 or 1/50 of a VCO cycle costs the same. The settling run holds about 230
devices (bias, pfd and pump with their rppd resistors). With a 50 ps maximum step it took about
100,000 points over 3 us, of which the edges at the pfd take about 40,000. It ran 2 us at a
100 ps maximum step, about 52,000 points, then 1.6 us, about 47,000, and now 1.6 us at a 200 ps
maximum step, about 41,600.

The bench sets the following, as constants in `benches/loop.py` and, for the fits, in
`benches/oscillator.py`.

| Run | Setting | Effect at tt |
|---|---|---|
| ten-cycle runs | trtol=15 | the median step grows from 1.6 to 2.2 ps and the points fall by 27 % |
| ten-cycle runs | trtol=20 | 12 % fewer points than trtol 15, for a step-minus-twin difference within 0.53 ps (below) |
| ten-cycle runs | gminsteps=0 noopiter | the operating point is found by source stepping at once, in 9 s instead of 35 s |
| settling run | no serializer supply or bias | the 50 devices of a bias cell that only fed the serializer loads are gone |
| settling run | 2 us at a 100 ps maximum step | 47 % fewer points and 42 % less CPU than 3 us at 50 ps, for lock figures within 1.4 ps (below) |
| settling run | 1.6 us instead of 2 us | 19 % fewer points; the lock figures of the sign-off run's 2 us waveforms read at 1.6 us stay locked with the mean within 3.5 ps and the spread within 2.5 ps (below) |
| fits | reltol=1e-3, 100 steps a VCO cycle | a third fewer points and CPU seconds for the same frequencies (ff, below) |
| fits | wide runs on the core alone in full mode, the close runs and the anchor on the clock generator | at ff, band 9 (scratch runs widealone against the loop bench at ff, schematic): lock point 0.6142 against 0.6143 V, gain 366 against 365 MHz/V, 73 instead of 214 CPU seconds of wide runs |
| settling run | 200 ps maximum step instead of 100 ps | 10 to 12 % fewer points, lock figures within 0.15 ps (mean) and 0.85 ps (spread) at every corner (Levers for the CPU budget, below) |
| ten-cycle runs | stop 0.5 ns after the tenth counted edge instead of half a cycle | 3.6 % fewer points, every figure unchanged but the final vctrl (below) |
| anchor run | reference edges at 2 ns and one period later, stop 8 ns instead of 11 ns | 27 % fewer points, the anchor and the reference's delay unchanged to 0.002 ps (below) |
| ten-cycle runs | reltol=1e-3 trtol=2 instead of trtol=20 | the same truncation tolerance and points, Newton's tolerance loosened, the step-minus-twin difference within 0.14 ps at tt for about 6 % less CPU (below) |
| ten-cycle runs | the KLU solver instead of the default sparse solver | the same points (8,813 against 8,818 in the first 15 ns at ff), the waveforms within 10 nV at tt, 10.6 % less CPU at tt and 10.7 % at ff (below) |

The operating point of the whole loop is found only by source stepping: direct Newton, dynamic gmin
stepping and true gmin stepping fail first. Going straight to source stepping reaches the same point
(the supply current at time zero differs by 0.13 %), and the ten-cycle runs with both settings hold
the step-minus-twin difference to 0.04 ps. The fits and the settling run keep ngspice's default search, because dynamic gmin stepping
succeeds there.

The truncation tolerance stays that of reltol 1e-4. Loosening reltol to 1e-3 at the same trtol halved
the time of a ten-cycle run but moved the phase errors by up to 17 ps in three cycles, as a larger
truncation tolerance does (trtol 50 moves the twin's errors by up to 31 ps, though its difference
from the step run by only 1.6 ps). reltol 1e-3 with trtol 5 keeps the truncation tolerance of trtol
50 at reltol 1e-4 and gave the same 3,570 points in the first 12 ns, for 6 % less CPU. That lever,
Newton's tolerance alone, was first left, and is now taken as reltol 1e-3 with trtol 2 (Levers for
the CPU budget). chgtol 1e-13 left every point in place, so the charge tolerance does not limit the
step.

### How each setting was measured

Settling run, 2 us at a 100 ps maximum step against 3 us at 50 ps. Each run is the bench's own
settle_deck with the bench's own fits, run alone from a scratch script (schematic, one ngspice a run,
machine load about 7). The tt pair shares one fit and ran on the 200 uA pump. The ss and ff runs at
3 us ran on the 200 uA pump, and those at 2 us on the 156 uA pump with the detector preset idle.

| Run | Points | CPU (s) | Mean error at 2 us, spread (ps) | Mean error at 3 us, spread (ps) | Within 10 ps of the final value from (us) |
|---|---|---|---|---|---|
| tt, 3 us at 50 ps (reference) | 100,482 | 727 | -1.71, 0.98 | -3.34, 0.56 | 1.15 |
| tt, 2 us at 100 ps | 52,819 | 425 | -1.59, 0.79 | | 1.09 |
| ss, 3 us at 50 ps, 200 uA | 94,923 | 612 | -1.26, 0.98 | -4.66, 0.87 | 1.41 |
| ss, 2 us at 100 ps, 156 uA | 50,749 | 383 | -4.16, 1.29 | | 1.40 |
| ff, 3 us at 50 ps, 200 uA | 104,171 | 658 | -1.93, 0.57 | -2.59, 0.50 | 0.99 |
| ff, 2 us at 100 ps, 156 uA | 55,109 | 403 | -3.68, 0.67 | | 1.05 |

At tt the two runs differ by at most 1.36 ps in any cycle (at 0.78 us) and by 0.12 ps over the last
32 cycles. Every run is within 10 ps of its final error by 1.41 us, so 2 us leaves at least 0.59 us of
settled cycles, three times the 32 cycles that the lock figure reads. A 500 ps step failed at ff (see
the table below), and 100 ps did not. The present 169 uA pump settles faster than the 156 uA one.

The settling waveforms of the clean-clone run of `.ci/run` started at 07:29 on 21 December 2026, at 2 us
(schematic), read up to an earlier stop, give these lock figures over the last 32 cycles. The run is causal, so a
shorter run gives the same figures up to its stop. The run now stops at 1.6 us.

| Stop | tt: mean, spread (ps) | ss | ff | Points, tt |
|---|---|---|---|---|
| 1.4 us | 4.02, 1.90 | 8.82, 3.62 | 0.89, 1.55 | 37,681 |
| 1.5 us | 2.32, 1.58 | 6.04, 2.38 | -0.30, 1.27 | 40,249 |
| 1.6 us | 0.93, 1.46 | 3.44, 2.48 | -1.10, 0.98 | 42,806 |
| 1.8 us | -1.05, 1.11 | -0.60, 1.78 | -2.25, 0.75 | 47,917 |
| 2.0 us | -2.32, 0.78 | -3.00, 0.97 | -2.90, 0.65 | 53,017 |

All figures are schematic figures at tt. The reference is the loop bench at tt with the former
settings, and each candidate is one of that bench's decks with one setting changed, run on its own.

First 12 ns of the ten-cycle step run (pump enabled at 8.4 ns), two runs side by side:

| Setting | Time points | CPU (s) |
|---|---|---|
| trtol 7 (reference) | 6,939 | 242 |
| chgtol 1e-13 | 6,939 | 222 |
| trtol 20 | 4,539 | 195 |
| trtol 50 | 3,570 | 148 |
| reltol 1e-3, trtol 5 | 3,570 | 139 |

Whole ten-cycle runs. The difference is the step run's phase error less the twin's at the ninth cycle
after the enable, and its change is the largest change in any cycle against the reference.

| Setting | Time points (step, twin) | CPU (s) | Difference (ps) | Change (ps) | Correction (ps) | vctrl step (mV) | Twin drift (ps a cycle) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| trtol 7 (reference) | 37,718, 37,651 | 1,126, 1,118 | -42.77 | | 57.23 | -22.69 | -4.82 | 25.988 |
| trtol 15, source stepping | 27,709, 27,639 | 864, 846 | -42.78 | 0.04 | 57.22 | -20.94 | -3.92 | 25.988 |
| trtol 50 | 18,966, 19,029 | 602, 567 | -41.21 | 1.56 | 58.79 | -23.80 | -2.30 | 25.990 |

The reference ran while the machine was loaded more heavily (load average about 8 against 4 to 5), so
its CPU seconds read up to about 20 % high. The time points are the fair comparison. trtol 50 moves
the difference by 1.56 ps, more than the 1 ps that the comparison with the model can take, so trtol
stayed at 15, where the difference holds to 0.04 ps (it is now 20, see the levers below). Every VCO count stays 32.

Settling run, whole 3 us:

| Setting | Time points | CPU (s) | Mean error (ps) | Spread (ps) |
|---|---|---|---|---|
| maximum step 50 ps (reference) | 100,558 | 784 | -3.366 | 0.527 |
| maximum step 500 ps | 61,145 | 595 | -3.107 | 0.519 |
| maximum step 500 ps, trtol 15 | stopped at 58 ns | | | |
| maximum step 500 ps, at ff | stopped at 0.93 us | | | |

A 500 ps maximum step saves 39 % of the points at tt and moves the mean error by only 0.26 ps, but
the same run at ff stopped (see the design failures below), so the settling run does not take a
500 ps step. The error still creeps after 2 us (about -1.7 ps at 2 us and -3.3 ps at 3 us at tt, and
-1.3 and -4.7 ps at ss), as the charge on C1 settles. That tail is far inside the 50 ps and 10 ps that
the lock figure allows, so the run now stops at 2 us with a 100 ps step (see the settling-run table
above).

The fit runs (band estimate, three fit runs and the anchor run) take about 125 points a cycle at
reltol 1e-4, set by the truncation control. At reltol 1e-3 with the step held to 100 a cycle they
read the same frequencies. The table compares the decks of the ff bench (scratch runs fit1 and anchor
with variants v0, v1 and v2, schematic, run four at a time).

| Setting | fit run at 0.60 V | anchor run at the lock point | anchor fb edge | CPU, fit and anchor (s) |
|---|---|---|---|---|
| reltol 1e-4, at most 50 steps a cycle (former) | 5.74529 GHz | 5.76214 GHz | 5.3343 ns | 71, 132 |
| reltol 1e-3, 100 steps a cycle (used) | 5.74487 GHz | 5.76159 GHz | 5.3345 ns | 47, 88 |
| reltol 1e-3, 50 steps a cycle | 5.73971 GHz | 5.75650 GHz | 5.3390 ns | 29, 62 |

At 50 steps a cycle the trapezoidal rule reads about 5 MHz low and moves the anchor by 4.7 ps, so the
fits take 100 steps a cycle. At tt the pfdcp bench's fits then read 5.6618, 5.7306 and 5.7946 GHz at
0.40, 0.60 and 0.80 V against 5.6605, 5.7303 and 5.7944 GHz before, and the gain 321 against
322 MHz/V (run nelquad.sim.pfdcp at tt, schematic).

### CPU time and figures a corner

Schematic figures of the loop bench run alone with `signoff sim` and NQ_JOBS=2 (after), against the
sign-off run of `make test` (before), in CPU seconds. CPU seconds move by up to about 20 % with the
load from other runs on the machine, so the time points above are the firmer comparison.

| Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fits (six runs) | 417 | about 415 | 294 | 226 | 512 | unchanged |
| settling run, 3 us | 634 | 606 | 632 | 446 | 627 | 608 |
| ten-cycle run with the step | 893 | about 630 | 711 | 433 | 1,176 | 1,091 |
| ten-cycle twin run | 870 | about 630 | 698 | 472 | 1,161 | 1,063 |
| whole loop bench | 2,814 | about 2,281 | 2,335 | 1,577 | 3,476 | about 3,274 |

At tt the ten-cycle runs come from the bench run with the 500 ps settling step (2,044 s in all), and
their split is read from the process times. At ff that bench stopped in its settling run, so the
ten-cycle runs' CPU seconds are their process times (load average below 2.5). At tt and ff the
settling run was run again alone from the bench's own deck with the 50 ps step, and the totals there
add up the runs.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| settling run, mean error (ps) | -3.37 | -3.33 | -1.7 | -1.71 | -2.6 | -2.57 |
| settling run, spread (ps) | 0.53 | 0.72 | 0.57 | 0.82 | 0.49 | 0.49 |
| VCO cycles in every fb cycle | 32 | 32 | 32 | 32 | 32 | 32 |
| correction after nine cycles (ps) | 57.23 | 57.22 | 54.9 | 54.44 | 66.1 | 67.0 |
| vctrl, step run less twin (mV) | -22.7 | -20.9 | -20.4 | -22.3 | -19.4 | -22.9 |
| twin drift (ps a cycle) | -4.8 | -3.9 | -2.8 | -1.3 | -5.0 | -4.6 |
| power (mW) | 25.99 | 25.99 | 19.9 | 19.86 | 33.5 | 33.50 |

The correction holds to 0.01 ps at tt and moves by 0.46 ps at ss and 0.9 ps at ff. At ff, the worst
corner, a step and twin pair at trtol 7 was run beside the bench's trtol 15 pair from the same decks
(scratch decks tran_step_t7 and tran_twin_t7, schematic). The step-minus-twin difference moves by
0.07 ps in the first cycle after the step and grows to 0.87 ps at the ninth, and the correction reads
66.13 ps at trtol 7 against 67.00 ps at trtol 15. That is within the 1 ps that the comparison with the
model can take, so trtol 15 stayed then. Every count is 32 in both pairs. trtol 15 takes 36,223 points
against 49,583 at trtol 7, and 1,091 and 1,063 CPU seconds against 1,284 and 1,248. The settling run changes only by leaving out the serializer's bias,
which moves its time points, and its spread by up to 0.25 ps (ss). It saves only 3 to 4 % of that run.

The loop bench does not reach 1,300 CPU seconds a corner. The two ten-cycle runs alone take about
1,250 s at tt, and trtol 50 already moves the step-minus-twin difference by 1.6 ps. Four more levers
were tried on the ten-cycle decks of the sign-off run at tt and ff (scratch decks v_, t20_, t25_ and the
snapshot decks, schematic, run four at a time):

| Lever | Time points, step and twin (tt; ff) | Largest change of the step-minus-twin difference | Taken |
|---|---|---|---|
| serializer loads biased from the IP's vbn through an ideal buffer, without their own bias cell | 31,968 and 31,641 against 31,971 and 31,643; 40,202 and 41,041 against 40,198 and 41,038 | 0.016 ps at tt, 0.012 ps at ff; power and the vctrl step unchanged to 0.01 mW and 4 uV | yes |
| trtol 20 instead of 15 | 28,201 and 28,055; 35,474 and 35,868 (12 % fewer) | 0.53 ps at tt, 0.52 ps at ff (the tenth cycle); every count 32, power within 0.001 mW | yes |
| trtol 25 instead of 15 | 25,168 and 25,156; 31,728 and 32,282 (21 % fewer) | 1.12 ps at tt (the tenth cycle), 0.64 ps at ff | no |
| one run up to the step, saved with snsave and continued twice with snload and resume | | resume crashed (signal 11) on the ten-cycle deck with the kit's OSDI models; on a small RC deck it continued exactly | no |

The buffered bias leaves the points unchanged and saves about 5 % of a whole clock generator run
(band 7 at tt side by side: 31.3 against 33.1 CPU seconds), and more in the benches that run the core
alone (28 % in a tuning deck). trtol 25 moves the difference by more than the 1 ps that the comparison
with the model can take at tt, and trtol 20 by about half of it, so the ten-cycle runs take trtol 20.
Against trtol 7 at ff the difference at trtol 15 was 0.87 ps less negative at the ninth cycle (above),
and trtol 20 moves it back by 0.33 ps at that cycle, so it stays within 1 ps of the tighter run there too. The twin
alone moves more (5.4 ps over ten cycles at tt), because the step size changes the oscillator's
numerical frequency, which the twin then cancels.

### Levers for the CPU budget

The clean-clone run of `.ci/run` started at 13:59 on 21 December 2026 took 14,070 CPU seconds, against
the 12,600 that CI allows, and its loop bench took 8,622 of them. The levers below were measured on
that run's own decks, which its run folder keeps, with one setting changed, and each is compared with
that run's figures (the reference). The scratch decks ran through `benches/simulate.py`, at most three
at a time, while the machine carried a load of 4 to 7, so their CPU seconds read up to 20 % high, and
the points are the fair comparison. Where a lever only ends a run earlier, the reference waveforms were
read up to the new stop, which gives exactly what the shorter run gives, because a transient is causal.
All figures are schematic figures.

The points of the ten-cycle runs (step run of the reference):

| Corner | Points | Before the first counted cycle | Before the anchor | Median step | Steps at the 3.47 ps maximum |
|---|---|---|---|---|---|
| tt | 28,264 | 3,462 (12 %) | 2,227 | 2.13 ps | 3 % |
| ss | 21,742 | 2,724 (13 %) | 1,771 | 2.98 ps | 40 % |
| ff | 35,092 | 4,489 (13 %) | 2,876 | 1.64 ps | 3 % |

fb first falls 16 VCO cycles into the run (2.7 to 3.7 ns) and first rises on the anchor, a whole fb
cycle after the start, so the time before the anchor is the divider's own start. It could only be
shortened by presetting the TSPC stages, which failed before (design failures). The half cycle from
the anchor to the first counted cycle holds the detector's first event, which the pump-start check
reads. Neither was cut. The last half cycle was read by nothing but the final vctrl, because the filter
read after the tenth counted edge falls about 1 ps after the stop, so the runs now stop 0.5 ns after
that edge. In the first 2 ns at ff (`rusage`), ngspice took 4.6 Newton iterations an accepted point and
rejected 20 % of its points, and loading the device models took 84 % of the analysis time. KLU in
place of the default sparse solver took the same CPU in the first 3 ns at ff (60.3 against 60.6 s),
which the operating point's source stepping fills, but over the first 15 ns it took 10.6 % less at tt
(192 against 214 s) and 10.7 % less at ff (239 against 267 s), each pair side by side on the decks of
the clean-clone run started at 18:46 (scratch folders klu and kluff), with the same points and the
waveforms within 10 nV at tt. The ten-cycle runs now use KLU. It took 18 to 33 % more CPU on the small
decks of the oscillator fits and the tuning and core benches, 3 % less on the anchor run and the pump
bench's locked run, and nothing on the settling run, so those keep the sparse solver. Also measured on the 18:46 run's decks and not taken (scratch
folders settle and klu, schematic): Gear integration in the settling run took 38 % more points and 46 % more CPU
in its first 200 ns; reltol 1e-3 with trtol 0.7 there stopped with a time step too small at 78 ns; vntol 1e-5
with abstol 1e-10 in a ten-cycle run saved 2 % of its Newton iterations; and eight copies of one deck run
together took 23 % more CPU each than one alone, four copies 14 %, so six simulation slots in place of
eight would save about 4 % for a longer run. The whole loop
bench at tt with KLU (`signoff sim signoff/nelquad.toml loop --corner tt` on 21 December 2026,
schematic) read the correction as 40.12 against 40.11 ps, the static phase error as +1.53 against
+1.54 ps, the twin's start gap as 1.790 against 1.792 fC and the power as 27.294 mW in both, against
the clean-clone run started at 18:46, and its ten-cycle runs took 681 and 669 CPU seconds against 892
and 816, on a machine less loaded than in that run. The same 3 ns with the window comparators left out took 58.1 against 66.2 s, 12 % for 70 of the
495 MOS devices.

Ten-cycle runs, the reference waveforms read up to a stop after the tenth counted edge:

| Stop after the tenth edge | tt: vctrl step (mV) | ss | ff | Every other figure |
|---|---|---|---|---|
| half a cycle (reference) | -21.05 | -20.54 | -18.81 | |
| 1.0 ns | -23.47 | -24.22 | -23.31 | unchanged |
| 0.5 ns (taken) | -25.58 | -14.59 | -24.68 | unchanged |

The step-minus-twin difference, the correction, every count, the twin's gaps, static error, drift and
rise times read the same to the last digit, and the power within 0.006 mW. Only the final vctrl moves,
whose sign alone enters the lock figure. 0.5 ns saves 2.28 ns of about 64 ns, 3.6 % of the points.

At ss 40 % of the steps sit at the maximum step, so the ss pair was run again at 40 steps a VCO cycle
(4.34 ps) with the new stop (scratch folder tenss). It took 20,361 and 20,565 points against 20,979
and 21,119 for the reference up to the same stop, 3 % fewer, because the truncation control then
sets the step. The step-minus-twin difference moved by up to 0.32 ps (the tenth cycle), the twin's
errors by up to 4.9 ps, its static error from +1.85 to +0.70 ps and the correction from 32.19 to
32.50 ps, with every count 32. That is too little saving for the change, so the ten-cycle runs keep
50 steps a cycle.

Newton's tolerance was then loosened alone. reltol 1e-3 with trtol 2 keeps the truncation tolerance
of reltol 1e-4 with trtol 20. The tt pair of the loop bench run with the new stop (`signoff sim`,
below) was run again with that option (scratch folder newton):

| Figure at tt | trtol 20, reltol 1e-4 (reference) | trtol 2, reltol 1e-3 |
|---|---|---|
| points, step and twin runs | 27,265, 27,187 | 27,264, 27,221 |
| CPU, step and twin runs (s), not side by side | 903, 880 | 837, 833 |
| largest change of the step-minus-twin difference (ps) | | 0.135 (the tenth cycle) |
| largest change of the twin's errors (ps) | | 0.04 |
| correction (ps) | 40.49 | 40.63 |
| twin: steady gap (fC), static error (ps), largest departure (fC) | -0.536, +3.20, 1.69 | -0.568, +3.39, 1.70 |
| power (mW), VCO cycles a fb cycle | 27.500, 32 | 27.500, 32 |

The points do not move, so the CPU falls only by the Newton iterations saved, about 6 %, and the
difference stays well inside the 1 ps. The ten-cycle runs now take this option. It was measured at tt
alone, and the loop bench was run again with it at tt (below).

Reading the filter a quarter cycle after each edge, so that the runs could stop earlier still, was
tried on the same waveforms and not taken. The reading carries a ripple of about 0.5 fC either way
with a period of 0.69 ns (1.44 GHz, the level converter's output). As the read moves from 0.2 to 0.5 of a cycle after the edge, the twin's
steady gap at tt swings between -0.60 and +0.14 fC and its largest departure before the step between
0.29 and 3.08 fC, and at ff the departure between 1.58 and 4.77 fC. Note that tran_twin_start_gap_fc
and the 3 fC that marks a settled pump are read on this ripple.

Settling run, the reference's deck at each corner with its maximum step or trtol changed (scratch
folder settle):

| Setting | tt: points, CPU (s) | mean, spread (ps) | ss: points, CPU | mean, spread | ff: points, CPU | mean, spread |
|---|---|---|---|---|---|---|
| 100 ps, default trtol (reference) | 47,179, 509 | 4.26, 1.25 | 44,916, 502 | 7.96, 3.86 | 49,026, 516 | 0.26, 1.09 |
| 200 ps (taken) | 41,607, 475 | 4.37, 1.35 | 40,231, 518 | 7.82, 4.71 | 43,018, 542 | 0.26, 1.02 |
| 100 ps, trtol 20 | 34,522, 381 | 4.42, 1.49 | 32,560, 344 | 7.90, 1.86 | 36,230, 384 | 0.49, 2.69 |
| 200 ps, trtol 20 | 29,379, 345 | 4.55, 1.19 | 27,889, 291 | 7.99, 2.55 | 30,521, 316 | 0.41, 1.90 |

Over the last 60 cycles at tt the run takes 157 points a cycle. About 37 of them fall in the 3.6 ns
between the rising and the falling group of edges, where the maximum step sets the step, about 80
within 1 ns of the rising edges of ref_buf and fb (detector, pump pulse, T4 and T5) and about 30 at the
falling edges. A 200 ps step halves the first group, and trtol 20 thins the edges. The spread is the
largest departure over 32 cycles whose errors alternate by about 1.5 ps from cycle to cycle (T4 and T5
divide by two) and still creep, so it moves with small changes in the path. With trtol 20 it moved by
up to 2.0 ps (ss, 100 ps) and 1.6 ps (ff), beyond the 1 ps allowed, so the run keeps the default trtol.
An earlier stop moves the mean too far: the reference read at 1.55 us gives means 0.62, 1.45 and 0.39
ps higher at tt, ss and ff, and at 1.5 us 1.45, 2.76 and 0.84 ps higher. The tt deck without T4 and T5 (scratch
folder settle_t45) took 47,012 points and 381 CPU seconds and read 4.27 and 1.56 ps. Their 26 devices
cost CPU at every point but add no points, and they stay, because they are the loads that the top
puts on the detector's inputs.

Anchor run, the reference's deck with its two reference edges at 2 ns and one period later instead of
4 ns, stopped at 8 ns instead of 11 ns:

| Corner | Anchor fb edge (ns) | Reference to ref_buf (ps) | Points |
|---|---|---|---|
| tt, reference and 8 ns | 5.7457, 5.7457 | 115.6444, 115.6444 | 6,371, 4,643 |
| ss | 6.3664, 6.3664 | 154.3851, 154.3867 | 6,370, 4,642 |
| ff | 5.3975, 5.3975 | 90.9301, 90.9301 | 6,373, 4,645 |

The close runs were read up to an earlier stop as well. At 5.5 ns instead of 6 ns the lock point moves
by 0.22 to 0.31 mV and at 5 ns by 0.75 to 1.04 mV, because the frequency still creeps (the ten-cycle
runs' VCO period grows by about 0.05 % from 3 to 20 ns), so the close runs keep 6 ns.

The loop bench was run whole at tt with the levers (`signoff sim signoff/nelquad.toml loop --corner
tt`, NQ_JOBS=3, schematic for the loop and model for the step comparison, machine load about 4 to 6),
once before Newton's tolerance was loosened and once with every lever taken. ss and ff were not run
again with the levers.

| Figure at tt | Clean-clone run | Levers but Newton's tolerance | Every lever |
|---|---|---|---|
| lock, settle_lock | 1, 1 | 1, 1 | 1, 1 |
| settling run, mean error and spread (ps) | 4.26, 1.25 | 4.37, 1.35 | 4.37, 1.35 |
| VCO cycles in every fb cycle | 32 | 32 | 32 |
| correction after nine cycles, transistors and model (ps) | 40.497, 41.544 | 40.492, 41.544 | 40.627, 41.544 |
| step_agree_pct | 8.886 | 8.869 | 8.364 |
| vctrl, step run less twin (mV) | -21.05 | -25.54 | -25.51 |
| twin: steady gap (fC), static error (ps), largest departure before the step (fC) | -0.536, +3.198, 1.689 | -0.536, +3.200, 1.690 | -0.568, +3.391, 1.697 |
| twin drift (ps a cycle) | 1.543 | 1.542 | 1.538 |
| power (mW) | 27.500 | 27.500 | 27.500 |
| points: settling, step, twin and anchor runs | 47,179, 28,264, 28,189, 6,371 | 41,607, 27,265, 27,187, 4,643 | 41,607, 27,264, 27,221, 4,643 |
| CPU: settling, step, twin and anchor runs (s) | 509, 991, 1,005, 119 | 460, 903, 880, 110 | 465, 822, 836, 96 |
| CPU: whole bench (s) | 2,871 | 2,616 | 2,471 |

With every lever the step-minus-twin difference moves by at most 0.13 ps in any cycle against the
clean-clone run and the twin's errors by 0.04 ps. The bench took 14 % less CPU at tt, more than its
points give, because the machine carried less load than in the clean-clone run. Taking each lever's
share of points at each corner as its share of CPU (the settling run's CPU fell 10 % for 12 % of its
points), and 6 % off the ten-cycle runs for Newton's tolerance, the loop bench is expected at about
2,610, 2,120 and 3,100 s at tt, ss and ff, 7,830 in all against 8,622.

The whole CI run is then expected at about 12,700 CPU seconds with its faults. The loop bench is taken
as above, the core bench and the drawn bench with the fault that runs it at 20 % less, the pump
bench's locked runs at 30 % less and the vwin bench at 13 % less (side-by-side runs in doc/qvco.md,
doc/pump.md and doc/logic_cells.md), and the rest as in the clean-clone run. With this run's 14 % at
tt in place of the points for the loop, the figure is about 12,300. That is about 1,500 over the
11,000 that the modes bench and the model bench's two new oscillator runs leave. The ten-cycle runs,
some 5,600 CPU seconds, hold the rest: their truncation tolerance is bound by the 1 ps on the
step-minus-twin difference, their maximum step saves nothing (above), and their points before the
first counted cycle serve the divider's start and the detector's first event. What is left are fewer
devices in the window comparators (70 MOS devices, 12 % of a ten-cycle run) or in the detector (82),
which were not attempted.

### Runs at once

signoff starts as many bench runs at once as the machine has cores, and each bench runs up to NQ_JOBS
decks side by side, so in the sign-off run about three ngspice runs shared each core while the core,
tuning and halfrate benches ran (a core-bench run took 59 s for 35 CPU seconds). The CPU seconds of a
run grow with the number of runs on the machine. The tt tuning deck of band 0, run in batches of copies
started together (scratch folder ovs, schematic), took a mean 13.9 CPU seconds with 4 copies, 16.1 s
with 8 and 17.9 s with 24 on the 8 cores. The benches therefore take a slot before each ngspice run
(`benches/simulate.py`): one lock file for each core in the system's temporary folder, shared by every
bench on the machine and freed when a run ends or dies. NQ_SLOTS sets another count. The whole tt
tuning bench with 4 slots and NQ_JOBS=16 never had more than 4 ngspice runs at once and took 230 CPU
seconds, against 365 s in the sign-off run with three runs a core (run slot_tuning_tt, schematic, the
same figures to the last digit).

The machine itself runs at different speeds from hour to hour, which no setting of the project
changes. The same batch of 8 copies took a mean 16.1 CPU seconds at about 07:20 and 22.4 s at 08:43.
Two clean-clone runs of `.ci/run` with the same decks but for the core bench's band 15 (10 and 12 ns),
started at 07:29 and 08:04 on 21 December 2026, took 9,386 and 13,900 CPU seconds in all: the tt tuning decks took 13 to 14 s against 18 to 26 s
each, and the tt settling run 310 against 470 s, with the same time points. A budget figure from one
run therefore carries that spread, and the cuts above leave room for it: the run started at 09:02, with
the cuts, took 11,345 CPU seconds while the tuning decks ran 15 to 17 s each.

A bench's `minutes` in `signoff/nelquad.toml` include its wait for a slot. In the clean-clone run
started at 18:46 on 21 December 2026 the vwin bench's run at ff, seed 4, waited nine minutes for a slot
behind the loop's ten-cycle runs and was stopped at its 10-minute time-out, so the sign-off read FAIL
with every row otherwise met or pending. The model, modes, halfrate and vwin benches now have 30
minutes, which covers the longest ten-cycle run (about 20 minutes) and the bench's own runs.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The settling run settled with fb 55 ps behind ref, outside the 50 ps lock window (tt). | The pfd's output inverters were sized for 10 fF but drove about 60 fF of pump switch gate, and upb and dnb fell slowly from a single inverter, so the pump took 13 fC net down charge a cycle at zero error. | The pfd splits each flop output into two matched tapers (`doc/pump.md`, static phase error). The error is now about -3 ps. |
| The first ten-cycle run pushed vctrl from 0.69 to 0.93 V before the first reference edge and counted 31 in its first feedback cycle. | The pfd's operating point is not a defined state. Its up flop resolved high 1.3 ns into the run and the pump ran for 2.5 ns, and the oscillator then sped up under the count. | The ten-cycle run keeps the pump off while the reference runs on the anchor edges and enables it half a cycle after the anchor. |
| The step and its twin began while the pump was still starting. In the tt twin run vctrl fell by about 18 mV at edges where fb was 18 and 21 ps late, which asks for about +4 mV. | The pump was enabled half a cycle after the anchor. With en low its cascode gates are cut and pulled to the rails, and after en rises the pump takes about four reference cycles to settle (one pfd, pump, filter and bias with a fixed phase error gave vctrl steps of -24, -5, +56 and +46 mV, then a steady +20 mV a cycle). | The pump is enabled from the operating point and the detector's flops are preset idle, with the first reference edge on the anchor. The bench prints each twin cycle's filter charge against the charge its error asks for. |
| The settling run at tt with the 156 uA pump pushed vctrl to 1.10 V within 20 ns, slipped a cycle and came within 10 ps of its final error only at 2.04 us. | The detector's operating point is not a defined state, and after the netlist change its up flop came up set, so the pump ran until the first fb edge. | The settling run presets the detector idle, as the ten-cycle runs do. It then settles from 1.24 us. |
| The TSPC presets flipped at the first time step. | A TSPC state is consistent only with the clock level, and the converter's output level at the operating point is not known in advance. | The TSPC stages start from their operating point, and the anchor comes from a fit run at the lock point instead. |
| The level converter gave no edges for the first 2.4 ns. | The CML dividers were tipped by 0.3 V to break their symmetry, which charged the converter's coupling capacitor far from its running point. | The tip is 50 mV. |
| A fit run at ff (band 9, 0.40 V) found no operating point. | Newton and gmin stepping failed on the whole clock generator at -40 C. | Every deck sets rshunt = 1e12 (1 Tohm from each node to ground). |
| The first ss loop bench stopped with "time does not increase" after its runs had finished. | ngspice writes repeated time points at breakpoints, and wrdata prints seven significant digits, so two rows carried the same time. | `benches/simulate.py` drops a row whose time does not increase on the previous one, and still fails a file whose time runs backwards. |
| The settling run stopped with "timestep too small" at node xmain_bias.l1, at tt with trtol 15 (58 ns) and at ff with a 500 ps maximum step (0.93 us). | Newton failed to converge until the step fell to 6.25e-22 s, below ngspice's least step of 1e-11 times the maximum step (5e-21 s at 500 ps). Why it does not converge there was not found. | The settling run keeps its 50 ps maximum step and the default trtol. |
| The settling run stopped with "timestep too small" at node xmain_bias.l1 at 44 ns, at tt with the enable buffers in the clock generator's fits, which moved the start to 0.57999 V (loop bench at tt, 22 December 2026). Sixteen starts from 0.57990 to 0.58010 V and a rerun at 100 ps ran through (scratch decks settle/scan and settle/half). | The failure above, now at the 200 ps maximum step, on one start value. Why Newton does not converge there was still not found. | A settling run that stops on a step too small is repeated once at 100 ps, which reads the lock figures within 0.15 ps of 200 ps, and a unit test checks that no other failure is repeated. |
| tran_vctrl_step_mv read -20.9 mV at tt with trtol=15, against -22.7 mV at trtol 7 and -23.8 mV at trtol 50, while the phase difference held to 0.04 ps. | vctrl is read at the last time point, which carries the ripple of the filter's 9 kohm and 1 pF branch. The twin's own path moves with the oscillator's numerical frequency error (its final vctrl read 0.7027, 0.7053 and 0.7137 V), and the vctrl difference follows it by up to 3.5 mV (ff). | None needed for lock, because only the sign of this figure is checked. Read it to about 4 mV, and take the phase difference for the comparison with the model. |
| step_agree read 12.0 % at ff in the clean-clone run of 09:02 on 21 December 2026, and the transistors corrected the step about 14 % more than the model after eight cycles. | The gain at the lock point came from the quadratic through 0.40, 0.60 and 0.80 V, which read 320 MHz/V at ff (band 9, 0.614 V), while runs 25 mV either side read 365 MHz/V. The settling run's behavioural oscillator carried the same low gain (design review R20). | The gain and the lock point come from the two close runs. The loop bench at ff then read step_agree 5.9 %, with the model correcting 55.2 ps against the transistors' 54.5 ps (`signoff sim signoff/nelquad.toml loop --corner ff`, schematic, before the detector buffers were sized). |
| A bench's looser reltol, passed to `simulate.deck` as an option, changed nothing in the core decks. | `simulate.deck` appended a bench's options to its own `.option` line, and ngspice keeps the first of two values given on one line, so reltol stayed 1e-4. | `simulate.deck` puts a bench's options on a line of their own, which overrides the defaults, and a unit test checks the line. |
