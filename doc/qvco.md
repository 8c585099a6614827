# Quadrature core (qvco)

The core is a series-coupled LC quadrature oscillator (S-QOSC) after Bagheri, "Design Techniques in CMOS
LC Quadrature Oscillators for Broadband Applications", sections 4.1 and 4.4. It has two identical tanks,
I (ip, in) and Q (qp, qn), each formed by one coil model (`cells/coil.spice`) with its centre tap on
vdd. In each tank an NMOS cross-coupled pair restores the tank loss. The source of each pair device goes
through a series coupling NMOS to the tank's tail, and the coupling devices are driven by the other
tank. The I coupling gates take Q in phase (qp, qn), and the Q coupling gates take I inverted (in, ip).
A cap_cmim mode-select capacitor C_sel sits at each of the four series nodes, where the source of a pair
device meets the drain of its coupling device. With this gate map and C_sel, I leads Q by 90 deg at the
ports, and the other sequence cannot start.

Each tail mirrors vbn with 36 units (3.6 mA at tt). Its gate stays on vbn at all times, and a switch in
its drain, driven by en, starts and stops the core (Bias and enables, How an enable works). With en low
the tails carry no current, and the core draws only the varactor bias ladder's current, about 50 uA.

Every bench of `signoff/nelquad.toml` that holds the core (tuning, core, modes, pfdcp, model and loop)
simulates its drawn layout. The configuration names `build/layout/qvco.gds` and the extraction
`build/layout/qvco_extracted.spice`, which is Magic's capacitance-only extraction with the fingers of
each device merged by `layout/merge.py` (Quadrature core layout, Extraction). The schematic therefore
carries no wire loads on the tanks. The drawn core carries 129.6 to 130.5 fF of wiring on each tank
node, as `make layout` reports, against the 10 fF a node that the schematic used to estimate.

| Port | Function |
|---|---|
| ip, in | I tank, to the I coil and the I buffers |
| qp, qn | Q tank, to the Q coil and the Q buffers |
| vctrl | tuning voltage, higher is faster, held by the loop between the window comparators' taps (see Tuning) |
| b0 to b3 | band, binary, a bit high switches its capacitors in (band 0 fastest, band 15 slowest) |
| en | core enable, CMOS level, active high |
| vbn | bias from the bias cell |
| vdd, vss | supply |

## Devices

| Device | Size (sg13_lv_nmos unless noted) | Reason |
|---|---|---|
| cross-coupled pair | 64/0.13 um, 32 fingers | start-up margin at band 15, ss |
| coupling devices | 96/0.13 um, 48 fingers | coupling strength, 1.5 times the pair |
| tail | 180/0.5 um, 36 fingers | 3.6 mA a tank at tt and 3.0 mA at ss, where vbn runs about 16 % low |
| tail switch | 240/0.13 um, 24 fingers | 33 mV drop at ss, where the tail keeps 0.4 V |
| C_sel | cap_cmim 12 x 12 um (0.22 pF), four | middle of the working range of mode selection |
| fixed tank capacitor CfI, CfQ | cap_cmim 14.35 x 13.35 um across each tank | centres the extracted core's bands between 5.62 GHz at ff and 5.90 GHz at ss |
| bank bit 0 | cap_cmim 4.5 x 5.0 um a side (34 fF), switch 4/0.13 um | LSB, drawn long because its switch side's fixed load takes 10 % of its step |
| bank bit 1 | cap_cmim 4.5 x 9.45 um a side, switch 8/0.13 um | 2 LSB, 5 % long for the same load |
| bank bit 2 | cap_cmim 4.5 x 18.3 um a side, switch 16/0.13 um | 4 LSB, 1.5 % long for the same load |
| bank bit 3 | cap_cmim 4.5 x 36 um a side, switch 32/0.13 um | 8 LSB, the reference of the weights |
| bank switch node bias | two 0.5/0.13 um pull-downs and two rppd 0.5 x 40 um (20 kohm) a bit | DC level only, 20 kohm being far above the capacitors' reactance |
| varactor slice A | 28/0.25 um, 28 fingers, rfmode=1, gate on the tank | upper half of the window |
| varactor slice B | 20/0.25 um, 20 fingers, rfmode=1, gate through a 13 x 13 um cap_cmim (0.26 pF), biased at 0.73 vdd over 20 kohm | lower half of the window |

