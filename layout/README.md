# opamp1 layout

The layout of opamp1 is generated from its netlist, designs/opamp1/opamp1.spice. Every device is drawn with the Magic device generators of the IHP SG13G2 kit, and every size is read from the netlist, so a new sizing needs no edit here. Placement is keyed by device name in the floorplan at the top of layout/opamp1.tcl. A device that is added to the netlist must be given a place there, and the script stops with a message naming it until it has one.

## Building

You build the layout from the project root with these two commands:

```
mkdir -p build/opamp1 && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/opamp1.tcl </dev/null
$PYTHON_EXE layout/extblock.py build/opamp1/opamp1_magic.gds build/opamp1/opamp1.gds
```

The first command writes build/opamp1/opamp1_magic.gds and keeps the Magic cells of the block in build/opamp1. The second adds EXTBlock over every rppd body, which Magic leaves out, and writes build/opamp1/opamp1.gds. The sign-off reads that file. Both commands print their progress, exit with a non-zero status on any error, and never leave a partial GDS under the final name. The first command also prints the lengths of Metal2, Metal3 and Metal4 drawn for each quiet net (see Routing).

## Floorplan

Devices are placed in rows, with the halves of the circuit mirrored about the vertical axis of the cell. Of two partners that are not interleaved, the one whose name ends in 1 lies to the left of the axis and the one ending in 2 lies at its mirror place on the right. A device with m units is drawn as m units, and a transistor with many fingers is cut into units of whole fingers no wider than 12 µm, so that its fingers can be interleaved with those of its partner. A row wider than 100 µm folds into sub-rows that keep both members of a matched pair together, and narrow sub-rows of the same orientation are nested inside each other while they fit that width.

The rows follow the signal path from the bottom up. These are the rows:

| Row | Devices | Faces |
|---|---|---|
| Switches | CMFB switches, XMcm, XMcmr, clock inverters, XMbcn1, XMbcn2 | |
| PMOS mirrors | XMtail and XMref, then XMsrc1, XMsrc2, the PMOS bias devices, XMcmd and XMtailcm in a second row | |
| Sinks, first part | 7 units of each sink, XMrefn, XMnstkp and XMnbcp on the axis | Flipped, toward the input pair |
| Input pair | XMin1, XMin2, then XMcn1, XMcn2 and 6 units of each sink | |
| Class-AB NMOS loop | XMabn1, XMabn2 with XMstkn1 | Flipped, toward the class-AB PMOS loop |
| Class-AB PMOS loop | XMabp1, XMabp2 with XMstkp2, then XMcp1 and XMcp2 | |
| Output PMOS loop | XMoutp1, XMoutp2 with XMstkp1 | Flipped, toward the class-AB PMOS loop |
| Output NMOS loop | XMoutn1, XMoutn2 with XMstkn2 | |
| Nulling resistors | One pair of Rz segments a row, d to a, y and x chains taking turns | The top row flipped, toward the capacitors |
| Capacitors | XCcx, XCcy, XCfix, XCsw, and the halves XCvf1 and XCvf2 of the divider on vf | |

A row whose plan starts with `{flip}` is drawn upside down. Its tap strip lies at the bottom, its gates face the channel below, and its sources and drains face those of the row above across one channel. The flipped first part of the sinks and the input pair row put every pin of f1 (or f2) into one channel. The flipped class-AB NMOS row and the class-AB PMOS row do the same for most pins of x1 and y1, and the flipped output PMOS row turns the gates of XMoutp1 and XMoutp2 toward the channel that holds the tap strips of the x1 and x2 wells. A flipped row of resistors or capacitors brings its pins up. The CMFB switches and clock inverters stay in the bottom row. Placed beside the output loops, they put a different clock phase beside y1 and beside y2, which couples into the two halves unequally.

The matched groups are arranged as follows.

| Group | Devices | Arrangement |
|---|---|---|
| Input pair | XMin1, XMin2 | Common centroid (D A B B A D for two units each), in its own n-well tied to tail |
| NMOS mirrors | XMsink1, XMsink2 with XMrefn, XMnstkp, XMnbcp | Each sink a block of its own half in two rows beside its own XMcn, the reference devices on the axis |
| PMOS mirrors | XMsrc1, XMsrc2 with XMref, XMtail | Units of the sources interleaved about the axis, the units of XMtail spread over both sides of XMref |
| Output PMOS loop | XMoutp1, XMoutp2 with XMstkp1 | XMstkp1 on the axis, the output units interleaved about it (D A C B D for one unit each) |
| Class-AB PMOS loop | XMabp1, XMabp2 with XMstkp2 | XMstkp2 on the axis (D A C B D), each in its own n-well tied to x1, nstkp and x2 |
| Output NMOS loop | XMoutn1, XMoutn2 with XMstkn2 | XMstkn2 on the axis (D A C B D) |
| Class-AB NMOS loop | XMabn1, XMabn2 with XMstkn1 | XMstkn1 on the axis (D A C B D) |

