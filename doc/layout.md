# Quadrature core layout (qvco)

The quadrature core is drawn by one Magic Tcl script, `layout/qvco.tcl`, from the kit's Magic device
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). Every device of `cells/qvco.spice` is drawn at
its schematic size, and the coils stay pi models outside the cell (`cells/coil.spice`). You build it
with `make layout`, which runs the script in Magic in batch mode and writes `build/layout/`:

| File | Contents |
|---|---|
| qvco.gds | the layout, with EXTBlock (111/0) added over the rppd resistors by `layout/extblock.py` |
| qvco.spice | the schematic without its estimated wire loads, which LVS compares against |
| magic.spice | Magic's capacitance-only extraction, finger by finger |
| qvco_extracted.spice | the netlist that the drawn bench simulates, written by `layout/merge.py` |

`make layout` prints the core's area. `doc/layout.png` is rendered from the GDS by `layout/render.py`
(`$PYTHON_EXE layout/render.py build/layout/qvco.gds doc/layout.png`).

![qvco layout](layout.png)

## Floorplan

The core is two rows around one routing channel. The transistors sit below the channel, the MIM
capacitors and rppd resistors above it, and every net runs as one Metal3 track (0.4 um wide, 0.8 um
pitch) in the channel. A transistor has its drain fingers strapped on Metal2 above the device, its
source fingers on Metal2 below it and its gate strip brought out on Metal1 to the side away from the
centre, and each of the three leaves on Metal4 to its track. Capacitors and resistors leave on Metal2, so the two rows
never meet on one layer. A MIM top plate leaves on TopMetal1 below the capacitor, because TopVia1
must not sit on the MIM.

The I half is on the left and the Q half is its mirror image on the right, device by device and
strap by strap. The bank inverters and the varactor bias ladder sit at the centre. In each half the
cross-coupled pair and the coupling devices are split in two and placed ABBA (McIp, MxIp, MxIn, McIn,
McIn, MxIn, MxIp, McIp), so that the p and n sides of a tank share one centroid and a linear gradient along the row
cancels between them. A gradient along the row still shifts the I half against the Q half, because
the halves sit on opposite sides of the centre.

The four tank nodes are equivalent in a quadrature oscillator (I maps to Q, and Q to the inverted I),
so their wiring is made equal rather than only mirrored. The four tank tracks run from edge to edge,
each has one tank neighbour and one vss track as its nearest tracks, and a vss track lies between the
I and Q tanks. Two empty tracks separate each tank track from its neighbours. The coil ports of the
I tank (ip, in) are labelled at the left edge and those of the Q tank (qp, qn) at the right edge. The
other ports (vctrl, b0 to b3, en, vbn, vdd, vss) are labelled on their tracks.

## Extraction

LVS and DRC run on the GDS in `signoff run signoff/qvco.toml`. The benches simulate the project's own
extraction (`extracted` in `signoff/qvco.toml`), which signoff checks against the schematic and
against Magic's own capacitance. It is Magic's capacitance-only extraction of the same layout with
these changes:

- The fingers of every device are merged into one device with the summed width and ng fingers, as the
  schematic writes them. Magic's finger-by-finger netlist (716 MOS) made the drawn bench too slow.
- Junction areas are left to the kit's models, as in the schematic. Magic gives a net's whole junction
  area to one finger, often of another device, and its split differs between the I and Q devices.
- A device whose drain and source are one net is a varactor and gets rfmode=1, as in the schematic.
- The capacitance of each rppd body, which Magic extracts as a node of its own, is split between the
  resistor's two ends.

Each tank node carries 142 to 144 fF of wiring capacitance in this extraction, of which 22.5 fF
couples to the other node of its tank and 59 to 63 fF to vss (the schematic estimates 10 fF). The
coupling between the I and Q tank nodes is 1.5 to 1.7 fF a pair.

## Results

The figures are from `signoff run signoff/qvco.toml` on 21 December 2026 on the layout committed with
this note (extracted core, capacitance only, no mismatch). The clean-clone run of `.ci/run` started at
23:47 the same day read the same drawn_iq, 90.06 to 90.14 deg. The frequency is read from the same runs' I output
over eight cycles at the bench's vctrl of 0.60 V.

| Item | tt | ss | ff |
|---|---|---|---|
| drawn_iq, band 0 (deg) | 90.09 | 90.14 | 90.13 |
| drawn_iq, band 15 (deg) | 90.07 | 90.06 | 90.09 |
| frequency, band 0 (GHz) | 5.869 | 5.752 | 5.970 |
| frequency, band 15 (GHz) | 5.267 | 5.125 | 5.411 |
| drawn bench cpu_s | 56.9 | 52.0 | 66.8 |