Every bank bit is a capacitor from each tank node to a switch node, with a differential NMOS switch
between the two switch nodes. A bit high closes the switch, and the pull-downs hold the switch nodes at
vss. A bit low lets the switch nodes rise to vdd through the rppd resistors from the inverted bit, which
keeps the switch junctions reverse biased and the off capacitance small. The pull-downs, the rppd ends
and the wiring form a fixed load on the switch side of every bit. This load takes a larger share of a
small bit's step, and bits 0 to 2 are therefore drawn longer than binary to keep the steps binary on the
extraction.

## Mode selection

Section 4.1.1 of the reference writes the real part of the admittance at the drain of a pair device in
the two quadrature modes (equation 4.4). The transconductance of the coupling device and the capacitance
of the series node enter with a sign that depends on the mode, so the term in omega C_4 adds negative
conductance in one mode and removes it in the other. A mode can start when its negative conductance
exceeds the tank loss (equation 4.5). Section 4.4.1 gives the same result in a fuller form (equations
4.10 to 4.12). The real admittance at a tank node is a mode-independent part f plus a part h that
changes sign with the mode. h holds the added series-node capacitance together with the intrinsic
capacitances of the devices and is not zero without C_sel. The wanted mode must have a conductance more
negative than the tank loss, and the other mode must not. Too large a series-node capacitance bypasses
the coupling device and favours neither quadrature mode.

C_sel is placed where the reference places C_4 (section 4.1, node 1). Its value was chosen from
small-signal runs of the schematic with the earlier 30-unit tails (scratch decks
ma_<corner>_b<band>_cs<size>), in which each tank is driven by 1 V differential and the other tank by
the same amplitude at -90 or +90 deg, and the conductance is read where the susceptance crosses zero. In
this core the wanted mode is selected even without C_sel, because the device capacitances already give h
the right sign. C_sel adds negative conductance to the wanted mode, most needed at band 15 at ss (-0.28
mS without it, -0.86 mS with 0.22 pF). Too much C_sel lets the unwanted mode start as well, first at
band 0. The unwanted mode still held +0.45 mS or more at 0.49 pF at every corner, turned negative at
0.73 pF, and with 1.54 pF the core beat at about 97 deg instead of settling. 0.22 pF leaves both margins
near 0.86 mS.

Note that the selected mode lies above the uncoupled tank resonance (by about 3.6 % at tt, band 8, in
the same runs), with the rejected mode below it. Section 4.4.2 (equation 4.16) also puts mode 1 (-j
coupling) above resonance, but sections 4.1, 4.3.1 and 5.2 say that the series-node capacitance favours
mode 2, below resonance. In this core it favours the mode above resonance. The cause of the difference
was not found, and the simulation governs here. The split between the modes is large because the
coupling devices are 1.5 times the pair.

## Start-up

The core must reach I leading Q from any start, and every bench that judges the phase starts it in the
wrong order. A quadrature current drive with Q ahead of I builds an oscillation in the wrong sequence,
and once it is released the Q-leading oscillation decays while the wanted mode grows out of what is
left. In transients of the schematic with the earlier 30-unit tails (scratch decks ph_<corner>_b<band>,
a 3 mA drive for 1.5 ns), the phase came within 1 deg of its final value 2.5 to 4.0 ns after release,
and the amplitude took up to about 8 ns at ss, band 15. If you start the core in a bench without a
preset, run it at least 10 ns before you measure.

Band 15 at ss is the slow case. The tails mirror vbn, which follows vdd over an rppd resistor, and at
ss each tail carries about 16 % less than at tt, just where the devices are weakest. With 30 units the
wanted mode regrew by only about 25 % a ns there (design review, R12). The tails have 36 units, which
gives about 3.0 mA a tank at ss, the current that tt had with 30 units. The core bench's band 15 now
settles well inside its 10 ns stop at every corner and seed (Testbenches). The larger swing also lowers
the phase error from mismatch at ss.

## Tuning

The 16 bands step by binary weights from band 0 (fastest, no bit high) to band 15 (slowest). The fixed
capacitor sets where the bands sit, and it was sized on the extraction, because the 130 fF of wiring is
about a tenth of what a tank node carries at 5.76 GHz. In the run of Results each band covers 61 to 92
MHz of the window at ss, and adjacent low ends lie 41 to 64 MHz apart. Fits of 1/f^2 over the 16 bands
of that run, at both window ends, read bits 1 to 3 at 1.98, 3.96 and 7.91 LSBs at ss.

