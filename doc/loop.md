# Closed loop

The loop is a type-II charge-pump PLL: the tri-state pfd (`cells/pfd.spice`) drives a cascoded pump
with a bootstrapped dump node (`cells/cp.spice`), which charges a second-order passive filter
(`cells/lf.spice`, 9 kohm, 55 pF and 1 pF) on vctrl. The quadrature core tunes upward with vctrl, and the
feedback divides by 32 through two CML stages, a CML-to-CMOS converter and three TSPC stages. The
analog top is `cells/nelquad.spice`, which holds three levels: `nelquad_core` (core, coils and the four
tank buffers), `nelquad_clock` (that, the dividers, the half-rate path and the sequence flop) and
`nelquad` (that, the bias, pfd, pump, filter, T4, T5 and the window comparators).

## How lock is shown

A transistor loop settling from a phase error would take hours a corner in ngspice, so the loop bench
(`benches/loop.py`) shows lock with two runs, each named in its figures.

1. Fits. Two short runs at bands 7 and 8 give the band step, and the band nearest 5.76 GHz at 0.6 V is
   taken. Three runs at vctrl 0.40, 0.60 and 0.80 V give a quadratic fit of the frequency, its root at
   5.76 GHz is the lock point, and its slope there is the oscillator gain. One more run at the lock
   point gives the anchor, the first fb rise after 4 ns. Every fit run is the whole clock generator on
   transistors, with the serializer loads, at the bench's own corner.
2. Settling run (`settle_...`). Bias, pfd, pump and filter are transistors. The oscillator is a phase
   integrator driven by the fitted frequency curve, and the divider a tanh of the phase over 32 with
   edges of about 100 ps, through 200 ohm. The run starts at the lock point with the reference 1 ns late
   and runs 3 us.
3. Ten-cycle runs (`tran_...`). Every block is a transistor, with vctrl preset to the lock point. The
   reference runs on the anchor edges with the pump off (cp_en low), so the detector and the dividers
   settle, and the pump comes on half a reference cycle after the anchor. Ten reference cycles follow.
   The step run delays the reference by 100 ps from the second cycle, and its twin has no step.

`lock` is 1 when all of these hold:

- the settling run's phase error (fb less ref at the pfd pins, at vdd/2) stays within 10 ps of its
  mean over the last 32 cycles, and the mean is within 50 ps,
- every feedback cycle of both ten-cycle runs holds exactly 32 rising zero crossings of the I tank,
- the step run ends with a correction of the right sign against its twin (the loop has removed part
  of the step) and with vctrl below the twin's.

The twin run removes what the preset gets wrong: the fit runs hold vctrl with a source, while in the
loop the oscillator's start-up moves vctrl by about 10 mV through the varactors, so fb starts about
20 ps off the anchor. That offset, and any drift from the time step, is common to both runs.

## Results

Figures from the loop bench in the sign-off run of `make test` (full mode, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock | 1 | 1 | 1 |
| band (settle_band) | 7 | 4 | 9 |
| lock point (V) | 0.691 | 0.539 | 0.644 |
| oscillator gain there (MHz/V) | 322 | 351 | 339 |
| settling run, mean error over the last 32 cycles (ps) | -3.4 | -1.7 | -2.6 |
| settling run, largest deviation from that mean (ps) | 0.53 | 0.57 | 0.49 |
| ten-cycle runs, VCO cycles in every fb cycle | 32 | 32 | 32 |
| correction of the 100 ps step after nine cycles (ps) | 57.2 | 54.9 | 66.1 |
| vctrl, step run less twin, at the end (mV) | -22.7 | -20.4 | -19.4 |
| twin drift (ps a cycle) | -4.8 | -2.8 | -5.0 |
| power, twin run after the pump is on (mW) | 26.0 | 19.9 | 33.5 |

In half mode (`make loop CORNER=tt MODE=half`) the loop locks at tt as well, with a settling error of
-1.6 ps, a correction of 61.3 ps and 28.2 mW, because the half-rate divider and its two buffers replace
the two full-rate output buffers. Note that `make loop` exits non-zero while the row step_agree has no
figure, because `signoff sim` reports that row as not measured.

## CPU time

The plan estimated each ten-cycle run at 32,000 steps and about 6 minutes. Measured at tt, one
ten-cycle run (about 62 ns) takes about 38,500 time points and 900 to 1,160 s of CPU (15 to 19 minutes),
about 28 ms a point for some 450 devices. The time step is held near 1.7 ps (about 100 a VCO cycle) by
ngspice's truncation-error control, whether the maximum step is set to 1/100 or 1/50 of a cycle, so
the runs cost the same at either setting. Loosening reltol from 1e-4 to 1e-3 halved the time but moved
the phase errors by up to 17 ps in three cycles, so the benches keep 1e-4.

| Run (sign-off run of `make test`) | tt | ss | ff |
|---|---|---|---|
| settling run, 3 us | 634 | 632 | 627 |
| ten-cycle run with the step | 893 | 711 | 1,176 |
| ten-cycle twin run | 870 | 698 | 1,161 |
| whole loop bench, fits included | 2,814 | 2,335 | 3,476 |

The CPU time of every bench is printed by `make cpu` at the end of `make test`. In that run the benches
took 17,746 CPU seconds (4.9 CPU-hours) and the run 44 minutes on 8 cores, over the plan's 4 CPU-hours
and 30 minutes, which is listed in `signoff/pending`.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The settling run settled with fb 55 ps behind ref, outside the 50 ps lock window (tt). | The pfd's output inverters were sized for 10 fF but drove about 60 fF of pump switch gate, and upb and dnb fell slowly from a single inverter, so the pump took 13 fC net down charge a cycle at zero error. | The pfd splits each flop output into two matched tapers (`doc/pump.md`, static phase error). The error is now about -3 ps. |
| The first ten-cycle run pushed vctrl from 0.69 to 0.93 V before the first reference edge and counted 31 in its first feedback cycle. | The pfd's operating point is not a defined state. Its up flop resolved high 1.3 ns into the run and the pump ran for 2.5 ns, and the oscillator then sped up under the count. | The ten-cycle run keeps the pump off while the reference runs on the anchor edges and enables it half a cycle after the anchor. |
| The TSPC presets flipped at the first time step. | A TSPC state is consistent only with the clock level, and the converter's output level at the operating point is not known in advance. | The TSPC stages start from their operating point, and the anchor comes from a fit run at the lock point instead. |
| The level converter gave no edges for the first 2.4 ns. | The CML dividers were tipped by 0.3 V to break their symmetry, which charged the converter's coupling capacitor far from its running point. | The tip is 50 mV. |
| A fit run at ff (band 9, 0.40 V) found no operating point. | Newton and gmin stepping failed on the whole clock generator at -40 C. | Every deck sets rshunt = 1e12 (1 Tohm from each node to ground). |
| The first ss loop bench stopped with "time does not increase" after its runs had finished. | ngspice writes repeated time points at breakpoints, and wrdata prints seven significant digits, so two rows carried the same time. | `benches/simulate.py` drops a row whose time does not increase on the previous one, and still fails a file whose time runs backwards. |
