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

Every run of the loop bench simulates the quadrature core from the capacitance-only extraction of its
drawn layout, with 129.6 to 130.5 fF of wiring on each tank node (Quadrature core layout (qvco),
Extraction). The other cells are simulated from their schematics. Signoff's table labels the loop's
rows schematic for that reason, but the run folder's `cells.spice` holds the extracted core.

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

The twin run removes what the preset gets wrong. The fit runs hold vctrl with a source, while in the
loop the oscillator's start-up moves vctrl through the varactors, so fb starts a little off the
anchor. That offset, and any drift from the time step, is common to both runs.

## Comparison with the model

The real-number model (`model/nelquad_model.sv`) is compared with the transistors twice, on the fit
that the loop bench writes at its own corner (`nelquad.fit` in the run folder).

The step comparison runs the model's step run (`tb/step_run.sv`) from the ten-cycle runs' band and
lock point, with and without the 100 ps step. `step_agree_pct` is the largest gap between the two
stepped-less-twin responses over the last four of the nine stepped cycles, as a share of the
transistors' correction in that cycle. Nine cycles are 50 ns, while R C1 is 0.50 us, so this figure
holds the proportional path (Icp, R and KVCO) and barely sees C1.

The settling comparison holds the integrating path. The model's settling run (`tb/step_run.sv` given +fb_ns)
starts from the transistor settling run's preset: the same band, vctrl and C1 at the lock point, the
pump enabled and the detector idle. Its first fb edge and its first reference edge are placed where
the transistor run has them at the detector's pins, read from that run's waveforms (at tt, fb at
2.163 ns and a first error of -951.09 ps). The model then runs every reference edge of the 1.6 us
run, 288 edges at tt, and prints fb less ref at each. The model's fit for this run is the bench's
fit with the settling run's own C2 (`settle.fit`), which is the filter's C2 and the 20 fF of wire on
vctrl. The settling run's oscillator is behavioural and puts none of the core's 0.83 pF on vctrl, and
with the core's load in C2 the model read 6.4 % instead of 3.0 % at tt.

`settle_agree_pct` is the rms over the run of the model's phase error less the transistors', as a
share of the rms of the transistors' own error. The bench also prints the largest gap and its edge
(`settle_largest_gap_ps`). The row settle_agree in `signoff/nelquad.toml` holds the figure at
10 % at tt, ss and ff.

The limit comes from the model with one value scaled in its fits, run in scratch against the
records of the loop bench at each corner on 22 December 2026 (`signoff sim signoff/nelquad.toml loop
--corner tt`, and ss and ff, scratch folders loop_tt, loop_ss and loop_ff, extracted core and the
model). The unscaled rows are the bench's own. 20 % would pass C1 at half its value at tt and ss, so
the row takes 10 %, which the unscaled model meets with a margin of 1.9 at ff and more elsewhere.

| Model | settle_agree_pct, tt (%) | ss (%) | ff (%) | step_agree_pct, tt (%) |
|---|---|---|---|---|
| unscaled | 3.05 | 4.02 | 5.22 | 3.02 |
| C1 times 0.25 | 43.19 | | | 4.20 |
| C1 times 0.5 | 19.08 | 17.86 | 23.46 | 2.63 |
| C1 times 2 | 12.68 | 12.22 | 13.41 | 3.88 |
| C1 times 4 | 20.19 | | | 4.31 |
| Icp times 1.1 (both currents) | 8.24 | | | 11.43 |
| Icp times 1.3 (both currents) | 20.03 | 19.74 | 22.49 | 30.34 |
| R times 1.3 | 18.37 | | | 12.97 |

At tt the transistors pull in more slowly than the model, by up to 23.8 ps at edge 4, where vctrl
dips to 0.38 V, below the window over which the model's pump currents are measured. The overshoot
reads 82.6 ps at edge 49 on the transistors and 84.5 ps at edge 52 on the model, and from there on
the two agree within 5.9 ps. Over the last 32 edges the transistors read a mean error of +5.8 ps and
the model +4.4 ps, which is still the tail of its settling, because the model has no static error.

The unit tests (`tests/test_settle_agree.py`) hold the figure's known answers and run the model
against the recorded tt settling error (`tests/cases/settle_tt.txt`, with its fit
`settle_fit_tt.txt`). The unscaled model must meet the row there, and C1 at 0.5 and 2 times and Icp
at 1.3 times must fail it.

## Results

