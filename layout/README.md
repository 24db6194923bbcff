# Layout of level_shifter and cross_coupled

`level_shifter.py` draws a block in KLayout from the kit's SG13_dev `nmos` and `pmos` PCells, with the sizes taken from its sizes file and the nets from the device table in `teal_shift/topology.py`. The sizes file names the cell, so the same script draws the core from `design/level_shifter.sizes.toml` and the rival from `design/cross_coupled.sizes.toml`. Each cell has only its rows of devices in the script, and the router, the ring, the wells and the taps are shared. `lef.py` writes the LEF abstract from the GDS, and `check.py` checks the ring, the wells and the taps. None of these files holds a size or a coordinate of a device, so a new sizing reaches the layout when the Makefile rebuilds it.

## Building

```
make build/gds/level_shifter.gds build/gds/cross_coupled.gds
make build/lef/level_shifter.lef build/lef/cross_coupled.lef
make layout-check
signoff run signoff/level_shifter.toml --only drc,lvs,pex,lef
```

The first target runs `klayout -zz -r layout/level_shifter.py -rd sizes=... -rd gds=...` with `KLAYOUT_PATH` on the kit's KLayout folder, so that the PCells load. The script prints the size of the cell. When it can't draw the cell, it prints what stopped it and exits non-zero, and so does `lef.py` for a GDS that is missing or can't be read.

## Floorplan

The nMOS devices lie in one row inside a closed p+ guard ring, which carries Metal1 all round and is VSS. The VDDH pMOS devices lie in one row above it, in one N-well with an ntap rail along its top edge. MPI sits at the top left in its own N-well, tied to VDDL by a tap beside it, 1.8 um (NW.b1) from the VDDH well. Both rows are built from chains, and two neighbours in a chain share their common strip only where their contact regions are equal, because a narrow gate beside a taller region breaks Gat.d. Where they can't share, the two strips are joined in Metal1.

Between the pMOS row and the ring, and between the ring and the nMOS row, lie two routing channels. Gates reach their channel in poly, and signal strips reach it in Metal2. In the channel, Metal1 trunks run along the row. A net that has devices in both rows crosses the ring in one Metal2 column, either over one of its own strips or over a VSS or VDDH strip, which carries no column. The script tries the cheapest crossings first, assigns the trunks to tracks, and then changes one crossing at a time while that saves tracks or wire. Only Metal1 and Metal2 are used.

The search counts wire on the high-impedance nets VR, VF, XR and XF four times over, since it adds to the delay of the amplifiers, so these nets stay next to the devices they join.

The rows start with their right edges flush. Where the nMOS row is the longer one, as it is in the core, the ring reaches further left than the VDDL well, and it can slide right by that much without widening the block. The script tries offsets 0.25 um apart over that range and keeps the one that routes with the fewest tracks and then the least wire. The sized core of commit 7bccb04 comes out at 134.7 um2.

The leakers MN11 and MN12 share the drain strip of the reset on their output (MN3 on VR, MN6 on VF) and a VSS strip with their other neighbour, so they add junction but no wire to VR and VF. Each stands at the outer end of its amplifier's chain, so that a sizes file without leakers, such as the first cut that the equations are held against, draws exactly the rows it drew before. With MN12 between MN6 and MN4 instead, the IN wire of the sized core was about 1.4 um shorter, but the first cut's layout moved. Their gates are on VSS and get no trunk. Each gate runs down in poly below the row to a contact, whose Metal1 drops into the bottom side of the ring, and the ring is lowered where the pad needs room for Cnt.e to both Activ edges and for M1.b to the drain strip above it. With a short gate the pad comes closer than M1.b to the VSS strap beside it, and the gap is filled. Only an nMOS gate on VSS can be tied this way, and the script refuses a gate on any other supply.

The rival has the same floorplan. Its pMOS row holds the cross-coupled pair MP1 and MP2 on one shared VDDH strip and then MPO, and its nMOS row holds MNI, the pull-downs MN1 and MN2 on one shared VSS strip, and MNO.

## Layout check

Extraction gives resistors and capacitors only, so nothing in the sign-off sees the substrate or the wells. `check.py` reads each GDS with `klayout.db` and fails unless three rules hold.

| Rule | How it is judged |
|---|---|
| Every nMOS active area lies inside a closed ring of p+ active on VSS | a ring is a p+ tap polygon with a hole, and the nMOS area must lie wholly in the hole |
| Every N-well holds a tap on its own supply | the supply of a well is the one that its pMOS sources are on, VDDH or VDDL |
| No transistor lies further than 10 um from a tap that serves it | substrate taps on VSS serve nMOS, and the taps of its own well serve a pMOS |

Active areas are sorted by pSD, by NWell and by whether GatPoly crosses them. Nets come from the labels of the top cell, joined through diffusion, contacts, Metal1, Via1 and Metal2. The distance of a transistor is taken from the farthest point of its whole active area, which for a shared chain is the whole chain, on the 5 nm grid. The check prints what it found ring by ring and well by well, and then a verdict for each file. A missing or unreadable GDS, or one without transistors, fails.

## Ports and labels

| Name | Metal | Where |
|---|---|---|
| IN | Metal2 | the column where IN crosses the ring |
| OUT | Metal2 | the column where OUT crosses the ring |
| VDDL | Metal1 | the tap beside MPI |
| VDDH | Metal1 | the ntap rail at the top |
| VSS | Metal1 | the bottom side of the guard ring |

Each port has a shape on the pin layer of its metal and a text on the text layer, in the top cell. ENR, ENF, Q, QB, VR and VF in the core, and Q and QB in the rival, are labelled on Metal2 text where their columns cross the top side of the ring.

The LEF has one PIN for each port, holding all the metal that the vias join to its label, and one OBS for the rest of the metal. Its first line names the GDS it came from, and it carries no date, so a rebuild from the same GDS gives the same file.

## Planted faults

| Patch | What it does | Caught by |
|---|---|---|
| `tests/faults/mn8_open.patch` | Takes MN8, the QB pull-down, out of the device table, the sizes file and the nMOS row, so both views lose it and LVS still matches | `spec:converts_1v2` |
| `tests/faults/metal_spacing.patch` | Moves the Metal1 over the P5 strip 0.1 um towards the Q strip of MP6 | DRC, rule M1.b |
| `tests/faults/enr_short.patch` | Joins the ENR strip of MPR to the VDDH strip beside it in Metal1 | `spec:static_current` |
| `tests/faults/guard_ring_removed.patch` | Leaves out the p+ active, the pSD and the contacts of the guard ring, and keeps its Metal1 | `make layout-check` |

The script redraws the Metal1 of every strip itself, so no net depends on a PCell's own Metal1, and leaving one device out of a row leaves the other nets whole.
