# Quadrature core layout (qvco)

The quadrature core is drawn by one Magic Tcl script, `layout/qvco.tcl`, from the kit's Magic device
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). Every device of `cells/qvco.spice` is drawn at
its schematic size, and the coils stay pi models outside the cell (`cells/coil.spice`). You build it
with `make layout`, which runs the script in Magic in batch mode, checks DRC and LVS, and writes
`build/layout/`:

| File | Contents |
|---|---|
| qvco.gds | the layout, with EXTBlock (111/0) added over the rppd resistors by `layout/extblock.py` |
| qvco.spice | the schematic without its estimated wire loads, which LVS compares against |
| magic.spice | Magic's capacitance-only extraction, finger by finger |
| qvco_extracted.spice | the netlist that the drawn bench simulates, written by `layout/merge.py` |
| qvco_rc.spice | signoff's resistance extraction, which the tank bench reads |

`make layout` prints the core's area and each tank node's wiring capacitance. `doc/layout.png` is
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
| centre | McTp, McTn | gates on TopMetal1 pads for the other tank's links |

The bank pull-downs and resistors sit beside each capacitor, the slice B resistors beside theirs, and
their DC nets run on Metal2 to two channels of Metal4 tracks above and below the cell, which a bundle
of Metal3 lines at the centre joins. The tail switch and mirror of each half sit above its coupling
devices, the series capacitors CsTp and CsTn on TopMetal1 islands above and below them, and the bank
inverters and the varactor bias ladder below the centre. Substrate ties run beside every row device,
so that every NMOS has a tie within 20 um (LU.b).