The figures below are the loop bench's in the clean-clone run of `.ci/run` started at 16:40 on
22 December 2026, in full mode, with the extracted quadrature core, the DC-coupled level converter
and the enable buffers (the real-number model for the step and settling comparisons). That run read
SIGNOFF OPEN for `signoff/nelquad.toml`, with every row met but jitter.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock | 1 | 1 | 1 |
| band step at 0.60 V, bands 7 and 8 (MHz) | 46.2 | 50.1 | 40.5 |
| lock band, lock point from the close runs (V) | 6, 0.5800 | 3, 0.4618 | 9, 0.6562 |
| gain at the lock point from the close runs, and from the wide fit (MHz/V) | 332, 297 | 334, 351 | 308, 282 |
| window taps of the bias cell (V) | 0.440, 0.760 | 0.418, 0.722 | 0.462, 0.798 |
| vctrl load beside the filter at the lock point (pF) | 0.832 | 0.869 | 0.850 |
| reference edge to ref_buf (ps) | 115.6 | 154.4 | 90.9 |
| settling run at 1.6 us, mean error and spread over the last 32 cycles (ps) | 5.81, 1.36 | 9.46, 6.22 | -0.64, 1.05 |
| settling run, vctrl at the end (V) | 0.5806 | 0.4627 | 0.6568 |
| ten-cycle runs, VCO cycles in every fb cycle | 32 | 32 | 32 |
| correction of the 100 ps step after nine cycles, transistors and model (ps) | 43.7, 42.4 | 38.6, 36.7 | 43.2, 45.6 |
| step_agree_pct | 3.02 | 5.12 | 10.94 |
| settle_agree_pct (%), and the largest gap at a reference edge (ps) | 3.05, 23.8 | 4.02, 38.1 | 5.22, 31.0 |
| vctrl, step run less twin, at the end (mV) | -24.0 | -14.6 | -26.1 |
| twin drift (ps a cycle) | +1.10 | +2.92 | +0.14 |
| twin, steady charge gap (fC a cycle) and static phase error (ps) | -0.87, +5.4 | -0.46, +3.5 | -0.03, +0.1 |
| twin, largest departure of the gap before the step (fC) | 2.21 | 1.45 | 3.08 |
| twin, 20 to 80 % rise of ref_buf and fb at the detector (ps) | 45.5, 46.1 | 62.3, 63.0 | 33.9, 34.2 |
| power, twin run (mW) | 27.51 | 21.05 | 35.44 |
| CPU, whole bench (s) | 1,875 | 1,622 | 2,250 |

The clean-clone run started at 06:17 on the same day, on the bench before the settling comparison,
read every figure of the table alike, but for the settling run at ss, whose mean error and spread
read 9.56 and 7.59 ps, and the CPU (927, 755 and 1,089 s), which every bench of this run read about
twice over, the unchanged benches as well. The ss difference was not traced. At every corner the
largest gap of the settling comparison falls in the pull-in (edges 4, 6 and 12). The model's
settling run adds 0.07 CPU seconds to the bench at each corner.

The lock band is the one nearest 5.76 GHz at 0.60 V, found from the band step. At ss that puts the
lock point 44 mV above the window's low tap, where the controller's band search need not end (design
review W4). The bench does not pick its band by the window yet, which stays open as loop_band_pick in
`signoff/pending`. The settling run at ss is the least settled of the three, with a spread of
6.22 ps against the 10 ps that lock allows.

The modes bench (`benches/modes.py`) holds each corner's lock band and the settling run's final vctrl
from the clean-clone run started at 04:31 on 22 December 2026 (0.5808, 0.4624 and 0.6572 V), which the
run above read again within 0.4 mV. While the core runs it changes band 6 to 9 at tt, an override that
turns every bank bit over, band 3 to 4 at ss (three bits) and band 9 to 8 at ff (one bit).

The static phase error reads +5.4, +3.5 and +0.1 ps at tt, ss and ff, against +1.3, +1.6 and +0.4 ps
in the clean-clone run started at 04:31 on the AC-coupled level converter, well inside the 50 ps of
the lock row. The rise follows the converter's change and was not traced (Crossed corners, The level
converter at ss_cold). The power at tt rose from 27.35 to 27.51 mW with the converter's output
mirrors.

At ff the model corrects the step 2.0 to 2.6 ps ahead of the transistors from the third cycle on, which
gives step_agree 10.94 % against at most 20 %. The gap was not traced. At tt the two agree within
1.4 ps in every cycle. At ss the transistors correct faster from the sixth cycle on, up to 2.0 ps in
the last, which gives 5.12 %.

