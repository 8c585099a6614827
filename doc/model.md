# Real-number model

The real-number model (model/nelquad_model.sv, module nelquad_model) stands in for every analog block
of nelquad in the runs that are too long for transistors: lock from reset with the controller, the
logic testbench, and the comparison with the transistor loop on a phase step. It is written in
SystemVerilog for Icarus and reads its parameters from a fit file, which the model bench writes from
block simulations at each corner.

The model is event driven. Between two events (a reference edge, an fb rise, the end of the pfd reset
pulse, or a change of an input or a knob) the pump current and the hold switch are constant, so the
loop filter is solved exactly, and the oscillator phase is integrated along that exact vctrl path. fb
edges are placed within about 1 fs of their true time, which the phase-step comparison needs.

## Equations

| Block | Model |
|---|---|
| T5 | clk90 toggles on every rising reference edge (clk90 = ref / 2) |
| Oscillator | phase in VCO cycles, d(phase)/dt = f(band, vctrl) + f_shift, plus mode_shift_hz while half_en is 1 and full_en is not, floored at 100 MHz |
| Dividers | fb rises each time the phase gains n_div cycles and falls n_div / 2 cycles later at the frequency of the rise. fb2 toggles on every fb rise (T4). |
| pfd | up is set by a rising reference edge and dn by a rising fb edge. Once both are set, both clear pfd_reset after the later edge, and edges during that pulse are lost. |
| Pump | i = icp_scale (icp_up up - icp_dn dn) into vctrl while cp_en is 1 and hold is 0, else 0 |
| Filter | C2 dv/dt = i - (v - v1) / R + (v_hold - v) / R_hold while hold is 1, and C1 dv1/dt = (v - v1) / R, with vctrl = v on C2 and R in series with C1 |
| Hold switch | R_hold = hold_tau / C1 - R, so that the slow time constant (R + R_hold) C1 equals hold_tau. A hold_tau below R C1 gives 100 ohm and a printed note. |
| vwin | At every falling clk90 edge, vwin_lo = (vctrl < v_lo) and vwin_hi = (vctrl > v_hi). Both are unknown until the first falling edge. |
| Sequence flop | seq is 0 while core_en is low. While the core runs and seq_en is 1, it reads 1 for an I-leads-Q start and 0 for a Q-leads-I start, and it holds its value while seq_en is 0. |
| Core start | The core starts 3 ns after core_en rises (start_delay_ns) from phase 0 and stops at once when core_en falls. fb and fb2 then hold their levels. |

The oscillator curve of a band comes from its osc_band record, f = C0 + C1 v + C2 v^2 + C3 v^3, or
from the osc_global record, 1/f^2 = A + B band + G1 v + G2 v^2 + G3 v^3. Outside osc_range the curve
is carried on as a straight line with its slope at the edge. vctrl and C1 are clamped to 0 and vdd at
every event, which stands in for the pump running out of headroom at the rails.

The mode shift is the frequency in half mode less that in full mode at the same band and vctrl. In
half mode the out buffers are off and no longer load the tanks, and D3 and the half-rate buffers run
behind the int Q buffer. The model bench measures it on one band and level (band 7 at 0.60 V) and the
model adds it as a constant on every band and level. It takes effect at the next event after full_en
or half_en changes, as a change of f_shift does.

## Fit file

The fit file is text with one record a line, fields separated by spaces, SI units, and lines that
begin with # ignored. Every record except osc_band must appear exactly once. An unknown key, a record
with a missing, extra or non-numeric field, a value outside its range, or an oscillator curve that is
not a positive frequency at every band ends the run with a non-zero exit and the line number.

| Record | Meaning | tt test input |
|---|---|---|
| corner NAME | corner of the fit | tt |
| vdd V | supply, and the clamp of vctrl | 1.2 |
| f_ref HZ | reference of the fitted corner, used by the step run | 180e6 |
| n_div N | feedback division, even | 32 |
| icp_up A, icp_dn A | pump currents | 200e-6, 200e-6 |
| pfd_reset S | time both currents are on every cycle | 150e-12 |
| r_filter OHM, c1 F, c2 F | loop filter; c2 includes the load of the core, pump and comparators on vctrl | 9e3, 55e-12, 1.0e-12 |
| v_lo V, v_hi V | vwin thresholds | 0.40, 0.80 |
| v_hold V, hold_tau S | hold level and its settling time constant | 0.475, 0.9e-6 |
| mode_shift_hz HZ | frequency in half mode less that in full mode, within 5 % of n_div f_ref | 20.2e6 |
| osc_range VMIN VMAX | span of the measured curves | 0.40 0.80 |
| osc_global A B G1 G2 G3 | curve of every band without its own record | see the file |
| osc_band BAND C0 C1 C2 C3 | curve of one measured band | band 7 |