| Check | Result |
|---|---|
| area | 59,548 um2 (figure qvco.area_um2; Magic's bounding box is 573.5 um x 103.6 um) |
| DRC (kit's KLayout deck) | 0 errors |
| LVS (netgen) | match, 113 devices and 46 nets in each |
| wiring capacitance | 1,850 fF (figure qvco.wiring_fF) |
| fault_mode_select | caught by drawn_iq on the extracted core (270.11 to 270.25 deg), LVS matching |
| fault_coupling_wire | caught by LVS (49 devices in the layout against 48) |

The core bench's schematic figures are in the quadrature core note. The schematic's drawn_iq item read
89.9 to 90.0 deg at tt, ss and ff in the clean-clone run of `.ci/run` started at 21:56 on 21 December
2026.

Note that the extracted core runs lower than the schematic, because of its wiring capacitance. Its
coverage of 5.62 to 5.90 GHz over the vctrl window was not checked, the bands were not re-centred on
it, and the loop benches still simulate the schematic core (`signoff/nelquad.toml`). The drawn bench
takes 176 CPU seconds over the three corners, against 95 on the schematic in the clean-clone run
started at 21:56. `make layout` takes about 14 CPU seconds.

The planted fault fault_mode_select makes the same slip of the coupling gates in the schematic and in
the layout script, so LVS still matches and only the extracted core's simulation catches it, where
the core starts with Q leading I (270 deg). fault_coupling_wire leaves the gate of one half of McIp
without its wire to the qp track, which LVS catches. Both ran in `signoff run signoff/qvco.toml --only
faults` on 21 December 2026 and were caught.

Not run: DRC density and antenna rules (signoff runs neither on this cell), resistance extraction,
mismatch on the extracted core, and the loop benches with the extracted core.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Magic refused the 8-LSB bank capacitor (4.5 x 36 um) | the generator holds a capacitor's length to 30 um | the generator's lmax is raised to 40 um, and the kit's DRC passes it |
| The GDS write failed ("Failure to read entire subtree") | the script saved the top cell without its generated cells before the write | no save; the GDS is written from memory |
| DRC TV1.d, 156 errors | the TopVia1 area was painted 1.64 um wide, so Magic's cuts had less than 0.42 um of TopMetal1 around them | a 0.62 um TopVia1 area in the middle of the 1.64 um TopMetal1 strip |
| DRC M2.b, 2 errors | a notch between a drain finger and the via pad beyond the drain strap of the two-finger switches | straps as tall as the via pads (0.4 um) |
| DRC M3.b, 2 errors | a notch between two via pads on a track narrower than the pads | tracks 0.4 um wide, as the pads |
| LVS failed on CwIp, CwIn, CwQp and CwQn | the schematic holds ideal wire-load capacitors, which can't be drawn | LVS against the schematic without them, which `make layout` writes |
| The drawn bench on signoff's own extraction passed 4 CPU minutes in each of its six runs without finishing and was stopped | 716 finger devices, and its rule gives rfmode=1 to every transistor whose gate is on a tank node, the cross-coupled pair and the coupling devices too | the project's own extraction with merged fingers (52 MOS), 54 CPU s at tt |
| The own extraction held no rppd | Magic drops the rppd devices from an extraction made after a GDS write | extraction before the GDS write |
| Band 0 read 90.87 deg at tt (scratch `signoff sim` run of the drawn bench) | the tank tracks spanned only their own devices and in lay next to qp: 170 to 226 fF a tank node and 19 fF from in to qp | tank tracks from edge to edge with vss between the tanks: 90.61 deg |
| Band 0 still read 90.56 deg at tt | the four tank nodes had different neighbours (vss, vctrl, vdd), and 22 rppd bodies were left as floating nodes | vss shields on both sides of the tank pairs, and the body capacitance split between the resistor's ends: 90.33 deg |
| Band 0 ran at 5.61 GHz at tt (scratch `signoff sim` run and the sign-off run before the fix), under the 5.90 GHz that the range needs | 227 fF of wiring on each tank node, 71 fF of it to the other node of the tank over 570 um of adjacent tracks | two empty tracks on each side of a tank track: 143 fF a node, 5.87 GHz |
| Band 15 read 89.70 deg and band 0 90.08 deg at tt, ss and ff within 0.03 deg (sign-off run before the fix) | the Q half repeated the I half in mirrored order, but every device kept its gate exit on its left, so the Q devices sat about 1 um off the mirror image of the I devices and their exits met the tracks in another order | the Q half drawn mirrored, strap by strap: 90.09 and 90.07 deg at tt (scratch `signoff sim` run of the drawn bench) |