At ff the twin's charge gap departs by 3.08 fC on the anchor edge, the detector's first event, against
the 3 fC that marks a settled pump, and by about 1.8 fC on the next edge, the last before the step. The
bench prints the pump as not settled there. `lock` does not read this figure, and the edge before the
step is within the 3 fC. With the pump held off from the operating point, the filter's charge climbs
the same way in the first 12 ns (5.5 fC from 6 to 11 ns against 5.1 fC with the pump on, scratch deck
ffstart, made on the schematic core before the extraction entered the loop), so it is a start-up charge
from another load on vctrl. That load was not traced (twin_start_ff in `signoff/pending`, design review
R15).

Half mode (`make loop MODE=half`) is not part of CI and was not run on the extracted core.

## Running the bench

`make loop` and `make bench` print each simulation's start and end as the benches run, with the wall
time and CPU seconds it took, because a loop bench takes many minutes. `signoff sim` keeps a bench's
own output in the run's command.log, so the benches also append these lines to the file named by
`NQ_PROGRESS`, which make sets to build/progress.log and follows. In command.log the lines read as
follows (the CI run at tt):

```
# tran_step: started
# tran_step: ended after 350 s (325 s of CPU)
```

In the progress file the `#` gives way to the time of day, the bench and the corner, as in
`HH:MM:SS loop tt: tran_step: started`.

## CPU time

The settling run and the two ten-cycle runs take most of a loop bench, and the three run side by
side. Nearly all of a time point's CPU goes into evaluating the kit's OSDI device models, so a run
costs its number of time points. In the CI run a point took about 10 to 11 ms of CPU in a ten-cycle
run, with every block on transistors, and about 4 ms in the settling run, whose oscillator and
dividers are behavioural.

The runs of the loop bench in the clean-clone run started at 06:17 on 22 December 2026 took the
following points and CPU seconds.

| Run | tt: points, CPU (s) | ss: points, CPU (s) | ff: points, CPU (s) |
|---|---|---|---|
| band estimate, two runs of the core alone | 2,610 each, 7 and 7 | 2,609 each, 7 and 7 | 2,612 each, 7 and 7 |
| wide fits, three runs of the core alone | 2,608 to 2,614, 7 each | 2,607 to 2,611, 6 to 7 | 2,609 to 2,620, 7 each |
| close runs, two runs of the clock generator | 3,474 each, 18 and 18 | 3,474 each, 17 and 15 | 3,475 each, 18 and 18 |
| anchor run | 4,644, 32 | 4,644, 38 | 4,645, 35 |
| block runs, and the vctrl load | 4.5 s, and 1 s | 4.1 s, and 1 s | 4.5 s, and 1 s |
| settling run | 41,606, 166 | 40,000, 160 | 43,569, 175 |
| ten-cycle step run | 30,081, 325 | 21,685, 239 | 38,718, 415 |
| ten-cycle twin run | 30,453, 329 | 21,852, 248 | 38,340, 389 |
| whole bench | 927 | 755 | 1,089 |

The CPU seconds of every bench in the same run, summed over its runs as `make cpu` prints them, are
as follows.

| Bench | Runs | tt | ss | ff | ss at -40 C | All |
|---|---|---|---|---|---|---|
| loop | 3 | 927 | 755 | 1,089 | | 2,771 |
| core | 21 | 124 | 112 | 146 | | 382 |
| modes | 4 | 81 | 67 | 98 | 81 | 326 |
| pfdcp | 3 | 87 | 84 | 92 | | 263 |
| vwin | 18 | 89 | 85 | 83 | | 257 |
| tuning | 3 | 69 | 62 | 77 | | 208 |
| flow | 1 | 190 | | | | 190 |
| model | 3 | 54 | 52 | 65 | | 171 |
| halfrate | 21 | 13 | 13 | 13 | | 38 |
| logic | 1 | 5 | | | | 5 |
| total | 78 | 1,639 | 1,229 | 1,662 | 81 | 4,610 |

The faults took 178 s more (fault_pump_mirror 173 s, fault_override_holdoff 4 s and
fault_search_compare 1 s). The nelquad process took 4,795 s of user and 21 s of system CPU and the
qvco process 169 and 5 s, 4,991 s in all against the 12,600 that CI allows. The clean-clone run started
at 04:31 took 4,641 s. Most of the rise is in the loop bench's ten-cycle runs, which took 14 to 25 %
more CPU on nearly the same points, while its settling run took 2 % more. The ten-cycle runs hold the
clock generator, which now carries the DC-coupled converter and the enable buffers, but the machine's
own spread is of the same size (Runs at once). The modes bench gained its run at ss and -40 C.

