# Layout synthesiser

The synthesiser turns a cell's exported CDL into a stick diagram and the stick diagram into a GDS on the row template. Nothing in it knows a particular cell. Every spacing comes from the rule table, and every height from the template, so a change of rule or template moves every cell at once. `python -m quiet_canary.library` runs it for every cell of quiet_canary/cells.py.

## Netlist and strips

The reader takes the very CDL that LVS compares (cdl/CELL.cdl). Each device must be an sg13_hv_nmos or sg13_hv_pmos with its bulk on its own rail, with W at least Act.a and L at least Gat.a3 (N) or Gat.a4 (P). A device with ng or m other than 1 is refused, because folding is the synthesiser's job.

A device wider than its strip maximum is folded into the fewest fingers that fit, and every second finger is turned round. The fingers differ by at most one grid step and add up to the device's W exactly, the wider ones first (2.425 um over three N fingers gives 0.81, 0.81 and 0.805 um). A W that is off the 5 nm grid is refused. P and N fingers on the same gate net share a column, so one straight poly line serves both. Where a gate net has several P and N fingers, those that share a diffusion net are paired first, so a transmission gate's N device sits above the P device of the feedback inverter that drives the same node.

A P finger and an N finger left without a partner on their own gate nets may share a split column. Each gate then reaches the channel from its own strip, and the poly is cut between the two gate contacts, which must lie far enough apart for Gat.b (two tracks on this row). The P gate's contact lies above the N gate's, so a finger pair is never split where a strap would have to pass the other gate's track: where the N gate net is a diffusion net of the P finger, or the P gate net one of the N finger. Orders of split pairs are tried first, and when none of them routes, the orders without split columns follow.

Nothing requires the P and N stacks to share a gate order. Where they have none, as in an XOR2 whose P stack puts A beside bn while its N stack puts A beside B, the pairs still share columns by gate net, the order search breaks the diffusion where the two strips disagree, and the channel joins the pieces. The vertical constraints of such a channel often form a cycle on Metal1 alone, which Metal2 straps then break (Channel routing). Lone fingers of different gates may also take split columns, as above.

The column order is searched in three steps, with ties always going by finger name so that a build is repeatable:

- Greedy orders are grown from every pair and orientation. Each step appends the pair that breaks the diffusion least and then shares most nets with the pairs already placed. They are ranked by their breaks and then by their wire, the sum of every signal net's span.
- An exact depth-first search looks for fewer breaks than the best greedy order, which is the fewest shared Euler trails through the P and N diffusion graphs. It gives up after 20,000 visits, and the greedy order then stands.
- Each order, best first, is improved by moving one pair at a time to another place in any orientation while that lowers the channel density above the track count, the breaks and the wire, in that order. The first lower move is taken, and the improvement stops after 20,000 trials.

The first order whose channel routes is kept, and at most ten orders are tried for each way of pairing. A diffusion break cuts both strips, so it counts once.

A diffusion node that only joins two neighbouring gates of a stack, and is neither a port nor a gate net, gets no contact. Its gates then keep Gat.b1 from each other.

## Stick diagram

sticks/CELL.stick holds the ports, one line per finger (its device, terminals, W and L), a `metal2 NET COLUMN SIDE` line for each strap drawn on Metal2, and a diagram with one column per contact or gate. The diagram's rows are the P strip, the channel tracks from top to bottom and the N strip. In the column row, d is a diffusion column, g a gate column and b a break. A track row names each net over the columns its wire covers, so one net may appear on two tracks. The stick is written, read back, and only the read copy is drawn, so the file is always the one that made the layout.

## Channel routing

Every signal net that reaches the channel gets horizontal Metal1 on the channel tracks. Gate nets reach it through their poly line, which passes under every track, and diffusion nets through a vertical Metal1 strap from the strip contacts to their track.

- A pin stays in one piece and reserves one more column on each side, so that its Metal1 can reach two Metal2 tracks.
- Any other net is cut at each diffusion column it reaches, and its pieces may take different tracks (a dogleg). The strap at the cut joins them.
- A P strap comes down through its net's tracks, so every other piece over that column must lie lower. An N strap comes up, so every other piece there lies higher. These vertical constraints form a graph between pieces.
- Tracks are given by the left-edge method from the top track down. A piece takes a track once every piece that must lie above it has a higher one. Pieces that head the longest chain of constraints go first, then by left edge. The result is centred in the channel.

A split column adds a constraint of its own: the P gate's piece lies at least two tracks above the N gate's. When the constraints form a cycle or leave a piece without a track, a strap moves to Metal2, which crosses the Metal1 tracks freely. Each move is chosen from all columns by the number of pieces left on cycles, then the longest chain, then the count of constraints. A column's straps can both move. The two Metal2 wires then share the column, so the P net's track lies at least two tracks above the N net's. Once the channel routes, every move is undone again, first column first, where the channel still routes without it. Any cell may use Metal2, but only where Metal1 alone does not route, because every channel is first routed on Metal1 and spare moves are undone. Every Metal2 shape is written to LEF as obstruction. A folded gate needs it as often as a flip-flop: a three-input NAND whose P devices fold into two fingers each puts Y on both strips, and every order of its columns then has a cycle between A, Y and the stack node.

