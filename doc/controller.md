# Controller

The controller (rtl/, top module nelquad_ctrl) starts the quadrature core, checks its sequence,
searches the 4-bit band, hands vctrl to the pump, declares lock and tracks drift. It runs on clk90
(the reference divided by 2, 90 MHz) and counts fb2 (the feedback divided by 2) in its own clock
domain. Every flop has an asynchronous reset on rst_n, and reset is released in each clock domain
through its own two-flop synchroniser. The IP starts by itself, because CTRL.enable resets to 1.

The RTL is synthesisable SystemVerilog, one module a file. You can check synthesis with
`yosys -p "read_slang rtl/*.sv --top nelquad_ctrl; synth -top nelquad_ctrl"`, which maps it to 1,421
generic cells with 260 flops and no latch. The SystemVerilog front end reports no warning. The kit's
OpenROAD flow places and routes it (`make flow`, `doc/flow.md`).

| File | Module |
|---|---|
| rtl/nelquad_ctrl.sv | top, output gating by the watchdog |
| rtl/nelquad_sequencer.sv | start-up, sequence check, band search, lock, tracking |
| rtl/nelquad_counter.sv | gated fb2 counter and its Gray-code crossing |
| rtl/nelquad_watchdog.sv | reference watchdog in the fb2 domain |
| rtl/nelquad_regs.sv | register block |
| rtl/nelquad_sync.sv, rtl/nelquad_reset_sync.sv | synchronisers |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk90 | in | 90 MHz register and controller clock |
| rst_n | in | asynchronous reset, active low |
| fb2 | in | feedback divided by 2, about 90 MHz, from the VCO |
| seq | in | sequence flop, 1 when I leads Q, cleared while core_en is low |
| vwin_lo, vwin_hi | in | vctrl below v_lo, above v_hi, decided on the falling edge of ref and registered on the next clk90 edge, so the sequencer reads them one clk90 cycle later |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register port, synchronous to clk90 |
| reg_rdata[7:0] | out | register read data, one cycle after reg_addr |
| locked, error | out | lock, and error_oob or error_seq |
| core_en, cp_en, hold | out | core enable, pump enable, hold switch (1 holds vctrl at v_hold, pump off) |
| full_en, half_en | out | full-rate and half-rate outputs, with the core, chosen by CTRL.mode |
| seq_en | out | sequence flop enable, on only during the check |
| band[3:0] | out | band, 0 fastest, 15 slowest |
| icp_trim[1:0], tail_trim[1:0] | out | trims from TRIM |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (0 full, 1 half), 2 restart (self-clearing, reads 0), 3 band_override | 0x01 |
| 1 | BAND | write: [3:0] band used with band_override; read: [3:0] band in use | 8 |
| 2 | STATUS | 0 locked (cleared at once by the synchronised watchdog flag), 1 seq_ok, 2 searching, 3 error_oob, 4 error_seq, 5 ref_lost (read only) | 0x00 |
| 3 | TRIM | [1:0] icp_trim, [3:2] tail_trim | 0x00 |
| 4 | COUNT | low byte of the last fb2 count (read only) | 0x00 |
| 5 | DRIFT | band steps since lock, saturating at 255 (read only) | 0x00 |

Reads of addresses 6 and 7 return 0. Writing CTRL.restart clears both errors and ref_lost, turns
the core off and runs the whole start-up again. Writing CTRL.enable low parks the controller with the
core off and hold closed until enable is set again, which also starts from the bias wait. Errors are
held until one of these two.

## Start-up

The times below are in clk90 cycles of 11.1 ns.

1. From reset the core is off, hold is closed, the band is 8, and the controller waits 64 cycles
   for bias.
2. The core is enabled. After 32 cycles fb2 is counted for 16 cycles, and fewer than 12 edges raise
   error_seq with seq_ok low and turn the core off, so a dead core is never read as a good one.
3. seq_en is set and the sequence flop is read four times, 8, 10, 12 and 14 cycles later. A read of
   Q-leads-I turns the core off for 16 cycles and starts it again from step 2. The third wrong read
   raises error_seq and leaves the core off.
4. After four good reads seq_ok is set, seq_en is cleared and the band search starts.

## Band search

The search is a successive approximation over the four band bits with vctrl held at v_hold. Each
trial sets the band, waits 16 cycles and counts fb2 for 64 cycles against a target of 64. A count
above 64 means the band is fast at v_hold and the next trials go to slower bands; below 64 it is
slow. A gated count is the floor or the ceiling of the true value, so only a count of exactly 64 is
a tie, and only then does the trial go on counting to 256 cycles against 256. At most three trials
go long in one search. A long count of exactly 256, or a fourth short tie, is taken as slow.