### Levers for the CPU budget

The bench's settings are constants in `benches/loop.py` and, for the fits, in `benches/oscillator.py`.
Each was measured with that one setting changed against the former setting, on the schematic core
before the extraction entered the loop, in the runs named in the last column. The clean-clone runs
named there are runs of `.ci/run` on 21 December 2026, whose run folders kept the decks and
waveforms that were run again or read.

| Run | Setting | Reason | Measured in |
|---|---|---|---|
| ten-cycle runs | KLU instead of the default sparse solver | The same points for 10.6 % less CPU at tt and 10.7 % at ff over the first 15 ns. KLU took 18 to 33 % more on the small decks of the fits and nothing off the settling run, so those keep the sparse solver. | scratch folders klu and kluff, decks of the clean-clone run started at 18:46 |
| ten-cycle runs | reltol=1e-3 trtol=2 | This keeps the truncation tolerance of reltol 1e-4 with trtol 20, which moved the step-minus-twin difference by at most 0.53 ps against trtol 15 (trtol 25 by 1.12 ps, beyond the 1 ps that the comparison with the model can take). Newton's looser tolerance moved it by at most 0.14 ps for about 6 % less CPU, while reltol 1e-3 at the same trtol moved the phase errors by up to 17 ps. | scratch decks t20_ and t25_ at tt and ff, scratch folder newton at tt |
| ten-cycle runs | gminsteps=0 noopiter | Direct Newton and gmin stepping fail on the whole loop before source stepping succeeds. Going straight to source stepping finds the same point (supply current at time zero within 0.13 %) in 9 s instead of 35 s. | ten-cycle runs at tt, trtol 15 against trtol 7 |
| ten-cycle runs | at most 50 steps a VCO cycle | 40 steps a cycle at ss saved only 3 % of the points and moved the twin's errors by up to 4.9 ps. | scratch folder tenss |
| ten-cycle runs | stop 0.5 ns after the tenth counted edge | Only the final vctrl read the half cycle that the runs used to hold after it. The stop saves 3.6 % of the points, and every other figure reads the same, the power within 0.006 mW. | waveforms of the clean-clone run started at 13:59 |
| ten-cycle runs | filter charge read half a cycle after each edge | The reading carries a ripple of about 0.5 fC at 1.44 GHz, the level converter's output. Read 0.2 to 0.5 of a cycle after the edge, the twin's largest departure before the step spans 0.29 to 3.08 fC at tt and 1.58 to 4.77 fC at ff, so an earlier read, which would allow an earlier stop, was not taken. | waveforms of the clean-clone run started at 13:59 |
| settling run | stop at 1.6 us | Every corner came within 10 ps of its final error by 1.41 us. The lock figures read at 1.6 us stayed locked, with the mean within 3.5 ps and the spread within 2.5 ps of those at 2 us, while a stop at 1.5 us moved the mean by up to 2.76 ps. | scratch settling runs of 3 us, waveforms of the clean-clone runs started at 07:29 and 13:59 |
| settling run | 200 ps maximum step, default trtol | The lock figures held within 0.15 ps (mean) and 0.85 ps (spread) of a 100 ps step at every corner, on 10 to 12 % fewer points. trtol 20 moved the spread by up to 2.0 ps, and a 500 ps step stopped at ff (design failures). | scratch folder settle |
| settling run | no serializer supply or bias, T4 and T5 kept | The serializer's bias cell fed only loads that this run does not hold. T4 and T5 cost CPU at every point but add no points, and they stay as the loads that the top puts on the detector's inputs. | scratch folder settle_t45 |
| fits | band estimate and wide fits on the core alone in full mode, close runs and anchor run on the clock generator | The wide runs only find the region. At ff, band 9, the lock point read 0.6142 against 0.6143 V and the gain 366 against 365 MHz/V, for 73 instead of 214 CPU seconds of wide runs. | scratch runs widealone |
| fits | reltol 1e-3, 100 steps a VCO cycle | The same frequencies within 0.6 MHz and the anchor edge within 0.2 ps, for a third less CPU. At 50 steps a cycle the trapezoidal rule read about 5 MHz low and moved the anchor by 4.7 ps. | scratch runs fit1 and anchor at ff |
| close runs | stop at 6 ns | The frequency still creeps, so a stop at 5.5 ns moves the lock point by 0.22 to 0.31 mV. | waveforms of the clean-clone run started at 13:59 |
| anchor run | reference edges at 2 ns and one period later, stop at 8 ns | 27 % fewer points than a stop at 11 ns, with the anchor and the reference's delay unchanged to 0.002 ps. | decks of the clean-clone run started at 13:59 |