## Compaction

Each column has one x node, and each channel wire has a node at each end. Every rule becomes an edge x(head) >= x(tail) + w, with w rounded up to the 5 nm grid, and the least x of every node is found by longest path from the left edge. The right edge is rounded up to whole sites.

| edge | between | value |
|---|---|---|
| Cnt.f | diffusion contact and gate | Cnt.a + Cnt.f, or L + Cnt.f |
| Gat.b1 | two gates over one uncontacted diffusion | L + Gat.b1 |
| Gat.d | a contact whose active is wider than the gate beside it | Cnt.a + Cnt.c + Gat.d, or L + Gat.d + Cnt.c |
| Act.c, Gat.d | an uncontacted diffusion between gates of different W, where the active steps | Act.c from the wider gate, Gat.d from the narrower |
| Act.b | the two contacts of a diffusion break | Cnt.a + 2 Cnt.c + Act.b |
| strip end | cell edge and the outer contacts | template strip end + Cnt.c |
| M1.b | Metal1 wires of different nets whose y ranges come within M1.b | M1.b, or its corner-to-corner share |
| M1.b at the edge | Metal1 and either cell edge | M1.b / 2, so abutted cells keep M1.b |
| M1.c1 | a channel wire and the poly contact inside it | M1.c1 beyond the contact |
| M1.d | a channel wire's length | M1.d over the wire height |
| pin access | a pin wire's length | one Metal2 pitch plus a Via1 with V1.c1 at both ends |
| pin on the Metal2 grid | cell edge and a pin wire's left end | first Via1 landing on a Metal2 track |
| pin access past Metal2 | a pin wire's two ends | one Metal2 pitch longer while fewer than two Metal2 tracks over it are clear of Metal2 straps |
| V1.c1 | a channel wire and a Via1 on it | V1.c1 beyond the Via1 |
| Metal2 track | two columns with Metal2 straps | one Metal2 pitch, so each has its own track |
| Metal2 on its track | cell edge and a column with a Metal2 strap | Via1 centre on a Metal2 track |

Heights need no graph. Strips sit where the template puts them, contacts are stacked at Cnt.b and centred, and channel wires sit on their tracks. Pin wires, and wires that take a Metal2 strap, are Via1 plus V1.c high (0.21 um), so a Via1 lands anywhere along them. Other channel wires are M1.a high. A Metal2 strap lands on a Metal1 pad of Via1 plus V1.c wide and Via1 plus V1.c1 high over the contact nearest the channel, and the Metal2 is stretched towards the strip where it would be under Mn.d. On a strip of a single contact the pad and its strap hold 0.061 um2, under M1.d, so such a pad grows towards the channel to M1.d.

A contact's active is as tall as the wider of its two gates. Beside the narrower gate the active then steps, and its corner must keep Gat.d (0.07 um) from that gate's poly, which Cnt.f alone leaves at 0.06 um. In an uncontacted diffusion between gates of different W, the step lies at the diffusion's node, Act.c from the wider gate and Gat.d from the narrower. After the longest path, each pin wire's left end is moved to the next place where a Via1 lands on a Metal2 track, each Metal2 strap to the next Metal2 track, and the graph is solved again, until nothing moves. Every node only moves right, so this ends.

A Metal2 strap that crosses a pin wire, or comes within a Via1 landing and M2.b of it, takes that Metal2 track from the pin, whichever net it carries, because a router sees the strap only as obstruction. Where fewer than two Metal2 tracks over a pin are clear of every strap, the pin wire is lengthened by one Metal2 pitch and the graph is solved again. In qu_hv_buf_2 the strap of Y crosses pin Y, which therefore reaches three tracks and keeps two.