Two varactor slices share the tuning. Slice A has its gate on the tank and its source and drain on
vctrl. Slice B reaches the tank through a 0.26 pF coupling capacitor and has its gate biased at 0.73 vdd
from a resistor ladder, which places its transition about 0.3 V lower. On the schematic at tt the
transitions lie near vctrl = 0.7 V (slice A) and 0.4 V (slice B). In schematic runs of an earlier bank
(scratch decks sw_fin_<corner>_b<band>) they moved about 0.08 V down at ss and up at ff. Slice A cannot
be moved higher, because its gate already sits at vdd.

The loop settles only inside the window of the window comparators. The controller steps the band
whenever vctrl leaves the taps vlo and vhi, which the bias cell sets at 11/30 and 19/30 of vdd (0.44 to
0.76 V at tt, 0.418 to 0.722 V at ss, 0.462 to 0.798 V at ff), so the coverage rows are judged at those
taps (Controller, section Acquisition, lock and tracking, and Bias generator, charge pump and loop
filter, section Bias generator). Over this window, widened by the comparators' 5 mV allowance, the model
bench reads local KVCO on the bands the search can pick from 218 to 371 MHz/V at tt, 238 to 377 at ss
and 195 to 342 at ff (clean-clone run started at 06:17 on 22 December 2026, extracted layout). The
wiring takes a share of the tank from the varactors. The low end at tt read 235 MHz/V on the schematic
core with its 10 fF estimates (model bench on 21 December 2026). vctrl sees 0.823 pF at band 7, 0.6 V,
tt (run started at 06:17).

## Testbenches

### Tuning bench

The tuning bench (`benches/tuning.py`) runs each of the 16 bands with the core, its coils and four
buffers, D1, D3, the sequence flop, the serializer loads and the bias cell. vctrl is a B source at the
bias cell's own vlo plus the comparators' allowance (5 mV, the limit of the vwin_offset row) for
2.2 ns, and is then ramped in 0.1 ns to vhi less the allowance and held there for 1.5 ns, in the same
run, so each corner reads its own taps. The frequency is read over the last six cycles before each end,
and vctrl over the last quarter of each segment. The bench prints both levels (vctrl_low_v,
vctrl_high_v) and refuses the figures if either spreads by more than 1 mV over the bands. From these it
reports f_min_ghz (band_low), f_max_ghz (band_high) and overlap_pct (band_overlap), the worst share of
a band step that two adjacent bands have in common.

The bench runs at 40 steps a cycle and reltol 1e-3. The readings are not fully settled at 2.2 ns,
because the tank amplitude is still growing, but runs that settle 6 ns at ss (scratch decks l50_b<band>,
schematic) moved the band ends by up to 7.4 MHz, nearly alike in adjacent bands, and read a larger
overlap than the bench, which therefore errs on the safe side. At the high end the core is already
running, and its frequency settles within about 1 ns of the ramp. Trapezoidal integration reads every
frequency low, about 0.1 % at 50 steps a cycle (every band 4.0 to 6.4 MHz below 100 steps at tt, runs
t50_tuning_tt and slot_tuning_tt, schematic) and 2.9 to 4.0 MHz lower again at 40 steps (every band
at ss, scratch folder tun40_ss), nearly alike in adjacent bands, which moves neither the overlap nor
the band ends by a share of their margins.

### Core bench

The core bench (`benches/core.py`) shows that the core settles with I leading Q after a start in the
wrong order. Each run has two decks, band 0 and band 15, at vctrl 0.6 V, with the stages of the tuning
bench and a second flop with clock and data swapped. Each tank is driven by a 3 mA quadrature current
with Q ahead of I, which fades to zero over the first 1 ns. The bench runs at tt, ss and ff with the
nominal models and six mismatch seeds.

| Setting | Value |
|---|---|
| Integration | trap, reltol 1e-3, trtol 20 |
| Largest step | 1/35 of a 5.76 GHz cycle (4.96 ps) |
| Stop | 10 ns for both bands |
| i_lead_deg (iq_lead) | mean phase of the outputs over the last 12 cycles |
| swing_mvppd (out_swing) | smaller of the two output swings over the last 4 cycles |
| seq_ok (seq_report) | 1 when, at the stop, the sequence flop reads 1 and the swapped flop reads 0 |

