# opamp1 layout

The layout of opamp1 is generated from its netlist, designs/opamp1/opamp1.spice. Every device is drawn with the Magic device generators of the IHP SG13G2 kit, and every size is read from the netlist, so a new sizing needs no edit here. Placement is keyed by device name in the floorplan at the top of layout/opamp1.tcl. A device that is added to the netlist must be given a place there, and the script stops with a message naming it until it has one.

## Building

You build the layout from the project root with these two commands:

```
mkdir -p build/opamp1 && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/opamp1.tcl </dev/null
$PYTHON_EXE layout/extblock.py build/opamp1/opamp1_magic.gds build/opamp1/opamp1.gds
```

The first command writes build/opamp1/opamp1_magic.gds and keeps the Magic cells of the block in build/opamp1. The second adds EXTBlock over every rppd body, which Magic leaves out, and writes build/opamp1/opamp1.gds. The sign-off reads that file. Both commands print their progress, exit with a non-zero status on any error, and never leave a partial GDS under the final name.

## Floorplan

Devices are placed in rows, with the halves of the circuit mirrored about the vertical axis of the cell. Of two partners that are not interleaved, the one whose name ends in 1 lies to the left of the axis and the one ending in 2 lies at its mirror place on the right. A device with m units is drawn as m units, and a transistor with many fingers is cut into units of whole fingers no wider than 12 µm, so that its fingers can be interleaved with those of its partner. A row wider than 100 µm folds into sub-rows that keep both members of a matched pair together, and narrow sub-rows are nested inside each other while they fit that width.

The matched groups are arranged as follows.

| Group | Devices | Arrangement |
|---|---|---|
| Input pair | XMin1, XMin2 | Common centroid (D A B B A D for two units each), in its own n-well tied to tail |
| NMOS mirrors | XMsink1, XMsink2 with XMrefn, XMnstkp, XMnbcp | Units of the sinks interleaved about the axis, the reference devices on the axis |
| PMOS mirrors | XMsrc1, XMsrc2 with XMref, XMtail | Units of the sources interleaved about the axis, the units of XMtail spread over both sides of XMref |
| Output PMOS loop | XMoutp1, XMoutp2 with XMstkp1 | XMstkp1 on the axis, the output units interleaved about it (D A C B D for one unit each) |
| Class-AB PMOS loop | XMabp1, XMabp2 with XMstkp2 | XMstkp2 on the axis (D A C B D), each in its own n-well tied to x1, nstkp and x2 |
| Output NMOS loop | XMoutn1, XMoutn2 with XMstkn2 | XMstkn2 on the axis (D A C B D) |
| Class-AB NMOS loop | XMabn1, XMabn2 with XMstkn1 | XMstkn1 on the axis (D A C B D) |

A pair with an even number of units is a common-centroid array, in which every unit on the left has a unit of the same device at its mirror place. A pair with an odd number of units is mirrored, so a unit of the first device on the left faces one of the second device on the right. A dummy (D) stands at each end of an array, and also where another part of a row meets the array. A dummy is a one-finger copy of its neighbour whose gate, source and drain are tied to the neighbour's well net (vss for NMOS), so LVS drops it.

All other PMOS devices share n-wells tied to vdd. Every group of transistors has a tap strip along its top, which is an ntap 1 µm wide tied to the well net or a ptap tied to vss. The rppd resistors lie in rows of their own and are drawn straight with bar contacts off. The MIM capacitors form the top row, and their top plates reach the routing through TopMetal1, TopVia1 and a Metal5 island beside the bottom plate.

## Routing

Each terminal of a row is brought up to Metal2 by its generator. A Metal2 stub runs from the source and drain contacts down into the channel under the row, and from the gate contacts and tap strips up into the channel above it. Every net has one horizontal Metal3 track in each channel that it uses. Where two stubs from opposite sides would meet, the track of the net from above is placed over that of the net from below. If such constraints cannot all be met in a channel, the channel is split into an upper and a lower part. A vertical Metal4 trunk joins the tracks of a net in different channels, and trunks keep clear of the capacitors. The ports vdd, vss, inp, inn, outp, outn, vcm, ibias, phi1 and phi2 are labelled on Metal3 in the top cell with port numbers in that order, and the inner net vf has a plain label.

## Checks

The script stops with an error when a device of the floorplan is missing from the netlist, when a device of the netlist is not placed, when a size is off the 5 nm grid or is a finger under 300 nm that is no multiple of 10 nm, when a generator changes or refuses a size, and when two stubs of different nets would come closer than the Metal2 spacing. The tests in tests/layout.test cover the floorplan helpers in layout/floorplan.tcl without Magic.