The search ends on the fastest band that is slow at v_hold, so vctrl settles between v_hold and one
band step above it, where the window has most room (v_hold lies near the bottom of vwin). The four bit
trials never set band 0, so when band 1 reads slow, band 0 is counted in a fifth trial. If band 0 reads
fast the search ends on band 1, otherwise on band 0. At the ends the search raises error_oob when the
last band counted misses by more than a band step: band 15 still fast with a count of 66 or more, or
band 0 slow with 60 or less.

The hold switch settles vctrl with a time constant that the model bench measures as 1.13, 1.44 and
0.89 us at tt, ss and ff (Loop model, Results). The first trial therefore starts no earlier than
320 cycles (3.56 us, 2.5 times the ss time constant) after hold closed, whether from reset, after a
loss of lock or after the reference returns. A vctrl that starts at a rail is then within 33 mV of
v_hold at ss and 17 mV at tt when the first count opens. At ss that is a fifth of a band step
(0.17 V there) and about 11 MHz, well inside the short count's resolution of 1.6 %. These residuals
were computed from the two-node hold circuit of each corner's fit file (R, C1, C2 with its load and
the hold time constant), with vctrl and C1 starting together at vdd or at 0 V, and vdd is the worse
start at both corners.

## Acquisition, lock and tracking

When the search ends, hold opens and the pump takes over. From 96 cycles (1.07 us) after that, and
after every band step, vwin_lo or vwin_hi read in 8 cycles in a row steps the band by one: up
(slower) below v_lo, down (faster) above v_hi. This rule acts while acquiring, where a band picked on
a count tie can settle outside vwin, and while locked, where it tracks drift. Each step while locked
is counted in DRIFT.

A change of CTRL.band_override, of BAND while the override is set, or of CTRL.mode is handled like a
band step during acquisition. The holdoff, the timeout and the lock windows start again, locked
clears, and lock returns only after four clean windows. A band change moves vctrl by about a band
step (0.17 to 0.25 V) and overshoots the new point by about 30 mV for about a microsecond, and a mode
change moves the frequency by about a third of a band step, so neither may be read by the vwin rule or
the lock windows while it settles. During the search such a change starts the trial in progress
again. With the override set the band is taken from BAND, and a step that the vwin rule asks for
raises error_oob.

Lock is declared when four windows of 64 cycles in a row each count 64 +-1 with vwin inside for the
whole window. The windows follow each other every 73 cycles, so lock detection takes at least
3.24 us. If no lock is declared within 640 cycles (7.1 us) of the pump taking over or of the last
band step, error_oob is raised. Relock after a step takes about 2 us to settle and 3.24 us to detect,
so a valid target is not flagged.

While locked, fb2 is counted over windows of 256 cycles, every 265 cycles. A count off by more than 2
is a loss of lock, which clears locked, closes hold and starts a new search.

A band step asked while locked is also a loss of lock when vwin has not read inside since the previous
step, or since lock for the first one. The step is then not taken or counted, and a new search starts.
A band step moves the lock point by 0.17 to 0.25 V, less than the width of vwin (0.30 to 0.34 V), so
after a drift step vctrl is back inside within a few cycles. Temperature and supply move the output by
a few MHz over their whole range (Crossed corners, drift and pushing, section Drift and pushing), far
less than a band step of about 50 MHz, so a second step with vctrl still outside can only come from a
jump of the target. Without this rule the band walked toward such a target one step every 104 cycles
(the holdoff and an 8-cycle vwin run, about 1.15 us) while locked stayed high, because each 256-cycle
window, which spans 2.9 us, averaged the frequency over several steps.

Note that the lock windows pass a frequency error of up to 1.6 % and the loss windows one of up to
0.8 %, so locked confirms the frequency only. A pump that has failed with vctrl near v_hold can
therefore read as locked at a target half a band step from a hold point.

## Lock time

Lock from reset is the search time plus the acquisition and lock detection. The table gives the
parts as timed and as measured in the lock-time sweep (model, `make logic-sweep`, tt).

