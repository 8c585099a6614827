# Quadrature core layout (qvco)

The quadrature core is drawn by one Magic Tcl script, `layout/qvco.tcl`, from the kit's Magic device
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). Every device of `cells/qvco.spice` is drawn at
its schematic size, and the coils stay pi models outside the cell (`cells/coil.spice`). You build it
with `make layout`, which runs the script in Magic in batch mode, checks DRC and LVS, and writes
`build/layout/`:

| File | Contents |
|---|---|
| qvco.gds | the layout, with EXTBlock (111/0) added over the rppd resistors by `layout/extblock.py` |
| magic.spice | Magic's capacitance-only extraction, finger by finger |
| qvco_extracted.spice | the netlist that the drawn bench simulates, written by `layout/merge.py` |
| qvco_rc.spice | signoff's resistance extraction, which the tank bench reads |

LVS compares the layout against `cells/qvco.spice`, which holds no wire loads of its own: every
bench that holds the core, in `signoff/nelquad.toml` as in `signoff/qvco.toml`, simulates
`qvco_extracted.spice`. `make layout` prints the core's area and each tank node's wiring capacitance. `doc/layout.png` is
rendered from the GDS by `layout/render.py` (`$PYTHON_EXE layout/render.py build/layout/qvco.gds
doc/layout.png`).

![qvco layout](layout.png)

## Floorplan

The floorplan is set by the tanks. The I half is on the left and the Q half is its mirror image on
the right, device by device and strap by strap. Each half holds one tank on one row of devices, with
a TopMetal1 plate above the row for the p node and one below it for the n node. The plates are the
tank buses. Their outer edges are the coil ports (ip and in at the left edge, qp and qn at the right
edge), where the coils' pi models join.

Every tank device straddles the row's centre line. Its p terminal (drain, gate or switch side) is
brought up over the fingers and its n terminal down, each through a Metal2 to Metal5 stack with a
via array on every level, and a TopVia1 array joins the stack to the plate above it. No tank current
therefore runs along thin metal or through a single via. From the port inward, the row holds:

| Position | Devices | Connection to the plates |
|---|---|---|
| port end | CfI | top plate under the p plate, bottom plate on Metal5 across the row to a TopVia1 array under the n plate |
| banks, bit 3 to bit 0 | MswT*k*, CbT*k*p above, CbT*k*n below | the switch's two sides are Metal2 to Metal5 collectors that the capacitors' bottom plates overlap, and the capacitors' top plates lie under the plates |
| slice B | VTbp, VTbn, CvTbp above, CvTbn below | gates stacked to Metal5 under their capacitors |
| slice A | VTap, VTan | gates stacked into the plates |
| pairs | MxTp and MxTn, each in two halves placed ABBA | drains stacked into the own plate, gates into the other plate |
| centre | McTp, McTn | gates stacked to Metal5, TopMetal1 pads 4 um wide for the other tank's links |

The bank pull-downs and resistors sit beside each capacitor, the slice B resistors beside theirs, and
their DC nets run on Metal2 to two channels of Metal4 tracks above and below the cell, which a bundle
of Metal3 lines at the centre joins. The tail switch and mirror of each half sit above its coupling
devices, the series capacitors CsTp and CsTn on TopMetal1 islands above and below them, and the bank
inverters and the varactor bias ladder below the centre. Substrate ties run beside every row device,
so that every NMOS has a tie within 20 um (LU.b). They lie 4.0 um past the fingers' edge at the
pairs, 3.6 um at the varactors and coupling devices and 2.95 um elsewhere, to keep their Metal1 away
from the tank stacks.

