# Jitter budget

The random jitter of nelquad is an estimate. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the noise bench (`benches/noise.py`, `make noise CORNER=tt`) builds the
figure from two simulated quantities: how far a small charge moves the oscillator's phase at each point
of its cycle (the impulse sensitivity), and each device's noise at frozen states of the circuit
(.noise). The budget in `model/noise_budget.py` shapes every source by the loop's transfer at the
corner and integrates the output's phase noise from 10 kHz to 90 MHz. The reference is taken as
noiseless in the row's figure (`rj_ps`). The bench also prints the figure with an assumed crystal
reference profile (`rj_reference_ps`), which the datasheet states as an assumption and which adds
about 1 fs.

A jitter figure from a noiseless transient is never given as random jitter here.

## Method

### Lock point and loop

The bench finds its own lock point with the pfdcp bench's fit of the loaded core (core, coils, tank
buffers, serializer loads, D1 and D3). Two runs at bands 7 and 8 and 0.60 V give the band nearest
5.76 GHz, a pair of runs 25 mV either side of a first guess places a third, and the quadratic through
the three gives the lock level and the local KVCO there. These runs take 50 steps a cycle, and each
reading is corrected for the trapezoidal rule's period error. The pump currents, the filter's R, C1 and C2, and the detector's reset pulse come from
the same block runs as the model bench (`model.measure_blocks`), and the capacitance that the core,
the idle pump and the comparators put on vctrl is added to C2. The loop transfer is that of
`model/loop.py` with N = 32.

### Impulse sensitivity

`benches/isf.py` kicks the drawn core's capacitance-only extraction at the lock band and level. One
transient at 200 steps a VCO cycle carries 20 kicks of 4 fC into ti_p, 4 cycles apart and a twentieth
of a cycle later each time, so they step through the cycle. 4 fC is about 0.45 % of ti_p's charge
swing. An unkicked twin run carries the same pulses at zero charge, which keeps the time points of
both runs alike. Each kick's phase shift is read from the zero crossings against the twin, averaging
the I tank's crossing with the Q tank's next one, because the I and Q phases settle apart after a kick
and the common phase settles first. The residual settling is taken off by one decaying mode fitted over
all windows. Against a reference train with kicks 16 cycles apart, this reads the rms sensitivity
within 0.1 % and each point within 2 % at tt (scratch runs of the extracted core on 22 December
2026).

At tt a third run checks the measurement. A kick of twice the charge moves the phase 2.006 times as far,
and kicks into tq_p read the ti_p curve a quarter cycle later within 3.5 % rms (Results). ti_n and tq_n take the
ti_p and tq_p curves half a cycle later.

### Device noise of the core

`benches/corenoise.py` holds the four tank nodes with voltage sources at 12 states through the cycle,
taken from the twin run, and runs .noise with the default solver (KLU breaks .noise). Four linear
current-controlled sources sum the held currents, each weighted by its node's sensitivity at that state,
so every device's output density is its noise times its effective sensitivity squared. The white part
is read at the carrier and averaged over the states, S_phi(f) = mean(S_w) / (2 pi f)^2. The states come
in pairs half a cycle apart with the nodes swapped, and a pair whose densities differ by more than a
factor of 2 is left out. Every pair agreed within 1 % at every corner in the run under Results.