The coupling devices' gates are fed from the other tank on thick metal. The I nodes reach the Q
coupling devices on tongues of their own TopMetal1 plates, and the Q nodes reach the I coupling
devices on TopMetal2 straps, which land on the pads through TopVia2 arrays. In this way no two links
cross on one layer. The four links are not mirror images of each other (one tank's on TopMetal1, the
other's on TopMetal2), and they differ by a few fF. The source and drain bands of the coupling and
pair devices (sTp above the centre line, sTn below it) are Metal3 and Metal4 straps over the fingers.
The coupling devices are not split ABBA, because their halves' pads would put two links on one layer
where they cross.

The plates stop 1 um short of the row's centre line on either side, 2 um apart. They are 28 um tall
over the capacitors, under TopMetal1's 30 um limit without slits, and 16.5 um tall over the
varactors and pairs, where only the stacks, the link landing and the tongue need them. The 8-LSB bank
capacitor (36 um long) reaches its plate through its own TopMetal1.

## Resistance budget

At 5.76 GHz the capacitive half of each tank is about 0.64 pF differential (43 ohm), with 936 ohm
of parallel loss at bank code 1111 (2,868 ohm at 0000) and 439 ohm in the coil. Keeping the tank's
Q with the coil within 10 % allows about 0.37 mS of added loss conductance, and a series resistance
R in a branch of susceptance B adds about B²R. One side's shared plate must stay well under 0.3 ohm,
and each branch (a bank capacitor with its switch, CfI, the slice B capacitors, the varactor fingers,
the pairs' drains) within a few ohm round its loop.

The plates are 0.005 to 0.054 ohm from the coil port to every tank capacitor's top plate in the
resistance extraction. The largest resistance from a port to a device terminal is 6.04 ohm, to a
drain finger of MxTp, which is mostly the finger's own diffusion contacts and Via1 cuts. The rest of
the loss comes from the devices' own contacts (17 ohm a diffusion contact and 15 ohm a gate contact,
one gate contact a finger), which the generators draw. In scratch AC runs of the same extraction at
code 1111 with one group of resistors at a time left in place, the tank nets gave 69 uS, the bank
switch nodes 86 uS and vctrl with the slice B gates 8 uS of the 190 uS in all.

## Extraction

LVS and DRC run on the GDS in `signoff run signoff/qvco.toml`. The drawn bench simulates the
project's own extraction (`extracted` in `signoff/qvco.toml`), which signoff checks against the
schematic and against Magic's own capacitance. It is Magic's capacitance-only extraction of the same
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

Each tank node carries 172 to 174 fF of wiring capacitance in the drawn bench's netlist, of which
23.5 to 24.3 fF couples to the other node of its tank, 59 to 65 fF to vss, 33 to 35 fF to its own
series node (the pair's drain and source metal and the series node's band beside the drain stacks),
11 to 12 fF to the series node of the coupling device that it gates, and 10 fF to vctrl. The I and Q tank nodes couple by 0.75 to 2.0 fF a pair. This is more than the 143 fF of the
previous drawing (a single Metal3 channel), and band 15 runs lower than there, while band 0 runs
slightly higher.

## Results

The figures are from `signoff run signoff/qvco.toml` on 22 December 2026 on the layout committed with
this note (extracted core, no mismatch). drawn_iq and the frequencies come from the drawn bench on
the capacitance-only extraction, read from the same runs' I output over eight cycles at the bench's
vctrl of 0.60 V.

| Item | tt | ss | ff |
|---|---|---|---|
| drawn_iq, band 0 (deg) | 90.42 | 90.63 | 90.38 |
| drawn_iq, band 15 (deg) | 90.19 | 90.09 | 90.22 |
| frequency, band 0 (GHz) | 5.890 | 5.777 | 5.983 |
| frequency, band 15 (GHz) | 5.203 | 5.066 | 5.344 |
| drawn bench cpu_s | 14.3 | 13.0 | 17.2 |

The tank bench runs at tt only, on the resistance extraction:

| Tank, code | Q with the wiring's resistance | Q with it shorted | Ratio |
|---|---|---|---|
| I, 0000 | 8.97 | 9.35 | 0.960 |
| I, 1111 | 7.79 | 8.28 | 0.941 |
| Q, 0000 | 8.97 | 9.34 | 0.960 |
| Q, 1111 | 7.76 | 8.27 | 0.939 |

tank_q_ratio reads 0.939 against its limit of 0.9, and the tank bench takes 7.2 CPU seconds.

| Check | Result |
|---|---|
| area | 51,861 um2 (figure qvco.area_um2; Magic's bounding box is 450.2 um x 115.2 um) |
| DRC (kit's KLayout deck) | 0 errors |
| LVS (netgen) | match, 100 devices and 13 ports |
| wiring capacitance | 3,380 fF (figure qvco.wiring_fF), 172.1, 173.8, 172.9 and 174.2 fF on ip, in, qp and qn |
| fault_mode_select | caught by drawn_iq on the extracted core (270.69 to 271.64 deg), LVS matching |
| fault_coupling_wire | caught by LVS (47 nets in the layout against 46, a floating McIp gate) |
| fault_thin_tank | caught by tank_q_ratio (0.175 on the I tank), LVS matching |

The planted fault fault_mode_select makes the same slip of the coupling gates in the schematic and in
the layout script, where each coupling device takes the other series node's band, so LVS still
matches and the core starts with Q leading I (270 deg). fault_coupling_wire leaves out the TopVia2
array that lands the qp link on McIp's gate pad, which LVS catches. fault_thin_tank brings the ip
coil port to its plate over a 30 um Metal3 track of minimum width, which only the tank bench sees.

Not run: DRC density and antenna rules (signoff runs neither on this cell), mismatch on the extracted
core, the tank bench at ss and ff (the wiring's resistance does not follow the device corner), and
the loop benches with the extracted core (`signoff/pending`, extracted_core).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Magic refused the 8-LSB bank capacitor (4.5 x 36 um) | the generator holds a capacitor's length to 30 um | the generator's lmax is raised to 40 um, and the kit's DRC passes it |
| The GDS write failed ("Failure to read entire subtree") | a save of the top cell without its generated cells before the write | no save, and the GDS is written from memory |
| DRC TV1.d | TopVia1 arrays with less than 0.42 um of TopMetal1 around their cuts | every TopVia1 array ends at least 0.32 um inside its plate or pad, and stacks below a plate start their TopVia1 0.35 um past the plate's edge |
| LVS failed on CwIp, CwIn, CwQp and CwQn | the schematic holds ideal wire-load capacitors, which can't be drawn | LVS against the schematic without them, which `make layout` writes |
| The drawn bench on signoff's own extraction did not finish in 4 CPU minutes a run | 716 finger devices, with rfmode=1 on every transistor whose gate is on a tank node | the project's own extraction with merged fingers |
| The own extraction held no rppd | Magic drops the rppd devices from an extraction made after a GDS write | extraction before the GDS write |
| 22 rppd bodies were left as floating nodes in the extraction | Magic extracts a resistor body as a node of its own | the body's capacitance split between the resistor's ends (`layout/merge.py`) |
| Band 15 read 89.70 deg at tt with the previous drawing | the Q half repeated the I half in mirrored order, but every device kept its own strap order | the Q half drawn in a mirrored frame, strap by strap |
| R21: tank Q with the coil fell from 7.2 to 0.8 in the previous drawing | single Metal3 tracks 570 um long and stacks of single via cuts on the tank nets | the floorplan above, tank_q_ratio 0.939 |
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
| Tank nodes carry 172 to 174 fF, more than the previous 143 fF (open) | the pair's drain and source metal and the series node's band beside the drain stacks (33 to 35 fF to the series node), and the plates to vss (59 to 65 fF) | not fixed; narrower or lower series node bands and plates trimmed to the current they carry are the next steps |