The plan's test input (tests/cases/fit_plan_tt.txt) is made from the loop values of the plan (nelquad
architecture, Loop) and an oscillator fitted to the first loop's figures: band 8 gives 5.69 GHz at 0.60 V, the band step is 65 MHz there,
bands 0 to 15 span 6.28 to 5.29 GHz at 0.60 V, and band 7 reaches 5.76 GHz at 0.6154 V with
316 MHz/V. Its mode shift is the 20.17 MHz that the model bench measured at tt on the schematic core,
because the plan gives none. tests/cases/fit_garbled.txt is the same file with a unit after the C2
value. tests/cases/fit_tt.txt, fit_ss.txt and fit_ff.txt are the fit files of the model bench at
each corner on the extracted core (22 December 2026), copied unchanged under a first line that names
the run, and the logic bench runs every case on each of them (doc/controller.md).

The loop bench writes its fit file through the same functions and never changes mode, so it calls
`fit_record` without a mode shift. The record then holds 0 and the file's first line says that the
value is not measured.

## Ports and knobs

The ports follow the controller's interface. `ref` is a keyword of SystemVerilog, so the reference
port is the escaped name `\ref `, and you connect it as `.\ref (ref_clock)`.

| Port | Direction | Meaning |
|---|---|---|
| \ref | in | reference clock from the testbench |
| core_en, cp_en, hold, full_en, half_en, seq_en, band[3:0] | in | controls from the controller (full_en and half_en select the mode shift) |
| fb, fb2, clk90 | out | feedback, feedback / 2, reference / 2 |
| seq, vwin_lo, vwin_hi | out | sequence flop and window comparators |
| vctrl, f_vco | out (real) | vctrl and the oscillator frequency, updated at every event |

| Knob | Parameter | Plusarg | Meaning |
|---|---|---|---|
| core_dead | CORE_DEAD | +core_dead=1 | the core never starts |
| start_q_leads_i | START_Q_LEADS_I | +start_q_leads_i=N | the first N starts come up Q-leads-I |
| icp_scale | ICP_SCALE | +icp_scale=X | pump currents times X |
| f_shift | | +f_shift=HZ | Hz added to the oscillator |
| start_delay_ns | START_DELAY_NS | | delay from core_en to the core's first cycle (3 ns), set by the lock run's +start_delay_ns |

The knobs serve the cases of the design review (Design review of the plan). A dead core (R5) gives
no fb or fb2 edges, so the controller's start check sees none, and seq stays 0. A step run with
step_ps=0 is the twin of a stepped run (R6), and icp_scale scales the loop gain for the step
comparison (R7). When the reference stops (R8), the pfd keeps dn on from the next fb rise, so the
pump pulls vctrl down while cp_en is high, and fb2 keeps running from the oscillator. start_delay_ns
moves the phase of fb2 against the controller's count windows, which the logic bench's tie cases use
to force a count of exactly 64.

The fit path is the parameter FIT or the plusarg +fit=PATH. Every knob is a variable that a testbench
can also write at run time (for example `model.f_shift = -1e6`), and the model takes the change at
once. The start counter `starts` counts every start since time 0. The model also offers the function
`curve(band, v)`, the task `preset(v_start, t_fb)`, which starts the core in lock with vctrl and C1 at
v_start and fb rising at t_fb (seconds), and the function `vctrl_now()`, which gives vctrl at the
present time between events. The signal fit_ready rises once the fit has been read.

## Running the benches

Both benches are compiled with Icarus and run with vvp. The lock run needs the controller's RTL.