Flicker enters through the cycle mean of each device's signed effective sensitivity, since slow noise
is the same over the cycle. .noise gives magnitudes, so each state also runs the output with a fixed
anchor added and taken off (the summed held currents, or a tank's differential current), and the
difference gives each device's sign. A held state puts the series nodes and tails at their static
levels, and it predicts 2.2 to 3.1 times (run under Results) the frequency shift that a current drawn out of vbn gives the
running core (the cause was not traced). Two short transients measure that shift at each corner, and the flicker of the bias cell
and the tails is scaled by the ratio squared.

The wiring's loss (design review R30) is measured on signoff's resistance extraction of the same
layout (`build/layout/qvco_rc.spice`) at 2 of the 12 states, half a cycle apart. The white part of the figure is
the capacitance-only one scaled by the ratio of the two netlists on those states, and the wiring's
own thermal noise is one of the core's groups. The core's netlist is therefore given as
"capacitance-only extraction, white part scaled by the resistance extraction".

### Other sources

`benches/loopnoise.py` gives every other block's noise.

| Source | How it is measured | Shaping |
|---|---|---|
| pump and bias | .noise of the pump and bias cell with vctrl held at the lock level, both currents on and both off; noise above half the reference enters by the on-time over the period, slower noise by its square | input |
| loop resistor | .noise of the filter at vctrl with the pump open, checked against 4kTR C1/(C1+C2+sRC1C2) | oscillator |
| feedback chain | each node on the int I buffer, D1, D2, the level converter, T1 to T3 and the fb buffer frozen at its own crossing: the charge that its noise current collects while the edge slews, over its capacitance and slope | input |
| detector, reference buffer | the same on the pfd's up and dn paths and on clkbuf | input |
| output buffers | the out I buffer's noise at 5.76 GHz into its serializer load, balanced, over its edge's slope | output |

The dividers have no DC switching point (a latch stays latched), so every node of an edge is frozen at
its own crossing from short transients, with every device terminal held at its transient level.

## Results

Noise bench in the clean-clone run of `.ci/run` started at 01:01 on 23 December 2026 (`signoff run
signoff/nelquad.toml`, status 0), drawn core from its capacitance-only extraction and every other
cell from its schematic. All figures are estimates from simulated impulse sensitivity and device
noise.

| | tt | ss | ff |
|---|---|---|---|
| lock band, level (V), KVCO (MHz/V) | 6, 0.5702, 332 | 3, 0.4530, 336 | 9, 0.6449, 312 |
| Icp (uA), R (kohm), C1 (pF), C2 with load (pF) | 161, 9.00, 55.4, 1.85 | 131, 10.04, 60.9, 1.99 | 200, 8.03, 49.8, 1.77 |
| unkicked frequency at the lock point (GHz) | 5.7581 | 5.7581 | 5.7577 |
| sensitivity rms (rad/pC), mean (rad/pC) | 461.1, -4.62 | 515.8, -5.26 | 425.3, -4.06 |
| twice the charge, shift ratio; tq_p kicks against ti_p a quarter cycle later (rms) | 2.006, 3.5 % | | |
| free-running core, L(1 MHz), L(10 MHz) (dBc/Hz) | -103.5, -131.9 | -100.4, -129.2 | -109.4, -135.9 |
| core flicker corner (MHz) | 19.9 | 27.6 | 6.1 |
| core's white part at 1 MHz on the same 2 states, capacitance-only and resistance extraction (dBc/Hz), ratio | -117.77, -117.85, 0.982 | -115.80, -115.84, 0.991 | -119.25, -119.33, 0.981 |
| pushing from vbn, held states and running core (MHz/uA) | -1.40, -0.58 | -1.93, -0.89 | -0.82, -0.26 |
| pump on-time (ps) | 273 | 381 | 203 |
| fb edge, detector edge, reference buffer edge, white (fs rms) | 309, 412, 92 | 509, 689, 158 | 201, 239, 54 |
| output buffers' floor (dBc/Hz) | -164.6 | -162.3 | -166.8 |
| locked output L(100 kHz), L(1 MHz), L(10 MHz) (dBc/Hz) | -104.5, -106.7, -124.3 | -100.5, -103.3, -122.6 | -108.7, -110.8, -126.7 |
| random jitter, 10 kHz to 90 MHz (ps rms) | 0.332 | 0.485 | 0.213 |
| with the assumed reference profile (ps rms) | 0.332 | 0.485 | 0.214 |
| CPU (s) | 467 | 388 | 425 |

The jitter row (at most 1.5 ps) and its stretch (at most 1.1 ps) are met at every corner, the worst at
ss. The three corners took 1,281 CPU seconds.

### Budget by source

Share of the jitter variance (%) and rms jitter (fs), same run.

| Source | tt | ss | ff |
|---|---|---|---|
| pump and bias | 37.5, 203 | 29.7, 264 | 50.4, 151 |
| core, bias cell's noise on the tails | 30.4, 183 | 36.4, 292 | 14.2, 80 |
| detector | 13.7, 122 | 17.4, 202 | 11.5, 72 |
| loop resistor | 7.5, 90 | 5.4, 113 | 10.6, 69 |
| feedback chain | 7.3, 90 | 7.8, 135 | 7.8, 60 |
| core, coils | 1.3, 37 | 1.0, 48 | 1.9, 30 |
| reference buffer | 0.7, 27 | 0.8, 44 | 0.6, 17 |
| core, cross pairs | 0.6, 26 | 0.7, 40 | 0.9, 20 |
| core, wiring, tails, coupling pairs, bank switches, varactors, tank buffers and the rest | 1.2 | 0.8 | 2.0 |
| output buffers | 0.0, 2 | 0.0, 3 | 0.0, 2 |
| total (fs rms) | 332 | 485 | 213 |

![Phase noise by source at ss, the worst corner (estimate)](phase_noise_ss.png)

The plot is generated: the noise bench writes it into its run folder through `model/noise_budget.py`
(`plot`), and this copy comes from the ss run above. `make noise` copies it to
`build/phase_noise_CORNER.png`.

The in-band noise comes from the pump, the detector and the feedback chain, and the loop's 2 to 4 MHz
bandwidth takes off most of the core's own noise. The core's part of the jitter is the slow noise of
the bias cell, which reaches both tails through vbn and moves the frequency by 0.25 to 0.89 MHz/uA in
the running core. It sets the free-running core's flicker corner at 6 to 28 MHz. A filter on vbn at the
tails could take most of it off, which was not tried. The white part of the core is half the coils' loss.

## What the estimate leaves out

- The sampled nature of the detector: the loop is taken as continuous in time up to 90 MHz, half the
  reference, where a sampled loop departs from it.
- The half-rate path, the window comparators' noise on vctrl and the bias noise into the CML tails of
  the dividers, which are held in the frozen states.
- Correlation between sources: every source is independent, so their variances add. The reset path
  is taken to cancel between the two pump currents, which differ by 0.4 to 0.8 %.
- The white part of the core's noise is read at the carrier only, and the flicker fit uses 18 kHz to
  576 kHz.
- The sensitivity is that of the capacitance-only extraction. The resistance extraction runs at
  5.454 GHz against 5.764 GHz at tt with band 6 and 0.5793 V, with a 2.5 % smaller swing
  (scratch transients of 2.5 ns), so its tanks carry about 12 % more capacitance, and the held states
  keep the capacitance-only tank voltages. The ratio of the two netlists' white parts (0.982 at tt)
  does not show the 1/Q^2 rise that the tank bench's Q ratio predicts (about 1.15). Which of these
  differences sets the gap was not traced, and design review R30 stays open (`core_wiring_noise` in
  `signoff/pending`).
- signoff's resistance extraction feeds vss and vdd from one label each, which puts the tail mirrors'
  sources 67 to 100 ohm from vss, so on that netlist the tails draw 1.07 mA instead of 3.45 mA at tt.
  The bench joins the rail nodes to their ports, as a supply grid at integration would
  (`rc_rails` in `signoff/pending`).

## Design failures

The figures in this table come from scratch runs of the extracted core on 22 December 2026, but for
the pushing ratio, which is that of the run under Results.

| Failure | Cause | Fix |
|---|---|---|
| The I tank's crossings alone read each kick's shift 4 to 6 % off within the CPU budget | After a kick the I and Q phases settle apart more slowly than their common phase | The shift averages the I crossing with the Q tank's next one, and one decaying mode fitted over all windows takes off the rest |
| The doubled kick read 2.34 when appended to the main train | It landed 0.1 rad from the kick it was compared with | The checks run in their own run at tt, with the doubled kick at the first kick's exact time |
| The swing check tripped at ss with the first kick after 12 cycles | The tank was still 1.2 % short of its final swing | The first kick comes after 14 cycles |
| The tails drew 1.07 mA on the resistance extraction | One label a rail puts the tail sources 67 to 100 ohm from vss | The bench joins the rail nodes to their ports |
| The held states gave 2.2 to 3.1 times the running core's pushing from vbn | Not traced. A held state puts the series nodes and tails at their static levels, which the running core need not follow, but no run separated that | The bias cell's and tails' flicker is scaled by the measured ratio squared |
| The detector deck at ss read edges before it had settled | Its stop time was too short at the slow corner | Its stop was raised to 2.5 ns, and a guard refuses unsettled edges |