A pair with an even number of units is a common-centroid array, in which every unit on the left has a unit of the same device at its mirror place. A pair with an odd number of units is mirrored, so a unit of the first device on the left faces one of the second device on the right. A dummy (D) stands at each end of an array, and also where another part of a row meets the array. A dummy is a one-finger copy of its neighbour whose gate, source and drain are tied to the neighbour's well net (vss for NMOS), so LVS drops it. The sinks are no array. They give up the interleaving of XMsink1 and XMsink2 so that f1 and f2 each stay within their own half.

A pair item may end in a part k/n, which places the k-th of n shares of the units of both devices. The first parts take the remainder, so the 13 units of a sink split into 7 and 6. Every unit starts with a source contact on its left, so a unit of an even number of fingers keeps its drains inside. The units of the input pair show only their sources (tail) to their neighbours, and f1 and f2 have one contact in each unit. LVS permutes source and drain, so this changes no connection.

All other PMOS devices share n-wells tied to vdd. Every group of transistors has a tap strip along the edge that faces its gates, which is an ntap 1 µm wide tied to the well net or a ptap tied to vss. The rppd resistors lie in rows of their own and are drawn straight with bar contacts off. Each resistor is turned end for end, alone or with the whole chain it belongs to, while that shortens the summed spans of its nets. The joints of a chain then meet at one end, and the chain ends at x1, y1, cx1 and cy1 lie toward the devices they serve. The MIM capacitors form the top row, and their top plates reach the routing through TopMetal1, TopVia1 and a Metal5 island beside the bottom plate.

## Routing

Each terminal of a row is brought up to Metal2 by its generator. A Metal2 stub runs from the source and drain contacts into the channel they face, and from the gate contacts and tap strips into the channel on the other side. Every net has one horizontal Metal3 track in each channel that it uses. Where two stubs from opposite sides would meet, the track of the net from above is placed over that of the net from below. If such constraints cannot all be met in a channel, the channel is split into an upper and a lower part. A vertical Metal4 trunk joins the tracks of a net in different channels, and trunks keep clear of the capacitors.

The quiet nets are listed after the floorplan in layout/opamp1.tcl. They are the nodes inside the signal path (f1, f2, x1, x2, y1, y2, cx1, cx2, cy1, cy2 and the joints of the Rz chains), the outputs and tail, and the nets beside which the clock lines run: g1, g2, vf and the four plates of the CMFB switches (swb1, swb2, swt1, swt2). A quiet track keeps the tracks above and below it free wherever another track would overlap it, and a quiet trunk keeps the neighbouring columns free over the channels it spans. Quiet trunks take their columns before the others. A channel is split to save tracks only when no quiet net has pins on both of its sides.

The ports vdd, vss, inp, inn, outp, outn, vcm, ibias, phi1 and phi2 are labelled on Metal3 in the top cell with port numbers in that order, and the inner net vf has a plain label.

## Checks

The script stops with an error when a device of the floorplan is missing from the netlist, when a device of the netlist is not placed, when a size is off the 5 nm grid or is a finger under 300 nm that is no multiple of 10 nm, when a generator changes or refuses a size, and when two stubs of different nets would come closer than the Metal2 spacing. The tests in tests/layout.test cover the floorplan helpers in layout/floorplan.tcl without Magic. These include the parts of pairs, flipped rows in planning and packing, the free tracks and columns beside quiet nets and the turning of resistors.

signoff runs the kit's KLayout DRC without its antenna rules, so `make antenna` runs the kit's antenna deck on build/opamp1/opamp1.gds through layout/antenna.py (`$PYTHON_EXE layout/antenna.py GDS TOPCELL RUNDIR`). The script runs the kit's run_drc.py with `--antenna_only`, reads the report with KLayout's report database and prints each violated rule with its count and up to three locations. It passes only when the report holds all 31 antenna rules of the deck and no violation. A missing GDS or PDK_ROOT, a runner that fails or runs longer than 300 s, and a missing or unreadable report all fail. tests/antenna.test draws two small layouts with tests/cases/antenna_wire.py into build/tests/antenna: one gate on a 200 um Metal1 wire, which fails Ant.b, and one on a 2 um wire, which passes.