The coupling devices' gates are fed from the other tank on thick metal. The I nodes reach the Q
coupling devices on tongues of their own TopMetal1 plates, and the Q nodes reach the I coupling
devices on TopMetal2 straps, which drop onto the pads through TopVia2 arrays 4 um wide. In this way no
two links cross on one layer. The four links are not mirror images of each other (one tank's on
TopMetal1, the other's on TopMetal2), but they are loaded alike. Each tongue runs on past its pad to
a TopMetal1 pad 7 um wide under the other tank's strap, so that every tank node faces both nodes of
the other tank across one crossing. Each Q plate carries a dead TopMetal1 stub that copies the I
tongue beside its own Cs island, so that all four tank nodes couple alike to their own series
nodes. The in tongue is 1.7 um wide where the ip tongue is 3 um, because it runs 26 um further, and
the qp stub starts 6 um past the end of the ip tongue. The gate pads cover only the link's landing,
and each gate's Metal5 carries the current along the device. The coupling devices are not split ABBA, because their halves'
pads would put two links on one layer where they cross.

The series node bands of the coupling and pair devices (sTp above the centre line, sTn below it) are
Metal3 and Metal4 straps 0.38 um wide, from 0.12 um to 0.5 um off the centre line. Both bands run
over both coupling devices, although sTp only needs to reach the outer one, so that each band faces
the tail's source collectors over the same length. The terminal that
a band taps has Via1 over 30 % of each finger only, and where a band runs over a device the stacks'
Metal3 to Metal5 start 0.5 um further out than their Metal2. A tank stack therefore faces a band
across 1.25 um of space rather than 0.35 um.

The plates are drawn to the current they carry, because each micrometre of TopMetal1 edge costs a
tank node about as much capacitance as 7 um² of plate. Over the pairs a plate is a strip from 1 um
to 9 um off the centre line, which holds the stacks' TopVia1 arrays, and over the varactors it
reaches 13 um. Over
slice B, the banks and CfI it is a spine from 3.3 um to 11.8 um, which joins the capacitors' own
TopMetal1 top plates above the switches' Metal5 collectors. Over bit 3 and CfI, nearest the coil
port, the spine reaches 18.15 um. The n plate also covers CfI from 1.66 um above the centre line to
12.5 um below it, over a TopVia1 array onto CfI's Metal5 bottom plate, which keeps that plate's
path to the capacitor short. The I plates rise at their inner edges to the tongues, and the Q plates
carry the landings of the TopMetal2 links. Each p plate has two balancing fingers of TopMetal1,
2 um wide, which rise from the strip over the pairs to 24 um off the centre line. They make up for
the load that the n nodes carry to vss from CfI's Metal5 bottom plate and from the in tongue. The
coil ports are labelled on the plates' outer edges 7.5 um off the centre line.

## Resistance budget

At 5.76 GHz the capacitive half of each tank is about 0.64 pF differential (43 ohm), with 936 ohm
of parallel loss at bank code 1111 (2,868 ohm at 0000) and 439 ohm in the coil. Keeping the tank's
Q with the coil within 10 % allows about 0.37 mS of added loss conductance, and a series resistance
R in a branch of susceptance B adds about B²R. One side's shared plate must stay well under 0.3 ohm,
and each branch (a bank capacitor with its switch, CfI, the slice B capacitors, the varactor fingers,
the pairs' drains) within a few ohm round its loop.

The plates are 0.010 to 0.131 ohm from the coil port to every tank capacitor's terminal in the
resistance extraction. The largest resistance from a port to a device terminal is 6.30 ohm, to a
drain finger of MxTp, which is mostly the finger's own diffusion contacts and Via1 cuts. The rest of
the loss comes from the devices' own contacts (17 ohm a diffusion contact and 15 ohm a gate contact,
one gate contact a finger), which the generators draw. In scratch AC runs of the same extraction at
code 1111 with one group of resistors at a time left in place, the tank nets gave 99 uS, the bank
switch nodes 85 uS and vctrl with the slice B gates 8 uS of the 225 uS in all. The pairs' end of each
plate carries several mS of load, so the strips over the pairs and varactors could not be cut
below 8 um without losing the Q row.

## Extraction

LVS and DRC run on the GDS in `signoff run signoff/qvco.toml`. The drawn bench, and the tuning,
core, modes, pfdcp, model and loop benches of `signoff/nelquad.toml`, simulate the project's own
extraction (`extracted` in both configurations), which signoff checks against the schematic and
against Magic's own capacitance. It is Magic's capacitance-only extraction of the same
layout with these changes:

- The fingers of every device are merged into one device with the summed width and ng fingers, as the
  schematic writes them. Magic's finger-by-finger netlist (716 MOS) made the drawn bench too slow.
- Junction areas are left to the kit's models, as in the schematic. Magic gives a net's whole junction
  area to one finger, often of another device, and its split differs between the I and Q devices.
- A device whose drain and source are one net is a varactor and gets rfmode=1, as in the schematic.
- The capacitance of each rppd body, which Magic extracts as a node of its own, is split between the
  resistor's two ends.

The tank bench reads signoff's resistance extraction of the same GDS (`qvco_rc.spice`), with the RF
card on the varactor fingers only, and compares the tank's Q at 5.76 GHz from each coil port with the
wiring's resistance against Q with it shorted.

Each tank node carries 129.6 to 130.5 fF of wiring capacitance in the benches' netlist (the
clean-clone run of `.ci/run` started at 06:17 on 22 December 2026), of which 19.9 fF couples to the
other node of its tank, 48.7 to 51.6 fF to vss, 21.2 to 21.7 fF to
its own series node (mostly the pair's interleaved drain and source fingers), 4.9 to 5.8 fF to the
series node of the coupling device that it gates, and 7.6 to 8.2 fF to vctrl. The I and Q tank
nodes couple by 0.8 to 1.7 fF a pair. The series nodes carry 100.9 to 103.1 fF, of which 38.4 fF
couples sTp to sTn.

## Quadrature symmetry

The core is symmetric under the rotation that takes I to Q and Q to inverted I (ip to qp, qp to
in, in to qn, qn to ip, and the series nodes sIp, sQp, sIn, sQn in the same cycle). The drawing
keeps the quadrature only if every capacitance of the extraction equals its rotated counterparts.
The mirror image of the I half is the Q half, but the rotation also takes a p node to an n node,
and the two sides of a row are not alike, so the links, stubs and fingers above balance them by
load rather than by shape. The largest remaining spreads over the four rotated counterparts in
`qvco_extracted.spice` of the clean-clone run started at 06:17 on 22 December 2026 are:

| Capacitance (for ip, then qp, in, qn) | Values (fF) | Spread (fF) |
|---|---|---|
| total wiring of the tank node | 130.09, 130.50, 130.15, 129.56 | 0.93 |
| to vss | 48.69, 49.90, 50.48, 51.64 | 2.95 |
| to the series node of the coupling device it gates | 5.00, 5.81, 5.81, 4.91 | 0.90 |
| to the other tank's node that it leads (ip to qp) | 1.66, 1.15, 1.32, 0.81 | 0.86 |
| to the tail switch's source (tdI for ip) | 0.77, 0.42, 0, 0 | 0.77 |
| to the other tank's tail (tailQ for ip) | 5.85, 5.33, 5.24, 5.11 | 0.75 |
| to vctrl | 8.19, 8.02, 7.65, 7.62 | 0.57 |
| to its own series node | 21.43, 21.69, 21.19, 21.28 | 0.49 |
| series node (sIp, sQp, sIn, sQn) total | 102.52, 103.07, 101.22, 100.88 | 2.20 |

The n nodes still carry up to 3.0 fF more to vss, which the fingers only offset in the total. The
inner coupling devices (McIn, McQn) see 0.9 fF less from gate to drain band than the outer ones,
and the ip tongue, which crosses both tail switches, carries about 1.5 fF to their nodes that the
other three links do not. In scratch runs at tt, drawn_iq in band 0 rose about 0.22 deg for each
fF added to qp and fell by 0.22 to 0.27 deg for each fF added to ip or in, while band 15 moved about
a third as much. Balancing the crossings did not move it measurably.

## Results

The figures are from the clean-clone run of `.ci/run` started at 06:17 on 22 December 2026 on the
layout committed with this note (extracted core, no mismatch). `signoff run signoff/qvco.toml` read
SIGNOFF PASS, and `signoff run signoff/nelquad.toml` simulated the same extraction in all of its
benches that hold the core. drawn_iq comes from the drawn bench, and the band ends from the tuning
bench of `signoff/nelquad.toml`, which reads every band at the window comparators' taps narrowed by
their 5 mV allowance (design review R22).

| Item | tt | ss | ff |
|---|---|---|---|
| drawn_iq, band 0 (deg) | 89.60 | 89.69 | 89.68 |
| drawn_iq, band 15 (deg) | 89.85 | 89.82 | 89.90 |
| lowest band frequency, band 15 at the window's low end (GHz) | 5.309 | 5.172 | 5.455 |
| highest band frequency, band 0 at the window's high end (GHz) | 6.141 | 6.022 | 6.241 |
| worst overlap of adjacent bands (% of a step) | 58.9 | 43.6 | 76.8 |
| drawn bench cpu_s | 14.9 | 13.7 | 17.9 |

The tank bench runs at tt only, on the resistance extraction:

| Tank, code | Q with the wiring's resistance | Q with it shorted | Ratio |
|---|---|---|---|
| I, 0000 | 8.58 | 9.02 | 0.951 |
| I, 1111 | 7.46 | 8.00 | 0.932 |
| Q, 0000 | 8.59 | 9.02 | 0.953 |
| Q, 1111 | 7.44 | 7.99 | 0.931 |

tank_q_ratio reads 0.931 against its limit of 0.9, the largest resistance from a coil port to a
plate or drain is 6.30 ohm, and the tank bench takes 7.7 CPU seconds. The whole qvco run took 174
CPU seconds, faults included.

| Check | Result |
|---|---|
| area | 51,861 um2 (figure qvco.area_um2; Magic's bounding box is 450.2 um x 115.2 um) |
| DRC (kit's KLayout deck) | 0 errors |
| LVS (netgen) | match, 100 devices and 13 ports |
| wiring capacitance | 3,182 fF (figure qvco.wiring_fF), 130.1, 130.2, 130.5 and 129.6 fF on ip, in, qp and qn |
| fault_mode_select | caught by drawn_iq on the extracted core (270.11 to 270.34 deg), LVS matching |
| fault_coupling_wire | caught by LVS (47 nets in the layout against 46, a floating McIp gate) |
| fault_thin_tank | caught by tank_q_ratio (0.203 on the I tank), LVS matching |

The planted fault fault_mode_select makes the same slip of the coupling gates in the schematic and in
the layout script, where each coupling device takes the other series node's band, so LVS still
matches and the core starts with Q leading I (270 deg). fault_coupling_wire leaves out the TopVia2
array that lands the qp link on McIp's gate pad, which LVS catches. fault_thin_tank brings the ip
coil port to its plate over a 30 um Metal3 track of minimum width, which only the tank bench sees.

Not run: DRC density and antenna rules (signoff runs neither on this cell), mismatch on the drawn
bench (the core bench of `signoff/nelquad.toml` runs six seeds on the same extraction), and the tank
bench at ss and ff (the wiring's resistance does not follow the device corner).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Magic refused the 8-LSB bank capacitor (4.5 x 36 um) | the generator holds a capacitor's length to 30 um | the generator's lmax is raised to 40 um, and the kit's DRC passes it |
| The GDS write failed ("Failure to read entire subtree") | a save of the top cell without its generated cells before the write | no save, and the GDS is written from memory |
| DRC TV1.d | TopVia1 arrays with less than 0.42 um of TopMetal1 around their cuts | every TopVia1 array ends at least 0.32 um inside its plate or pad, and stacks below a plate start their TopVia1 0.35 um past the plate's edge |
| LVS failed on CwIp, CwIn, CwQp and CwQn | the schematic held ideal wire-load capacitors, which can't be drawn | the estimated wire loads left the schematic once every bench simulated the extraction |
| The drawn bench on signoff's own extraction did not finish in 4 CPU minutes a run | 716 finger devices, with rfmode=1 on every transistor whose gate is on a tank node | the project's own extraction with merged fingers |
| The own extraction held no rppd | Magic drops the rppd devices from an extraction made after a GDS write | extraction before the GDS write |
| 22 rppd bodies were left as floating nodes in the extraction | Magic extracts a resistor body as a node of its own | the body's capacitance split between the resistor's ends (`layout/merge.py`) |
| Band 15 read 89.70 deg at tt with the previous drawing | the Q half repeated the I half in mirrored order, but every device kept its own strap order | the Q half drawn in a mirrored frame, strap by strap |
| R21: the tank's Q with the coil fell to 0.106 to 0.115 of its Q with the wiring shorted in the previous drawing (tank bench at tt) | single Metal3 tracks 570 um long and stacks of single via cuts on the tank nets | the floorplan above, tank_q_ratio 0.931 |
| DRC M1.b and M1.d at the bank inverters | the NMOS was placed with the generator's 0.095 um gate-side offset of the wrong sign, so the gate wire missed its strip by 0.1 um | the offset taken toward the gate contact |
| DRC M3.d, 71 errors | Metal2 lines ended on a Via2 and Via3 over a bare 0.3 um square of Metal3, under the 0.144 um² minimum area | a 0.4 um Metal3 pad at each such end |
| DRC Slt.c.TM1, 4 errors | plates 41 um tall, over TopMetal1's 30 um limit without slits | plates 28 um tall, and the tall bank capacitors reach them with their own TopMetal1 |
| DRC LU.b, 48 errors | no substrate tie within 20 um of the row's NMOS | tie strips beside every row device |
| DRC M2.b, 12 errors | the tail switch's and the mirror's Metal2 collectors at different heights left notches and a 0.08 um gap to the mirror's source fingers | the mirror 0.3 um higher and one collector over both |
| DRC M3.b and M4.b | the series node bands ran on into the varactors' vctrl band | the bands end at the last pair device |
| DRC M5.a, and LVS shorted gIbn to xI0n | the slice B resistor's Metal5 strap overlapped bank 0's capacitor plate | the resistor on the inner side of its capacitor |
| DRC Rppd.c, 166 errors | a substrate tie's pSD merged with a slice B resistor's pSD, so EXTBlock, added over pSD that touches the salicide block, covered the tie's contacts | the resistor's low pad 1 um higher |
| Tank nodes carried 178 to 180 fF with full-height plates | plates over the varactors and pairs, where no capacitor needs them | plates 16.5 um tall there, 172 to 174 fF |
| DRC TM1.b after lowering the plates | the lowered plate ended 0.1 um below the slice B capacitor's TopMetal1 | the lowered plate taken over the capacitor |
| Tank nodes carried 172 to 174 fF, more than the previous 143 fF | the series node bands beside the drain stacks (33 to 35 fF to the series node), full-width gate pads, ties beside the stacks, and the plates to vss (59 to 65 fF) | plates drawn to the current, bands narrowed with the stacks set back from them, 4 um pads and ties moved out, 124.5 to 129.7 fF |
| tank_q_ratio fell to 0.911 with plates trimmed to 2.8 um strips over the pairs and varactors and an 8.5 um spine | the current of every inner device crossed about 27 squares of TopMetal1, and CfI's bottom plate reached the n plate 7 um below the capacitor (the tank nets' loss rose from 72 to 178 uS) | strips to 9 and 13 um, the spine to 18.15 um over bit 3 and CfI, and CfI's TopVia1 array up to 1.25 um above the centre line, 0.931 |
| TopMetal2 laid over the plates raised every tank node by 11 fF for 26 uS less loss | TopMetal2's own fringe and its sidewall to the other plate's TopMetal2 across the row | dropped, the plates are TopMetal1 only |
| DRC V2.c1, 164 errors | with Via1 over 30 % of a band terminal's fingers, the band's Via2 taps ended on bare Metal2 without endcap enclosure | Metal2 across the whole band at every tap |
| DRC TV1.d, 36 errors at CfI | the n plate's TopVia1 array onto CfI's bottom plate came within 0.3 um of the plate's edge | the array ends 0.45 um inside the plate |
| DRC Rppd.c, 98 to 235 errors | ties 4.0 um past the fingers of the varactors and coupling devices merged their pSD with that of the rppd resistors beside them | 3.6 um at those devices, 4.0 um at the pairs only |
| The four tank nodes lay 5.2 fF apart (124.5 to 129.7 fF) and drawn_iq read 88.73 deg in band 0 at tt | CfI's Metal5 bottom plate on the n node (2.5 to 3.5 fF more to vss), the in tongue 26 um longer than the ip tongue, the I tongues beside the I Cs islands (1.8 fF more to the own series node), and each I tongue crossing only one Q strap (1.6 fF to one node of the other tank, 0.4 fF to the other) | Q stubs beside the Cs islands, tongues run on to pads under the other strap, the in tongue 1.7 um wide and two fingers on each p plate, 129.6 to 130.2 fF and 89.64 to 89.85 deg |
| The series nodes sIn and sQn carried 2.9 fF more to the tail than sIp and sQp | the sTn band ran over both coupling devices and the sTp band over the outer one only | the sTp band over both, 24.8 and 24.9 fF |
| Fingers sized to match each p node's load to vss (3.6 fF on ip, 1.5 fF on qp) pulled band 0 to 88.96 deg | the I tank became 2.4 fF heavier than the Q tank, and band 0 falls about 0.22 deg for each fF that ip gains on qp | equal fingers on both p plates, sized to the nodes' totals |
| A dead end on the ip tongue to 41 um and on the qn strap to the outer coupling device, for links of equal length, left the vss spread at 4.1 fF | the ip tongue's extension ran over the Q tail switch and mirror, so it loaded their nodes rather than vss, and the qn strap added to the in to qn coupling | dropped |
| Crossing pads 9 um wide under both straps pulled band 0 to 89.50 deg | the wider pads added 0.5 fF to ip | pads 7 um wide |
| fault_coupling_wire read "the fault's build failed, which is no catch" once the build made the resistance extraction | `signoff extract` refuses a layout that fails LVS, and the build stopped on it | `make layout-build` goes on without `qvco_rc.spice` and says so, and `make layout` and the tank bench fail on the missing file |
| signoff refused the tank bench ("never read $SIGNOFF_NETLIST") | the bench simulated only the resistance extraction | the bench checks that the resistance extraction and the judged netlist give each tank node the same capacitance (20 % in all, 5 % between a tank's two nodes), which also catches a stale extraction |
| One tank bench deck took 222 CPU seconds | signoff's resistance extraction gives rfmode=1 to all 512 fingers gated by a tank node | `layout/varactors.py` keeps the RF card on the varactor fingers only, as in the schematic, and the AC runs use KLU (same admittances to nine digits): about 2 s a deck |
| Band 0 reached only 5.909 GHz at ss at the window's top and the bands overlapped by 22.3 % at ss (tuning bench on the extraction, before the redraw) | about 130 fF of wiring a tank node against the schematic's 10 fF estimate, and bank bits 0 to 2 lighter than binary, because the fixed load on each bit's switch side takes a larger share of a small bit's step | CfI drawn 14.35 x 13.35 um, and bits 0 to 2 drawn 5.0, 9.45 and 18.3 um long; 6.022 GHz and 43.6 % at ss (design review R22) |