For each band the bench also prints how far the phase and the swing moved in the last ns. A figure
counts as settled when it moves by less than 0.1 deg and 1 %. On the schematic core band 15 needed
12 ns (Design failures). On the extraction both bands settle by 10 ns: in 12 ns runs at tt, ss and ff,
nominal and six seeds each, band 15 moved by at most 0.049 deg and 0.17 % in the ns before 10 ns, and
its figures at 10 ns lay within 0.042 deg and 0.08 % of those at 12 ns. Band 0 does not stop earlier,
because at ff, seed 6, it still moved 0.50 deg in the ns before 9 ns. The step setting reads within
0.008 deg and 0.14 % of 200 steps a cycle at reltol 1e-4 (scratch folder core, schematic) and took
about 20 % less CPU than 50 steps at the default trtol when the two ran side by side (scratch folder
pair, schematic).

### Drawn core bench

`signoff/qvco.toml` judges the drawn core alone. It includes the locked row drawn_iq (87 to 93 deg), and
signoff checks the layout's DRC and LVS there (Quadrature core layout). The bench `drawn`
(`benches/drawn.py`) runs the core bench's deck without the swapped flop and without mismatch, stops
both bands at 10 ns and prints i_lead_deg for each band, so the worse band sets the row. The bench
includes the schematics of the stages around the core, because the configuration holds only qvco. The
phase at 10 ns lies within 0.03 deg of a 20 ns run at every corner (runs core_long_<corner>, schematic).
The tank bench of the same configuration, which judges the tank's Q with the wiring's resistance
(tank_q_ratio), is described in Quadrature core layout, section Extraction.

The fault fault_mode_select (`tests/faults/mode_select.patch`) puts the inverted coupling on the I tank
instead of the Q tank in the schematic and in the layout script alike. This mirrors the gate map, so
only Q leading I can start. LVS still matches, and only the simulation of the extracted core catches it
(design review, R14). The configuration's other two faults, a coupling gate without its wire and a thin
tank bus, fail LVS and tank_q_ratio.

### Levers for the CPU budget

The settings are constants in `benches/tuning.py` and `benches/core.py`. Each lever was measured on
22 and 23 December 2026 with the former bench or deck and the new one run side by side on the same
machine, on the extracted core, in the scratch folders named in the last column. The tuning figures are
held to within 3 MHz at the band ends, 2.5 % of band_high's 122 MHz margin at ss (band_low moves the
safe way), and the overlap to within 1.2 points at ss, 9 % of its 13.6-point margin there. The core's
phase is held to within 0.05 deg, 4 % of the 1.36 deg between its worst seed and the row's limit.

| Run | Setting | Reason | Measured in |
|---|---|---|---|
| tuning, every band | the high end held 1.5 ns instead of 2.2 ns | The core is already running when vctrl reaches the high end. Read at 1.5 ns from the 2.2 ns runs of every band at tt, ss and ff, band_high moved by at most 0.5 MHz and band_overlap by at most 0.5 points (ss, 44.03 against 43.55 %), on 16 % fewer points. At 1.2 ns the readings still followed the ramp (band_overlap 39.2 % at ss). A hold of 1.6 ns took 114.7 against 126.4 CPU seconds at tt. | tun_old_<corner>, tun_old_tt and tun_new_tt |
| tuning, every band | 40 steps a VCO cycle instead of 50 | The bench took 79.3 against 88.3 CPU seconds at ss on 15 % fewer points. Every band read 2.9 to 4.0 MHz lower, and band_overlap read 0.67 points higher. | tun40_ss |
| tuning, whole bench | both settings above | Deck by deck, each old band beside its new one: 139.7 against 161.3 CPU seconds at tt, 118.6 against 143.4 s at ss and 116.6 against 135.6 s at ff, 15 % less, on 22 to 31 % fewer points (16,105 against 21,578 at tt). The whole benches side by side read every band end 0.3 to 4.0 MHz lower: band_high 6.0193 against 6.0218 GHz at ss and band_low 5.4524 against 5.4551 GHz at ff. band_overlap read 44.70 against 43.55 % at ss, 60.00 against 58.87 % at tt and 80.13 against 76.79 % at ff, where its margin is 47 points. | tunp_<corner>, tnh_old_<corner> and tnh_new_<corner> |
| core, band 15 | stop at 10 ns instead of 12 ns | Read at 10 ns from the 12 ns runs at tt, ss and ff, nominal and six seeds, the phase moved by at most 0.042 deg and the swing by at most 0.08 %, and in the ns before 10 ns the phase moved by at most 0.049 deg and the swing by 0.17 %, inside the bench's own 0.1 deg and 1 %. At ss, seed 1, the worst seed of the iq_lead row, the bench read 88.352 against 88.362 deg. Band 15's seven decks at ss took 106.7 against 133.9 CPU seconds, deck beside deck, and band 0's took 135.0 s, so the bench takes about 10 % less. The whole bench took 26.9 against 30.6 s at ss, seed 1, 26.6 against 28.5 s at tt and 34.2 against 37.5 s at ff. | core_old_<corner>_s<seed>, corep, core_old_ss and core_new_ss, coref_old_tt and coref_new_tt, coreg_old_ff and coreg_new_ff |
| core, band 0 | stop kept at 10 ns | Stopped at 9.5 ns, ff, seed 6, still moved 0.14 deg in its last ns, and 0.50 deg before 9 ns. | core_old_ff_s6 |
| core, both bands | 35 steps a cycle kept | 30 steps took 10 to 14 % fewer points but hardly less CPU on band 0 (17.5 against 17.2 s at ss, seed 1). On band 15 alone, 30 and 25 steps moved the phase by up to 0.15 and 0.09 deg at ff, more than the stop above. | core_steps_ss1, c30, c25 |
| core, both bands | default solver kept | KLU took 22 against 19 CPU seconds on a run of the core with its buffers. | |

