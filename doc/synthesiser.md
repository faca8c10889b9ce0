# Layout synthesiser

The synthesiser turns a cell's exported CDL into a stick diagram and the stick diagram into a GDS on the row template. Nothing in it knows a particular cell. Every spacing comes from the rule table, and every height from the template, so a change of rule or template moves every cell at once. `python -m quiet_canary.library` runs it for every cell of quiet_canary/cells.py.

## Netlist and strips

The reader takes the very CDL that LVS compares (cdl/CELL.cdl). Each device must be an sg13_hv_nmos or sg13_hv_pmos with its bulk on its own rail, with W at least Act.a and L at least Gat.a3 (N) or Gat.a4 (P). A device with ng or m other than 1 is refused, because folding is the synthesiser's job.

A device wider than its strip maximum is folded into equal fingers, the widths snapped down to the grid and every second finger turned round. P and N fingers on the same gate net share a column, so one straight poly line serves both. The column order is searched exactly, under a count limit of 20,000 steps, for the least number of diffusion breaks, and falls back to a greedy order past that limit. Ties go by finger name, so a build is repeatable.

A diffusion node that only joins two neighbouring gates of a stack, and is neither a port nor a gate net, gets no contact. Its gates then keep Gat.b1 from each other.

## Stick diagram

sticks/CELL.stick holds the ports, one line per finger (its device, terminals, W and L), and a diagram with one column per contact or gate. The diagram's rows are the P strip, the channel tracks from top to bottom and the N strip. In the column row, d is a diffusion column, g a gate column and b a break. A track row names each net over the columns it connects. The stick is written, read back, and only the read copy is drawn, so the file is always the one that made the layout.

Channel tracks are given by the left-edge method, filling from the middle of the channel outwards. A pin's span is taken one column wider on each side, so that its Metal1 can reach two Metal2 tracks. A net whose vertical strap would cross another net's wire in the channel stops the build. Routing that orders such nets, and Metal2 in sequential cells, come with the sequential cells.

## Compaction

Each column has one x node, and each channel wire has a node at each end. Every rule becomes an edge x(head) >= x(tail) + w, with w rounded up to the 5 nm grid, and the least x of every node is found by longest path from the left edge. The right edge is rounded up to whole sites.

| edge | between | value |
|---|---|---|
| Cnt.f | diffusion contact and gate | Cnt.a + Cnt.f, or L + Cnt.f |
| Gat.b1 | two gates over one uncontacted diffusion | L + Gat.b1 |
| Act.b | the two contacts of a diffusion break | Cnt.a + 2 Cnt.c + Act.b |
| strip end | cell edge and the outer contacts | template strip end + Cnt.c |
| M1.b | Metal1 wires of different nets whose y ranges come within M1.b | M1.b, or its corner-to-corner share |
| M1.b at the edge | Metal1 and either cell edge | M1.b / 2, so abutted cells keep M1.b |
| M1.c1 | a channel wire and the poly contact inside it | M1.c1 beyond the contact |
| M1.d | a channel wire's length | M1.d over the wire height |
| pin access | a pin wire's length | one Metal2 pitch plus a Via1 with V1.c1 at both ends |
| pin on the Metal2 grid | cell edge and a pin wire's left end | first Via1 landing on a Metal2 track |

Heights need no graph. Strips sit where the template puts them, contacts are stacked at Cnt.b and centred, and channel wires sit on their tracks. Pin wires are Via1 plus V1.c high (0.21 um), so a Via1 lands anywhere along them, and other channel wires are M1.a high. After the longest path, each pin wire's left end is moved to the next place where a Via1 lands on a Metal2 track, and the graph is solved again, until nothing moves. Every node only moves right, so this ends.

The solved placement is checked against every edge before it is drawn, and a shortfall stops the build with the rule's name. tests/test_layout.py makes each edge bind in a small case, moves it one grid step closer and expects the rule to be named, and widens the rule's table value by one grid step and expects the layout to move.

## qu_hv_inv_1

The inverter is 3 sites (1.44 um) by 5.88 um, 8.47 um2, against 5.44 um2 for the kit's 1.2 V sg13g2_inv_1 on its lower row. Its gate is pushed right by pin A, whose wire must reach the Metal2 tracks at 0.72 um and 1.20 um, and Cnt.f then binds between the gate and the supply contacts. The planted fault tests/faults/short_space.patch lowers Cnt.f by one grid step and must fail drc there.

| pin | direction | Metal1 wire |
|---|---|---|
| A | input | track 5, 0.575 to 1.345 um |
| Y | output | track 6, 0.095 to 0.865 um, with the drain strap |
| VDD | power | top rail |
| VSS | ground | bottom rail |

## Errors

A build stops with a message that names the cell and, where there is one, the device: an empty or garbled netlist, a device that is not sg13_hv_nmos or sg13_hv_pmos, a W or L below the kit's minimum, a bulk off its rail, a gate net or output with no driver in the stick, a full channel, crossing wires, or constraints that contradict each other.