### Runs at once

signoff starts as many bench runs at once as the machine has cores, and each bench runs up to
NQ_JOBS decks side by side. The CPU seconds of a run grow with the number of runs on the machine. The
tt tuning deck of band 0, run in batches of copies started together on the 8 cores, took a mean 13.9
CPU seconds with 4 copies, 16.1 s with 8 and 17.9 s with 24 (scratch folder ovs, made on the schematic
core before the extraction entered the loop). The benches therefore take a slot before each ngspice
run (`benches/simulate.py`). A slot is one lock file for each core in the system's temporary folder,
shared by every bench on the machine and freed when a run ends or dies. NQ_SLOTS sets another count.

The machine itself runs at different speeds from hour to hour, which no setting of the project
changes. The same batch of 8 copies took a mean 16.1 CPU seconds at about 07:20 and 22.4 s at 08:43
on 21 December 2026. Two clean-clone runs of `.ci/run` started at 07:29 and 08:04 that day, with the
same decks but for the core bench's band 15, took 9,386 and 13,900 CPU seconds in all (schematic
core). A budget figure from one run therefore carries that spread.

A bench's `minutes` in `signoff/nelquad.toml` include its wait for a slot. The model, modes, halfrate
and vwin benches have 30 minutes, which covers the longest ten-cycle run (about 20 minutes on a slow
machine, and 7 minutes at ff in the CI run above) and the bench's own runs.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The settling run settled with fb 55 ps behind ref, outside the 50 ps lock window (tt). | The pfd's output inverters were sized for 10 fF but drove about 60 fF of pump switch gate, and upb and dnb fell slowly from a single inverter, so the pump took 13 fC net down charge a cycle at zero error. | The pfd splits each flop output into two matched tapers (Bias generator, charge pump and loop filter, Static phase error in lock). The twin's static phase error now reads +0.4 to +1.6 ps. |
| The first ten-cycle run pushed vctrl from 0.69 to 0.93 V before the first reference edge and counted 31 in its first feedback cycle. | The pfd's operating point is not a defined state. Its up flop resolved high 1.3 ns into the run and the pump ran for 2.5 ns, and the oscillator then sped up under the count. | The ten-cycle run keeps the pump off while the reference runs on the anchor edges and enables it half a cycle after the anchor. |
| The step and its twin began while the pump was still starting. In the tt twin run vctrl fell by about 18 mV at edges where fb was 18 and 21 ps late, which asks for about +4 mV. | The pump was enabled half a cycle after the anchor. With en low its cascode gates are cut and pulled to the rails, and after en rises the pump takes about four reference cycles to settle (one pfd, pump, filter and bias with a fixed phase error gave vctrl steps of -24, -5, +56 and +46 mV, then a steady +20 mV a cycle). | The pump is enabled from the operating point and the detector's flops are preset idle, with the first reference edge on the anchor. The bench prints each twin cycle's filter charge against the charge its error asks for. |
| The settling run at tt with the 156 uA pump pushed vctrl to 1.10 V within 20 ns, slipped a cycle and came within 10 ps of its final error only at 2.04 us. | The detector's operating point is not a defined state, and after the netlist change its up flop came up set, so the pump ran until the first fb edge. | The settling run presets the detector idle, as the ten-cycle runs do. It then settles from 1.24 us. |
| The TSPC presets flipped at the first time step. | A TSPC state is consistent only with the clock level, and the converter's output level at the operating point is not known in advance. | The TSPC stages start from their operating point, and the anchor comes from a fit run at the lock point instead. |
| The level converter gave no edges for the first 2.4 ns. | The CML dividers were tipped by 0.3 V to break their symmetry, which charged the converter's coupling capacitor far from its running point. | The tip is 50 mV. |
| A fit run at ff (band 9, 0.40 V) found no operating point. | Newton and gmin stepping failed on the whole clock generator at -40 C. | Every deck sets rshunt = 1e12 (1 Tohm from each node to ground). |
| The first ss loop bench stopped with "time does not increase" after its runs had finished. | ngspice writes repeated time points at breakpoints, and wrdata prints seven significant digits, so two rows carried the same time. | `benches/simulate.py` drops a row whose time does not increase on the previous one, and still fails a file whose time runs backwards. |
| The settling run stopped with "timestep too small" at node xmain_bias.l1, at tt with trtol 15 (58 ns) and at ff with a 500 ps maximum step (0.93 us). | Newton failed to converge until the step fell to 6.25e-22 s, below ngspice's least step of 1e-11 times the maximum step (5e-21 s at 500 ps). Why it does not converge there was not found. | The settling run keeps the default trtol, and its maximum step went no further than 200 ps. |
| The settling run stopped with "timestep too small" at node xmain_bias.l1 at 44 ns, at tt with the enable buffers in the clock generator's fits, which moved the start to 0.57999 V (loop bench at tt, 22 December 2026). Sixteen starts from 0.57990 to 0.58010 V and a rerun at 100 ps ran through (scratch decks settle/scan and settle/half). | The failure above, now at the 200 ps maximum step, on one start value. Why Newton does not converge there was still not found. | A settling run that stops on a step too small is repeated once at 100 ps, which reads the lock figures within 0.15 ps of 200 ps, and a unit test checks that no other failure is repeated. |
| tran_vctrl_step_mv read -20.9 mV at tt with trtol=15, against -22.7 mV at trtol 7 and -23.8 mV at trtol 50, while the phase difference held to 0.04 ps. | vctrl is read at the last time point, which carries the ripple of the filter's 9 kohm and 1 pF branch. The twin's own path moves with the oscillator's numerical frequency error (its final vctrl read 0.7027, 0.7053 and 0.7137 V), and the vctrl difference follows it by up to 3.5 mV (ff). | None needed for lock, because only the sign of this figure is checked. Read it to about 4 mV, and take the phase difference for the comparison with the model. |
| step_agree read 12.0 % at ff in the clean-clone run of 09:02 on 21 December 2026, and the transistors corrected the step about 14 % more than the model after eight cycles. | The gain at the lock point came from the quadratic through 0.40, 0.60 and 0.80 V, which read 320 MHz/V at ff (band 9, 0.614 V), while runs 25 mV either side read 365 MHz/V. The settling run's behavioural oscillator carried the same low gain (design review R20). | The gain and the lock point come from the two close runs. The loop bench at ff then read step_agree 5.9 %, with the model correcting 55.2 ps against the transistors' 54.5 ps (`signoff sim signoff/nelquad.toml loop --corner ff`, schematic, before the detector buffers were sized). |
| A bench's looser reltol, passed to `simulate.deck` as an option, changed nothing in the core decks. | `simulate.deck` appended a bench's options to its own `.option` line, and ngspice keeps the first of two values given on one line, so reltol stayed 1e-4. | `simulate.deck` puts a bench's options on a line of their own, which overrides the defaults, and a unit test checks the line. |
| The twin runs carried a steady 6.64, 9.55 and 4.89 fC a cycle at tt, ss and ff, which in lock asks for -40, -70 and -24 ps of static phase error (clean-clone run started at 09:02 on 21 December 2026, schematic core). | A detection offset, not a leak. T3's output inverter drove the pfd, T4 and 10 fF with 173 to 183 ps edges at ss, against 60 ps on the reference. The pfd and pump alone, open loop at zero error, took 6.66, 9.37 and 3.77 fC a cycle with T3 driving the pfd (scratch deck offset). | Both detector inputs are buffered (clkbuf), the errors are read at ref_buf and fb, and the ten-cycle runs place the reference ahead of the anchor by its buffer's delay. The steady gap now reads -0.21 to -0.08 fC. |
| In the clean-clone run started at 18:46 on 21 December 2026 the vwin bench's run at ff, seed 4, was stopped at its 10-minute time-out, so the sign-off read FAIL with every row otherwise met or pending. | It waited nine minutes for a slot behind the loop's ten-cycle runs, and a bench's minutes include that wait. | The model, modes, halfrate and vwin benches have 30 minutes. |
| step_agree passed the model with C1 at 0.25, 0.5, 2 and 4 times its value, which read 4.20, 2.63, 3.88 and 4.31 % against at most 20 % (3.02 % unscaled), while Icp at 1.3 times read 30.3 % (loop bench at tt on 22 December 2026, scratch folder loop_tt, extracted core and the model). | The step comparison reads the last four of nine cycles after the step, about 50 ns, in which the proportional path sets the response, while R C1 is 0.50 us. | The settling comparison runs the model over the whole 1.6 us settling run from the same preset, held by the row settle_agree at 10 %. C1 at half its value reads 19.1 % there. |