## Results

The table gives the clean-clone run of `.ci/run` started at 06:17 on 22 December 2026 (commit dd0540a),
with the extracted layout of the core in every bench. Signoff's table labels the rows of
`signoff/nelquad.toml` "met on the schematic", because the other cells of each bench have no layout,
while the quadrature core in them is the extraction. Every row is met.

| Row (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| vctrl at the window's ends (tuning) | | 0.445 to 0.755 V | 0.423 to 0.717 V | 0.467 to 0.793 V |
| band_low, band 15 at the low end (tuning) | at most 5.62 GHz | 5.309 GHz | 5.172 GHz | 5.455 GHz |
| band_high, band 0 at the high end (tuning) | at least 5.90 GHz | 6.141 GHz | 6.022 GHz | 6.241 GHz |
| band_overlap, bands 0 and 1 the worst pair (tuning) | at least 30 % | 58.9 % | 43.6 % | 76.8 % |
| iq_lead, six seeds, bands 0 and 15 (core) | 87 to 93 deg | 88.85 to 91.13 deg | 88.36 to 91.54 deg | 88.81 to 91.28 deg |
| I leads Q, nominal, bands 0 and 15 (core) | | 89.39, 89.73 deg | 89.47, 89.74 deg | 89.45, 89.75 deg |
| out_swing, nominal, bands 0 and 15 (core) | at least 400 mVppd | 934, 859 mVppd | 801, 597 mVppd | 1036, 1021 mVppd |
| seq_report, nominal and every seed (core) | 1 | 1 | 1 | 1 |
| drawn_iq, bands 0 and 15 (drawn, `signoff/qvco.toml`) | 87 to 93 deg | 89.60, 89.85 deg | 89.69, 89.82 deg | 89.68, 89.90 deg |
| CPU seconds: tuning, core (seven runs), drawn | | 69, 124, 15 | 62, 112, 14 | 77, 146, 18 |

The worst iq_lead is ss, seed 1, band 15, 1.36 deg inside the limit. The smallest swing of any seed is
576 mVppd (ss, seed 1, band 15), which the row does not judge. In the last ns of every core run the
phase moved by at most 0.069 deg and the swing by at most 0.05 %, and in the drawn bench by at most
0.013 deg and 0.09 %. The stops therefore hold on the extraction. With fault_mode_select applied,
drawn_iq read 270.11 to 270.34 deg and the row failed, as intended (49 CPU seconds for its three runs).

## Design failures

The first twelve rows were found on the schematic core, in scratch runs where no run is named.

| What failed | Cause | Fix |
|---|---|---|
| The varactor C-V curve was flat | drain and gate swapped on the instance line | terminal order d g s b |
| The first core ran at 13 GHz | device and buffer capacitance was only 0.24 pF a side, not 0.45 pF | a fixed differential cap_cmim across each tank |
| The core drew 1.5 mA a tank in the first transients | a 0.34 pF bypass capacitor on the tail gate charged from the 100 uA reference through the enable switch for more than 10 ns | bypass capacitor removed, scratch benches enable the core from the operating point |
| Band 15 did not start, band 0 grew by 25 % a ns | pair 16 um and coupling 32 um gave too little negative conductance for a tank Q of 6.2 to 7.4 | pair 64 um, coupling 96 um, the coupling devices being the more effective |
| One varactor slice gave KVCO from 73 to 375 MHz/V across the window | the MOS varactor changes over about 0.35 V | a second slice with its gates 0.3 V lower through coupling capacitors |
| KVCO misses +-30 % at ss and ff | the varactor transition moves by about 0.08 V with the corner, and slice A cannot be biased above vdd | open (kvco_spread in `signoff/pending`), a source-follower shift of one slice's source and drain would be next |
| C_sel of 1.54 pF left the core at 97 to 102 deg | the unwanted mode also starts and the two beat | C_sel kept below 0.5 pF |
| In the first sign-off run the core bench read out_swing 259 mV and iq_lead 84.7 deg at ss and one seed's flop wrong | an 8 ns run measured band 15 at ss before the wanted mode had regrown | the core bench ran 14 ns |
| At 14 ns band 15 at ss was still settling, its swing growing by 2 to 8 % a ns | slow regrowth at ss, and seeds 3 and 6 keep little of the wanted mode when the drive ends | band 15 ran 20 ns, band 0 12 ns, and the bench prints how far each figure moved in the last ns |
| Band 15 needed 20 ns at ss, where the wanted mode regrew by only about 25 % a ns (design review, R12) | the tails mirror vbn, which runs about 16 % low at ss, where the devices are also weakest | 36 tail units, 3.0 mA a tank at ss, band 15 settled by 10 ns and both bands stopped at 12 ns |
| The first fault_mode_select crossed only the Q coupling gates, and the core settled 180 to 189 deg apart | with both couplings in phase the loop through the tanks has no inversion, so they lock in or out of phase | the fault mirrors the gate map, putting the inversion on the I tank |
| With band 15 stopped at 10 ns, ss seeds 1 and 4 still moved by 0.136 and 0.120 deg in the last ns (clean-clone run started at 07:29 on 21 December 2026) | the new mismatch draws, once the serializer's bias cell left the deck, slow the regrowth at ss for those seeds | band 15 keeps 12 ns, band 0 stops at 10 ns |
| At the window's ends on the extraction, band_overlap read 22.3 % at ss (bands 7 and 8) against at least 30 % | the bank's smaller bits were lighter than binary (2.12, 4.37 and 8.87 LSBs at ss), because each bit's switch side carries a fixed load that takes a larger share of a small bit's step. The schematic core with the same devices read 2.06, 4.17 and 8.32 LSBs at ss (its tuning bench at 0.35 V, scratch run at commit 83a2707), so the pull-downs and resistor ends give part of it and the drawn wiring the rest. The 0.294 V window at ss leaves each band only about 73 MHz | bits 0 to 2 drawn long (5.0, 9.45 and 18.3 um), 43.6 % at ss |
| On the extraction band 0 reached only 5.909 GHz at ss at the window's top, against at least 5.90 GHz | the drawn core carries about 130 fF of wiring a tank node where the schematic estimated 10 fF. The same tuning bench on the schematic core with the same sizes and its 10 fF estimates read 6.104 GHz for band 0 at ss and an overlap of 44.0 % (`signoff sim signoff/nelquad.toml tuning --corner ss --schematic` with the former cells/qvco.spice, 22 December 2026), so the extraction alone took 195 MHz and the overlap down to 22.3 % | fixed capacitor 14.35 x 13.35 um, 6.022 GHz at ss and 5.455 GHz at the low end at ff |
| Lost margin, not a failed row: the wiring lowered KVCO (218 against 235 MHz/V at the low end at tt), so the bandwidth's low end reads 2.097 MHz at ss (2.108 MHz on the schematic core) and peaking 1.458 dB at ff (1.37 dB on the schematic core) against at most 1.5 dB | the varactors' share of the tank fell | not changed, open in `signoff/pending` (kvco_spread) |

The failures of band_overlap and band_high were read by the tuning bench at each corner on 22 December
2026, on the extraction with the 14.35 um square fixed capacitor and the 4.5, 9, 18 and 36 um bank
(`signoff sim signoff/nelquad.toml tuning --corner <corner>`). That bench read band_low 5.252, 5.114 and
5.400 GHz, band_high 6.036, 5.909 and 6.144 GHz and band_overlap 42.8, 22.3 and 66.2 % at tt, ss and ff,
and at ss bands 7 and 8 lay 59.3 MHz apart. The extracted figures of the lost margin are the model bench
of the run of Results. Its schematic figures are the model bench on 21 December 2026 (235 MHz/V, 2.108
MHz) and the clean-clone run started at 02:59 on 22 December 2026 (1.37 dB).