Each offset that places a box about a centre (a Via1 on its track, a contact on its gate's track, a pad about a Via1) is rounded to the manufacturing grid, and the box keeps its full size. The alignment targets are then on the grid, so a contact or Via1 of an odd number of nanometres still settles. Before this, a Cnt.a one grid step smaller put every Metal2 target half a grid step off, each pass moved it one more track, and the build stopped after 50 passes without naming a rule. Metal2 tracks that the technology LEF puts off the grid are refused with that message.

The solved placement is checked against every edge before it is drawn, and a shortfall stops the build with the rule's name. tests/synth/test_layout.py makes each edge bind in a small case, moves it one grid step closer and expects the rule to be named, and widens the rule's table value by one grid step and expects the layout to move.

## LEF pins

A cell's LEF lists its pins in the order of the .SUBCKT line of its CDL, supplies included, so a netlist that names VDD and VSS first gives a LEF with VDD and VSS first. A port without a label in the layout stops the build.

## qu_hv_inv_1

The inverter is 3 sites (1.44 um) by 5.88 um, 8.47 um2, against 5.44 um2 for the kit's 1.2 V sg13g2_inv_1 on its lower row. Its gate is pushed right by pin A, whose wire must reach the Metal2 tracks at 0.72 um and 1.20 um, and Cnt.f then binds between the gate and the supply contacts. The planted fault tests/faults/short_space.patch lowers Cnt.f by one grid step and must fail drc there.

| pin | direction | Metal1 wire |
|---|---|---|
| A | input | track 5, 0.575 to 1.345 um |
| Y | output | track 6, 0.095 to 0.865 um, with the drain strap |
| VDD | power | top rail |
| VSS | ground | bottom rail |

## Combinational cells

The five gates and the two tie cells are drawn from their exported CDL like every other cell. The counts are read from the committed sticks/ and the widths from reports/area.md.

| cell | devices | fingers | columns | Metal2 columns | width |
|---|---|---|---|---|---|
| qu_hv_inv_4 | 2 | 8 | 9 | 1 | 9 sites, 4.32 um |
| qu_hv_buf_2 | 4 | 6 | 7 | 1 | 7 sites, 3.36 um |
| qu_hv_nand2_1 | 4 | 6 | 9 | 1 | 9 sites, 4.32 um |
| qu_hv_nor2_1 | 4 | 6 | 9 | 1 | 9 sites, 4.32 um |
| qu_hv_tiehi | 2 | 2 | 5 | 0 | 5 sites, 2.4 um |
| qu_hv_tielo | 2 | 2 | 5 | 0 | 5 sites, 2.4 um |

The inverter, the buffer's output stage and the NAND's N stack fold, and the NOR's P stack is a series stack, so each gate's output meets the channel from both strips in several columns, and the output straps of one column go to Metal2. The tie cells pair nothing, because the gate of each device is the other device's drain, so a split column would need its N gate above its P gate.

## Flip-flops

The flip-flops and the canaries are described in the note Sequential cells. Their channels use all seven tracks (3 to 9). The counts of columns, breaks and Metal2 columns are read from the committed sticks/, and the widths, areas and ratios to the kit's 1.2 V sg13g2_dfrbp_1 (52.62 um2) come from reports/area.md, which `make library` writes from the LEF.

| cell | devices | columns | breaks | Metal2 columns | width | area | area / sg13g2_dfrbp_1 |
|---|---|---|---|---|---|---|---|
| qu_hv_dfrbp_1 | 28 | 39 | 5 | 8 | 34 sites, 16.32 um | 95.96 um2 | 1.824 |
| qu_hv_rstsync_1 | 47 | 67 | 9 | 14 | 57 sites, 27.36 um | 160.88 um2 | 3.057 |
| qu_hv_canary_h1_g01 | 26 | 37 | 5 | 8 | 32 sites, 15.36 um | 90.32 um2 | 1.716 |
| qu_hv_canary_h1_g05 | 26 | 45 | 4 | 9 | 40 sites, 19.2 um | 112.90 um2 | 2.146 |
| qu_hv_canary_h1_g10 | 26 | 75 | 3 | 15 | 72 sites, 34.56 um | 203.21 um2 | 3.862 |

The canaries fold their opposing devices into up to eight fingers (Canary sizing in the retention note), which leaves P fingers alone on slave and RESET_N and N fingers alone on clkb and slave_n. Split columns pair the RESET_N fingers with the clkb fingers, one of them in grade 05 and seven in grade 10. In our first build of the canaries, before split columns existed, grade 10 was 87 sites (41.76 um) wide, so its middle lay more than 20 um from the taps beside it and signoff's drc failed LU.a and LU.b. A row cell must stay narrow enough that its middle lies within 20 um of the ties of the taps beside it.

For qu_hv_dfrbp_1 the best greedy order has seven breaks and a channel density of six, and the improvement step takes it to five breaks at the same density. For qu_hv_rstsync_1 every greedy order has a density of seven or more, and the best one eight, which the seven tracks cannot hold. The improvement step takes it to seven, with nine breaks in place of eleven. With six channel tracks (`make row-trial TRACKS=6`, a 13-track row of 5.46 um) qu_hv_dfrbp_1 still routes, but qu_hv_rstsync_1 finds no order below a density of seven within the limits above, so the row stays at 14 tracks.

## Errors

A build stops with a message that names the cell and, where there is one, the device: an empty or garbled netlist, a device that is not sg13_hv_nmos or sg13_hv_pmos, a W or L below the kit's minimum, a bulk off its rail, a gate net or output with no driver in the stick, a channel denser than its tracks, constraints that no Metal2 move resolves, no routable order within the limit, crossing wires, compaction constraints that contradict each other, Metal2 tracks off the grid, pins and Metal2 that do not settle on the Metal2 grid (with the pins and columns still moving), or a port without a label.