```
iverilog -g2012 -o build/step_run model/nelquad_model.sv tb/step_run.sv
vvp -n build/step_run +fit=tests/cases/fit_plan_tt.txt +band=7 +v_start=0.6154165258 +step_ps=100 +cycles=10
iverilog -g2012 -o build/lock_run rtl/*.sv model/nelquad_model.sv tb/lock_judge.sv tb/lock_run.sv
vvp -n build/lock_run +fit=tests/cases/fit_plan_tt.txt +target=5.76e9 +start_delay_ns=5.78
```

The step run follows the transistor ten-cycle runs. The core is preset in lock at v_start on the given
band, and reference edges come every 1 / f_ref from 2 ns on. The pump is enabled half a cycle after
the second edge, and every edge from the fourth on is delayed by step_ps. One line is printed for each
edge from the third on, `cycle K error_ps E vctrl_v V`, with K from 1, so cycle 1 is the last edge
before the step. E is the fb rise nearest the edge less the edge (positive when fb lags), and V is
vctrl half a reference cycle after the edge. The last line is `cpu_s = X`. With +half=1 the run holds
half_en high and full_en low, so the fit's mode shift applies.

The lock run drives the reference at target / n_div and releases reset 210 ns after time 0. With
+start_delay_ns=X the core starts X ns after core_en instead of 3 ns, which moves the phase of fb2
against the controller's count windows as the core's start-up time does on a chip. At the first rise
of locked the lock judge (tb/lock_judge.sv) watches the lock for 2 us (Loop model, Lock judgement),
and the run ends when the judgement does, or X us after the lock with +after_lock_us=X if that is
later. Without a lock the run ends stop_us after the release (40 by default). The run prints the
judge's figures (freq_error_pct, phase_settle_ps, static_error_ps, phase_samples and lock_ok), then
`lock_us` (reset release to the first rise of locked), `start_delay_ns`, `band` (the band in use at
the end) and `drift` (the DRIFT register at the end). It exits non-zero if error rises at any time
after the release or locked never rises. A lock that the judge finds bad prints lock_ok = 0 and
still exits with 0.

tests/test_model_runs.py compiles both benches and checks them in about 3 s (16 tests): a run without a step
holds the error within 0.1 ps, a step of +100 ps and one of -100 ps are corrected the right way, the
response follows a linear model of the same loop within 1 ps in every cycle, twice the pump current
leaves less than half the error after nine cycles, an f_shift of +1 MHz moves fb 1.929 ps early in
the two cycles before the pump acts, a mode shift of +1 MHz does the same in half mode alone and
one of -1 MHz the opposite, a garbled, missing or incomplete fit file fails, a missing, garbled,
empty or out-of-range mode_shift_hz record fails, the lock run locks at 5.76 GHz on band 7 within
16 us, and a target of 6.5 GHz fails with error raised.

## Results

Every figure below is from the model with the tt test input, run with vvp on this machine. They
are model figures, not corner figures, because the test input is not made by the model bench.

### Phase step

The linear reference puts the pump's charge Icp E on C2 at each reference edge, solves the filter
exactly between edges, and moves fb by the gain at the lock point (316.3 MHz/V). The continuous
third-order loop with the same values has a bandwidth of 3.62 MHz and 0.73 dB of peaking, and
3.07 MHz and 0.83 dB at 270 MHz/V, the gain of the plan (nelquad architecture, Loop). The table
gives the error left from a 100 ps step (step run above, cycle 10).

| Model | Error after nine cycles (ps) |
|---|---|
| step run, icp_scale 1 | -44.42 |
| linear reference with charge pulses, icp_scale 1 | -44.73 |
| continuous third-order loop, 316 MHz/V | -41.9 |
| continuous third-order loop, 270 MHz/V | -48.5 |
| step run, icp_scale 2 | -11.60 |
| linear reference with charge pulses, icp_scale 2 | -12.13 |

Without a step the error stays within 0.001 ps for 1,000 cycles (0.4 CPU seconds), and the ten-cycle
step run takes 0.03 CPU seconds.

### Lock from reset

| Target | lock_us | band | drift | phase_settle_ps | static_error_ps | CPU (s) |
|---|---|---|---|---|---|---|
| 5.62 GHz | 13.979 | 9 | 0 | 0.001 | 0.000 | 0.6 |
| 5.76 GHz | 13.634 | 7 | 0 | 0.002 | 0.000 | 0.7 |
| 5.90 GHz | 13.317 | 5 | 0 | 0.005 | 0.001 | 0.7 |