| Part | Cycles | Time (us) |
|---|---|---|
| bias, start, edge count and sequence reads | 137 | 1.52 |
| wait for hold settling, until 320 cycles after reset | 183 | 2.03 |
| four trials of 16 settling, 64 counting and 8 reading cycles | 352 | 3.91 |
| fifth trial on band 0, when band 1 reads slow | 88 | 0.98 |
| each long trial, 192 more cycles | 192 | 2.13 |
| pump takeover to lock (four windows of 73 cycles and the loop's settling), measured | | 3.2 to 4.3 |

In the sweep on the tt fit the pump takes over 7.41 to 7.54 us after reset with no long trial, 9.30
to 9.73 us with one, 11.35 to 11.85 us with two and 13.48 to 13.91 us with three. The worst search
has five trials, three of them long. The logic bench met it at 5.90 GHz on the ss fit, where band 1
is picked after band 0 read fast, with the pump taking over at 14.40 us and lock at 18.36 us. A tie
that settles outside vwin adds about 1.16 us before its band step, which would give about 19.5 us.
No target of the sweep or of the logic bench needed such a step. The model bench's slowest targets
locked in 15.87, 16.28 and 16.08 us at tt, ss and ff (model bench on the extracted core, 22 December
2026, run folders /tmp/logic/final_model_tt, _ss and _ff).

## Errors

| Error | Raised when | Then |
|---|---|---|
| error_seq | fewer than 12 fb2 edges in 16 cycles, or the third Q-leads-I read | core off, hold closed |
| error_oob | the search ends on band 15 with a count of 66 or more or on band 0 with 60 or less, a step is asked past band 0 or 15, a step is asked while band_override is set, or no lock within 7.1 us of the pump taking over, of a band step or of a band or mode change | hold closed, pump off, core on |

The output error is error_oob or error_seq. With band_override set the search is skipped and the band
from BAND is used, so a target that this band cannot hold inside vwin raises error_oob at the first
step that the vwin rule asks for, 1.07 us after the override at the earliest.

## Reference watchdog

If the reference stops, clk90 stops with it and the clk90 domain freezes. A watchdog in the fb2
domain, which runs from the VCO, counts fb2 cycles without a change of a clk90 toggle flop, read
through a two-flop synchroniser. After 8 such cycles its flag clears locked, closes hold and turns
the pump off at the outputs directly, because the clk90 domain cannot act. When the reference returns, the flag is synchronised into clk90,
sets ref_lost and starts a new search, and an acknowledge back into the fb2 domain clears the flag.
The flag is set in preference to the acknowledge, so a reference that stops again at once is still
caught.

The toggle changes every second clk90 cycle, not every cycle: it is the second flop of a two-flop
Johnson counter. In lock fb2's edges sit on clk90's,
and the first synchroniser flop reads the toggle as it was just before or just after a clk90 edge,
either way at random. A toggle that changed every cycle could then be read old, new, old, new, which
is the same value at every fb2 edge and looks like a stopped reference. A toggle held for two cycles changes at every second clk90 edge, and each fb2 edge reads the value
before or after its own clk90 edge; the edges between two changes read the held value whichever way
they resolve, so the toggle reads the same at three fb2 edges in a row at most. The quiet count stays
below 8 with fb2 up to about three times clk90's rate (the bench runs it to twice), where fb2 is at
most 1.13 times that rate (the flow's bound of 6.5 GHz on the VCO, Controller flow, Constraints). The toggle's last change comes no later than clk90's last edge, so a
stopped reference is flagged by the 12th fb2 rise after clk90's last rise (watchdog_stop below).

The watchdog acts in every state. In START, EDGES and CHECK the core check starts again from the
32-cycle wait, because an edge count that was open while clk90 stood still holds every fb2 edge of
the stop and can wrap to fewer than 12 (a false error_seq) or pass a count that was never taken. The
flag reaches clk90 two cycles after the reference returns, and at least the 8 reading cycles of a
count are still to run then. While the core is off (BIAS, CORE_RESTART) fb2 stands still and no flag
can be raised. In FAULT and IDLE the flag only sets ref_lost.

## Clock-domain crossing

Two fb2 counters are used, one for windows of 16 or 64 cycles and one for 256 cycles, so that a trial
can go long without a gap. Each gate is a clk90 flop that enters the fb2 domain through a two-flop
synchroniser, and the counter counts fb2 edges while the synchronised gate is high. The number of
edges counted equals the number of fb2 edges inside the clk90 window, because the start and the stop
are delayed by the same synchroniser. The count is never cleared, so no clear crosses domains. It is
kept in Gray code in an fb2 flop, crosses into clk90 through a two-flop synchroniser and is read as
the difference from its value at the gate's rise. A count is read 8 cycles after the gate falls,
after the stop has reached the counter and the Gray code has crossed.

The count's error across the crossing is below one count: a sampled Gray code is the old or the new
value, never a mixture, and a start or stop edge resolved either way moves the window by one fb2 edge
at most, which gives the floor or the ceiling of the true count. Note that in lock fb2 and clk90
edges coincide, so a synchroniser can resolve either way at both ends. The lock window's 64 +-1 and
the loss window's 256 +-2 leave room for this.

A window that is restarted while a gate is high drops the gate for 8 cycles first, so the fb2 domain
sees the gate fall before the base of the next count is taken.

## Testbench

The logic testbench (tb/logic_tb.sv) closes the loop around the real-number model (module
nelquad_model) in Icarus and checks itself. The testbench drives the reference and the register port,
sets the model's knobs at run time (core_dead, start_q_leads_i, f_shift, start_delay_ns) and builds
its targets from the fit it runs on, with the model's own curves. It stops at the first failing case,
because the later cases start from the state the earlier ones left. It prints each case as it runs,
then failures, oob_flagged and cpu_s.

Every lock is judged by the lock judge (tb/lock_judge.sv, module lock_judge), which watches ref, fb,
locked and f_vco for 2 us from the flag. A lock passes when f_vco lies within 0.1 % of the target at
the flag and 1 us later, every reference edge of the second microsecond finds its fb edge, those
phase errors stay within 2 ps of the last one, the last one is within 50 ps, and locked stays high
throughout. Locks from reset, after the reference returns, after a mode change and after an override
are all judged this way.

The fits are those the model bench wrote at tt, ss and ff on the extracted core
(tests/cases/fit_tt.txt, fit_ss.txt and fit_ff.txt), each copied from the run folder under a first
line that names the run. `make logic` runs benches/logic.py, which is also the command bench `logic`
of the sign-off. For each fit it runs every case, then the relock cases alone (`+only=relock`). The
reset test (tb/reset_tb.sv) follows. The bench prints the failures summed over all six runs,
oob_flagged, unknown_outputs and cpu_s. oob_flagged is 1 only when both out-of-band targets raised
error_oob on every fit, so it is the least of the three fits' flags. The watchdog cases
(`+only=watchdog`) run once, on their own clocks, since they bear on no fit: their failures join the
sum, and their loss flags while both clocks run are printed as watchdog_false_flags, which the
project's row logic_watchdog holds at 0. `make logic-sweep` runs the
lock-time sweep below on the tt fit.

The model bench runs the same cases on the fit it has just written and prints logic_failures and
logic_oob_flagged, which the rows model_logic and model_logic_oob hold at tt, ss and ff. The plan's
own fit (tests/cases/fit_plan_tt.txt, made from the plan's loop values) is kept only for the unit
tests of the model.

The targets come from the fit as follows. The pickable bands are those whose frequency over the
window meets 5.62 to 5.90 GHz, and the tie band is the middle one. A band's hold point is its
frequency at v_hold.

| Case | Checks |
|---|---|
| count_crossing | a counter on the testbench's own clocks, 41 windows of 64 cycles at fb2 from 0.9 to 1.1 times clk90, each at a new phase: every count is the floor or the ceiling of the true value |
| watchdog_coincident | a watchdog on the testbench's own clocks, clk90 at 90 MHz and each fb2 rise one period after a clk90 rise plus a uniform random offset (fixed seed): no loss flag in 200 us at +-1 ps, 200 us at +-0.1 ps, 20 us each at fixed offsets of +2, -100 and +100 ps, and 2 us at each of 43 free-running fb2 rates from 0.9 to 1.1 and at 1.5 and 2 times clk90 |
| watchdog_stop | 16 stops of clk90 after 20 to 35 cycles, at the four fixed offsets with +-1 ps: the flag rises by the 12th fb2 rise after clk90's last rise and clears within 16 cycles of clk90's return |
| watchdog_ctrl_lock | a second controller on the same clocks, fb2 gated by its core_en, seq tied to core_en and vwin inside, at +-1 ps: lock within 40 us of reset, then 100 us with no loss flag, no fall of locked and no error (flags and falls counted from reset) |
| reset_mid_search | reset 5 us after release, during the search: every output at its reset value |
| lock_5.76GHz, lock_5.90GHz, lock_5.62GHz | lock within 20 us, no error, the band searched is the fastest band slow at v_hold (or its neighbour within 0.6 % of a hold point), at most three long trials, and the lock judgement passes |
| reg_ctrl, reg_status, reg_band, reg_unused | CTRL 0x01, STATUS 0x03 after lock, BAND reads the band in use, addresses 6 and 7 read 0 |
| reg_trim, reg_half_mode | TRIM written and read back and on the trim outputs; mode 1 sets half_en and clears full_en, and each mode change clears locked within 0.1 us and locks again with no error and a good judgement |
| ref_stop, ref_return_lock | reference stopped for 5 us: locked falls within 0.2 us, hold closed and pump off during the stop, ref_lost read after the return, lock again within 20 us, judged |
| drift | the model's oscillator drifts 150 MHz slow and back over 15 us: lock held, no error, at least two band steps, DRIFT equal to the steps seen |
| reg_count | COUNT reads the low byte of 256 +-2 while locked |
| reg_restart, reg_enable | restart and enable clear the error, turn the core off and back on, and pass the sequence check |
| frequency_jump, jump_lock | target from 5.62 GHz to the middle of band 0's room above its hold point (band 0 at the mean of v_hold and v_hi), which the band locked at 5.62 GHz misses with vctrl at vdd: lock lost within 10 us, new search, lock within 20 us on band 0, judged |
| lock_band1, band0_counted | a target a quarter band step above band 1's hold point locks from reset on band 1; the jump's search ended on band 0 (band 0 slow) and this one on band 1 (band 0 fast) |
| walk_lock_5.62GHz, walk_jump, walk_jump_lock, walk_jump_band | lock at 5.62 GHz from reset, then the target jumps to a quarter band step above band 1's hold point: locked falls within 2.5 us of the jump and a new search runs, which locks within 20 us of the loss on band 1 with band 0 counted fast, judged |
| walk_down, walk_down_lock | from that lock the target jumps back to 5.62 GHz: locked falls within 2.5 us and the new search locks within 20 us of the loss, judged |
| tie_bandN_fast, tie_bandN_slow, tie_outcomes | targets 1.5 long counts below and 0.25 long count above the tie band's hold point lock within 20 us, and the long count at the tie band reads fast for the first and slow for the second; a target whose search does not go long at the tie band is run again with the core started an eighth of an fb2 cycle later, up to five times |
| no_lock_timeout | pump dead and the oscillator moved 4 % once the pump takes over: error_oob from the timeout, 7.1 us after the pump took over |
| oob_below_band15, oob_above_band0 | targets 0.75 band step beyond the reach of band 15 at v_lo and of band 0 at v_hi raise error_oob, not error_seq, with no lock; oob_flagged is 1 when both do |
| dead_core | a core that never starts raises error_seq with seq_ok low |
| q_leads_i_twice, q_leads_i_thrice | two Q-leads-I starts: two restarts, then seq_ok; three: error_seq at the third, core off |

The tie targets are placed so that only the tie band's long count decides. Below the hold point the
tie band reads 257 or 258 and the next slower band reads slow at any distance. Above it by a quarter
count the tie band reads 255 or 256, and the next faster band reads fast when the band step exceeds
0.5 %. The band steps at the tie bands are 0.82 to 1.01 % on the three fits.

On the walk cases every band between the old and the new target misses the new one with vctrl at a
rail, so without the rule of the loss of lock the band would walk there while locked. The first step
comes within about 0.15 us of the jump and the refused second step about 1.15 us later, so the 2.5 us
bound leaves about 1.2 us of margin. On the tt and ff fits the jump up is larger (from band 9 and band
12) and the first loss window already reads it off, 0.66 us after the jump. The former RTL, without the
rule, fails walk_jump on the ss fit (locked still high 10 us after the jump, five band steps) and
walk_down on the tt and ff fits (locked falls after 3.5 us and three steps).

The relock cases use a target that puts the lock point of one band 30 mV above v_lo, so the search
picks the next slower band (the home band), whose lock point is a band step higher. The band pair is
the one whose target lies nearest 5.76 GHz.

| Case | Checks |
|---|---|
| relock_lock, relock_band | lock from reset within 20 us on the home band, judged |
| mode_half_relock, mode_full_relock | full to half mode with the fit's mode shift, then back: locked clears within 0.1 us, lock returns with no error, judged |
| override_next_band | BAND set to the next faster band, then CTRL.band_override: locked clears, lock returns on that band with no error and a good judgement, although vctrl overshoots below v_lo on the way |
| override_out_of_reach | BAND changed to three bands faster than home with the override still set: error_oob, not error_seq, on the overridden band |
| ref_stop_core_check | after a restart, the reference stops 4 cycles into the core's 16-cycle edge count for 250 fb2 cycles, which would wrap the count to about 10: no error_seq, ref_lost read 1 us after the return, lock within 20 us of the return, judged |

The reset test (tb/reset_tb.sv) holds rst_n low with clk90 stopped and every other input unknown,
then with clk90 and fb2 running, then releases reset with vwin and seq still unknown for 60 cycles. It
counts the outputs that show an X or Z bit at any of these points and prints unknown_outputs.

## Results

Every figure here comes from the model (the real-number model with the controller RTL in Icarus) on
the fits of the model bench at each corner, from the logic bench run
`signoff sim signoff/nelquad.toml logic` on 23 December 2026 (run folder
build/signoff/nelquad.sim.logic). It read failures 0, oob_flagged 1, watchdog_false_flags 0 and
unknown_outputs 0 in 44.2 CPU seconds, with the same case details on the three fits as the run of
22 December 2026 on the former watchdog (`python3 benches/logic.py`, 36, 37 and 36 checks on the tt,
ss and ff fits and 7 relock checks on each).

| Figure | tt | ss | ff |
|---|---|---|---|
| window, v_hold (V) | 0.440 to 0.760, 0.520 | 0.418 to 0.722, 0.494 | 0.462 to 0.798, 0.546 |
| pickable bands, tie band | 3 to 9, 6 | 1 to 6, 4 | 5 to 12, 9 |
| lock at 5.76 GHz after reset in mid-search (us, band) | 15.69, 6 | 12.74, 4 | 13.64, 8 |
| lock at 5.90 and 5.62 GHz from reset (us) | 13.23, 13.98 | 18.36, 13.98 | 15.31, 16.08 |
| jump target (GHz), lock lost after the jump, lock (us) | 6.1180, 0.66, 12.41 | 5.9948, 0.67, 13.85 | 6.2132, 0.65, 11.46 |
| band 1 target (GHz), lock from reset (us) | 6.0268, 15.94 | 5.9044, 16.35 | 6.1239, 13.77 |
| walk_jump from 5.62 GHz to the band 1 target: band before, locked fell (us after the jump), lock (us after the loss) | 9, 0.66, 13.14 | 6, 1.27, 14.20 | 12, 0.66, 13.69 |
| walk_down from band 1 back to 5.62 GHz: locked fell (us after the jump), lock (us after the loss), band | 1.30, 16.01, 9 | 1.32, 16.00, 6 | 1.31, 16.00, 12 |
| tie runs to both long outcomes (fast, slow), slowest tie lock (us) | 1, 1, 18.01 | 2, 1, 15.10 | 1, 1, 15.88 |
| error_oob beyond band 15 and band 0 (us after reset) | 9.32, 8.83 | 9.59, 9.00 | 9.05, 8.70 |
| error_oob from the no-lock timeout (us after the pump took over) | 7.11 | 7.11 | 7.11 |
| half mode and back, each a relock (us) | 3.34, 3.34 | 3.34, 3.34 | 5.31, 3.34 |
| relock target (GHz), home band, lock from reset (us) | 5.7709, 6, 13.62 | 5.7510, 4, 15.71 | 5.7513, 9, 13.57 |
| override to the next faster band: relock (us), lowest vctrl against v_lo (V) | 4.15, 0.437 / 0.440 | 4.16, 0.418 / 0.418 | 4.16, 0.459 / 0.462 |
| override three bands faster: error_oob (us after the write) | 1.17 | 1.19 | 1.18 |
| lock after a reference stop inside the core's edge count (us after the return) | 10.30 | 10.33 | 12.47 |
| lock judgement, worst over the fit's locks: frequency error (%), phase settling (ps), static error (ps) | 0.00010, 0.013, 1.21 | 0.00118, 0.232, 2.43 | 0.00062, 0.003, 1.02 |

The model bench's own rows read logic_failures 0 and logic_oob_flagged 1 at tt, ss and ff (model
bench on the extracted core, 22 December 2026, run folders /tmp/logic/final_model_tt, _ss and _ff),
where the cases cost 11.5, 11.0 and 10.3 CPU seconds. Those runs predate the walk cases. With them the
model bench at ss (`signoff sim signoff/nelquad.toml model --corner ss`, NQ_JOBS=2, run folder
/tmp/walk/model_ss, 22 December 2026) wrote the same fit as tests/cases/fit_ss.txt and read
logic_failures 0, logic_oob_flagged 1 and lock_us 18.36 (5.90 GHz, the worst of four start phases),
and its cases cost 14.1 CPU seconds. The lock runs give the same times with the former RTL, because
the rule acts only once locked. In the clean-clone runs of `.ci/run` started at 16:40 and 17:16 on
22 December 2026 the model bench read logic_failures 0 and logic_oob_flagged 1 at tt, ss and ff, and
the logic bench failures 0, oob_flagged 1 and unknown_outputs 0 on the committed fits.

`make logic-sweep` locks from reset at 15 targets from 5.62 to 5.90 GHz in 20 MHz steps and at 17
targets at and 0.3 band step either side of the hold points of bands 3 to 8 that lie in the range,
on the tt fit. Only the controller is reset between runs, so each run starts with vctrl where the run
before left it. Every run locked with a good judgement and no error on the band the search rule
predicts, with none to three long trials, and no run needed a band step during acquisition. The
worst lock was 18.01 us (5.70 GHz, three long trials), and the sweep took 22.6 CPU seconds
(22 December 2026).

The watchdog cases (`vvp -n logic_tb.vvp +only=watchdog`, the bench's image compiled in /tmp/wd on
23 December 2026) read:

| Figure | Value |
|---|---|
| loss flags, 200 us at +-1 ps and 200 us at +-0.1 ps | 0, 0 |
| loss flags at +2, -100 and +100 ps, and with fb2 free at 0.9 to 2 times clk90 | 0, 0 |
| stops: latest flag, in fb2 rises after clk90's last rise (16 stops) | 12 |
| controller at +-1 ps: lock after reset, loss flags and falls of locked in 140 us | 14.88 us, 0, 0 |
| watchdog_false_flags | 0 |
| CPU | 2.4 s |

The model costs about 0.08 CPU seconds for each microsecond simulated with the core running (10 us of
the model alone, locked, 0.83 s), and the controller alone about 0.006 (40 us, 0.23 s), so the
model sets the bench's CPU time. The CPU figures vary by about a third with the load of the machine.

A copy of the counter whose gate is one clk90 cycle short fails count_crossing in 22 of its 41
windows. A copy of the RTL with band's reset value removed reads unknown_outputs = 1 in the reset
test. The planted faults were applied to a copy of this version and run with
`python3 benches/logic.py` on 22 December 2026.

| Planted fault | Result |
|---|---|
| tests/faults/search_compare.patch | every fit stops at its first lock (lock_5.76GHz and relock_lock), where the search picks band 15 (band 0 at ff); failures = 6, oob_flagged 0, 7.8 CPU seconds |
| tests/faults/override_holdoff.patch | every fit's relock run stops at override_next_band, where error_oob rises 0.26 to 0.30 us after the override; failures = 3, 38.7 CPU seconds |
| tests/faults/watchdog_toggle.patch (the toggle every clk90 cycle again) | every fit passes; the watchdog run fails watchdog_coincident with 37 and 31 flags; failures = 1, watchdog_false_flags = 91, 44.4 CPU seconds (23 December 2026) |
| tests/faults/lock_windows.patch (lock on one window) | the lock judgement fails reg_half_mode and mode_half_relock on the tt fit and lock_5.76GHz and relock_lock on the ss fit; the ff fit passes, with the phase settling 0.88 ps against 2 ps; failures = 4, 16.5 CPU seconds |

The former RTL, which takes band 0 uncounted, fails lock_band1 on the tt and ff fits and
lock_5.90GHz on the ss fit (band 1 at lock, band 0 searched).

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| Lock was lost about 2.9 us after every lock | The long gate stayed high through the 64-cycle lock windows, so it never fell and the long count kept an old base | Windows raise only the gates they use, and a window restarted with a gate high drops it for 8 cycles first |
| With band_override the loop stayed locked with vctrl far outside vwin | The vwin rule was switched off by the override | A step asked while the band is overridden raises error_oob |
| A jump from 5.90 to 5.62 GHz while locked was followed by four tracking steps with no loss of lock | The model carries each band's slope on below v_lo, so with vctrl near 0 V the band came within 0.8 % of the target, the 256-cycle count stayed within 2 and the vwin rule stepped the band while lock held | The jump case went to 8 %, which no band follows. Such a walk is now a loss of lock at its second step (below), and walk_down covers it |
| The fb2 domain stayed unknown in the first bench runs | rst_n started low at time 0, so no reset edge reached flops whose clock was not running | The bench starts rst_n unknown, so the first reset is an edge; the reset test covers the stopped clock |
| At ss an override to the next faster band, with its lock point 30 mV above v_lo, raised error_oob 0.27 us after the write (design review R19) | The override took effect without restarting the holdoff, so the vwin rule read the overshoot below v_lo (0.416 V against 0.418 V), and any step with the override set is out of band | A change of the override, of BAND under it or of the mode restarts the holdoff, timeout and lock windows and clears locked |
| The former override case jumped three bands and was built to end in error_oob, so it could not show that a valid override works | The case predates the relock | Replaced by override_next_band and override_out_of_reach on the ss fit, where the band step and the hold time constant are largest |
| The mode case passed by construction, and its check that locked stays high no longer holds | The model ignored full_en and half_en, and a mode change now relocks by design | The model adds the measured mode shift in half mode, and reg_half_mode checks the relock after each change |
| With fb2's edges on clk90's, as in lock, the watchdog raised its flag while the reference ran: 37 flags in 200 us at +-1 ps and 31 at +-0.1 ps, none at fixed offsets of +2 or +-100 ps; a controller on those clocks did not lock within 40 us and lost lock twice later (watchdog_false_flags 91, watchdog cases on 23 December 2026) | The toggle changed every clk90 cycle, so a synchroniser that resolved alternately before and after clk90's edge read the same value at every fb2 edge, and eight such reads counted as a stopped reference; no case held the two clocks' edges together with a random offset | The toggle changes every second clk90 cycle (a two-flop Johnson counter), which reads the same at three fb2 edges in a row at most; the stop is still flagged by the 12th fb2 rise, as before; the watchdog cases and the row logic_watchdog hold it (design review R34) |
| A reference stop during the core's edge count raised error_seq | The watchdog acted only in the search and later, so the count kept the 250 fb2 edges of the stop and wrapped to about 10 | The watchdog restarts the core check in START, EDGES and CHECK |
| The first trial after a loss of lock could see up to 87 mV of hold error at ss | The hold wait of 192 cycles was sized on 0.9 us, where the model bench measures 1.44 us at ss | The wait is 320 cycles (3.56 us), which leaves at most 33 mV |
| With the 320-cycle wait tie_band7_+0.3step read no tie, so tie_outcomes saw no slow long count | Whether a count reads exactly 64 depends on the phase of fb2 at the window, which the controller's cycle counts set | The tie cases run a target again with the core started a quarter of an fb2 cycle later until its search goes long (once at +0.3 step) |
| tests/test_model_runs.py's lock from reset at 5.76 GHz missed its 12 us bound (13.63 us) | The longer hold wait and one long trial | The bound is 16 us, inside the 20 us row |
| The logic bench passed on its test fit, while on the model bench's fits of the sign-off run jump_lock failed at tt, so the out-of-band cases never ran and oob_flagged read 0, and tie_outcomes failed at ff; on later fits lock_5.90GHz failed at ss with band 1 at lock and band 0 searched (design review R25) | The cases ran on a fit made from the plan's figures. The search took band 0 without counting it when band 1 read slow, so a target between the hold points of band 1 and band 0 ended on band 0 and the vwin rule stepped it to band 1, and the low-end out-of-band check read band 1's count | Band 0 is counted in a fifth trial, which decides between band 1 and band 0 and judges the low end on band 0's own count. The cases run on the model bench's fits at tt, ss and ff with targets built from each fit, and the model bench runs them on every fit it writes (rows model_logic and model_logic_oob) |
| On the ff fit the tie targets 0.3 band step either side of band 7's hold point never gave a fast long count | 0.3 of a band step of about 0.85 % is about 0.65 of a long count, so the long count could read 256 on both sides | The tie targets sit 1.5 long counts below and 0.25 above the tie band's hold point, where each outcome is certain once the short count reads 64 |
| A jump from 5.62 GHz to a quarter step above band 1's hold point at ss never lost lock, and the band was stepped from 6 to 1 while locked, with the output up to about 3 % off its target for about 6 us | The vwin rule stepped the band every 1.13 us, and the 256-cycle loss windows, which span 2.9 us, averaged the frequency over those steps to 254, inside 256 +-2 | A band step asked while locked before vwin has read inside since the previous step is a loss of lock, because a drift step always brings vctrl back inside. walk_jump runs this jump and walk_down the jump back; frequency_jump keeps its target in band 0's room |
| tests/test_model_runs.py's target beyond every band (6.5 GHz on the plan's fit) raised no error within its 8 us run | The trial on band 0 adds 0.98 us, so error_oob rises at 8.43 us | The run stops at 10 us |