Each run starts the core 3 ns after core_en and ends 2 us after the lock, when the judgement ends,
on the controller with its 320-cycle hold wait (vvp on 22 December 2026). Every lock is judged good,
with f_vco within 0.00003 % of its target. Run to 40 us, the run at 5.76 GHz takes 1.6 CPU seconds.
CPU seconds on this machine move by about 20 % between repeated runs.

### Hold switch

With hold closed from vctrl = 1.05 V the model gives 0.684 V at 200 ns, 0.561 V at 1 us and 0.484 V
at 3 us (a scratch testbench around the model). The pump's transistor run from the same start with
the first ladder gives 0.637 V, 0.556 V and 0.493 V (Bias generator, charge pump and loop filter,
Hold; tt), where v_hold is 0.480 V and is pulled 13 mV high.

### Accuracy and CPU time

The Simpson substep grows to 8 ns as the fast filter mode decays, and is bounded by an error of
1e-6 VCO cycles a substep for a gain up to 1 GHz/V. A tight reference with the substep held to at
most 0.2 ns (and a tolerance of 1e-12 cycles) was run against it. The lock runs in this table were
made on the controller's former 192-cycle hold wait, so their lock times differ from the table
above. They compare the two integrations on the same controller.

| Run | Model | Result | CPU (s) |
|---|---|---|---|
| step run, 1,000 cycles, 100 ps step | tight | cycle 10: -44.425 ps | 1.5 |
| the same | used | cycle 10: -44.420 ps, largest difference in any cycle 0.006 ps | 0.4 |
| lock run at 5.76 GHz, 40 us | tight | 9.268 us | 13.0 |
| the same | used | 9.268 us | 2.9 |
| step run, 7,200 cycles (40 us) | first version, fixed 0.5 ns substep | cycle 10: -44.801 ps | 19.6 |
| the same | used | cycle 10: -44.420 ps | 3.1 |

The first version's run was preset at 0.6155830 V, so its errors differ from the others, and its
CPU time excludes the testbench's report.

## What the model leaves out

- The pump is ideal: its currents do not depend on vctrl, and switch charge, the follower's offset and
  the static phase offset of the transistor loop (+0.4 to +1.6 ps over the corners, Closed loop,
  Results) are absent. With equal currents the model locks at zero error.
- The dividers, the pfd and T5 have no delay, so fb rises exactly n_div VCO cycles apart and the pfd
  sees the reference edge at the testbench's time.
- There is no noise, no start-up transient of the core amplitude and no pulling of the oscillator by
  the serializer load. The mode shift is one constant, taken on band 7 at 0.60 V, while the modes
  bench reads it up to 3.3 MHz higher on other bands and levels (Loop model, Mode shift). The change
  of mode is a step of frequency, with no dip of vbn (design review R17).
- The core oscillates on the same curve after a Q-leads-I start as after a good one.
- vctrl is clamped at the rails only at events, so between two events it can pass a rail by the
  charge of one event interval.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| A 40 us run of the model alone took 19.6 CPU seconds | Simpson's rule at a fixed 0.5 ns substep, Newton through repeated Simpson integrals for each fb rise, and an event at every fb fall | The substep grows as the fast filter mode decays, the fb rise is solved on the cubic phase of the last substep, which also serves the next event, the fb fall is scheduled without an event, and the filter modes are computed once per hold state (2.8 to 3.0 s) |
| The first fit file was rejected at its osc_range line | A case statement on a string key mismatched in Icarus (vvp reported an operand width mismatch) | The keys are compared with if and == |
| A 7,200-cycle step run took 290 s | The testbench searched every fb edge for each reference edge | One pass over both sorted lists |
| The preset step run started at v_hold | The preset moved the state along the old filter segment after setting vctrl | The preset starts a new segment before any move |
| A change of f_shift reached back to the previous event, up to one reference cycle early | The oscillator read the knob directly, so the integral up to the change already used its new value | The segment takes a copy of f_shift when it starts |
| The logic bench's mode case passed by construction | full_en and half_en did not change the model | The fit file carries the measured mode shift, which the model adds in half mode; a fit without it fails to read |
