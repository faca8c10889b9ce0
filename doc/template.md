# Row template

The qu_hv rows hold one N strip above the VSS rail, one P strip below the VDD rail, and a channel of horizontal Metal1 tracks between them. Gates run as straight vertical poly lines through the channel, so one line serves a P and N pair. Every number below is computed by `python -m quiet_canary.template` from the rule table (rules/sg13g2_hv.toml, read from the kit at run time) and from the few design inputs in template/inputs.toml. The result is written to template/qu_hv.toml, lef/qu_hv_site.lef, platform/make_tracks.tcl and platform/template.mk, and the table at the end of this note. template.mk hands the site, the rail width, the tap and its pitch and the fillers to the ORFS platform (doc/block.md).

## Height

The row is 14 Metal1 tracks (5.88 um). The height search steps up from 3 tracks and stops at the first height that holds three things at once:

- an N strip of 0.74 um and a P strip of 1.19 um, so a drive-1 cell needs no folding (1.19 um is the P device of qu_hv_inv_1, below);
- the channel tracks that the sequential cells need, each 0.26 um (M1.b plus half a track) from the Metal1 of either strip;
- a gap of at least 0.80 um between the strips, which is pSD.i1 plus pSD.j1 inside ThickGateOx.

The sequential cells set the channel at seven tracks. The synthesiser routes qu_hv_dfrbp_1 and qu_hv_rstsync_1 on all seven (tracks 3 to 9). A trial row with six channel tracks (`make row-trial TRACKS=6`) gives 13 tracks, on which qu_hv_dfrbp_1 still routes but qu_hv_rstsync_1 does not, because no order that the synthesiser finds brings its channel density below seven (Layout synthesiser, Flip-flops). With eight channel tracks the search would stop at 15. The IHP thick-oxide proposal of 17 tracks (7.14 um) would cost 21% more area per site than our 14.

The strips sit against the rails. The lowest contact pad of the N strip keeps M1.b (0.18 um) from the VSS rail, which puts the strip 0.40 um above the bottom edge. That is also more than TGO.a and TGO.c need at an exposed edge. The P strip mirrors this below VDD. Whatever height the channel does not need goes to the strip maxima, so the N strip may reach 0.81 um and the P strip 1.23 um before a device is folded.

The rails are wider than 0.3 um, but M1.e (0.22 um) applies only where the parallel run is longer than 1.0 um, and the strips meet a rail only with the end of a vertical strap (0.16 um) or a Via1 pad (0.21 um). M1.b is therefore the rule that binds between a strip and its rail, and the template spaces the strips by it. Until this change the template used M1.e there, which bound nowhere: with M1.e one grid step smaller every strip moved and drc stayed clean. The change moved both strips 0.04 um towards their rails and widened each strip maximum by 0.04 um. The row is 14 tracks (5.88 um) before and after, because at 13 tracks the P strip would still hold only 0.81 um against the 1.19 um of qu_hv_inv_1's device. Of the committed cells only qu_hv_canary_h1_g05 folds differently, and it became 40 sites wide in place of 42.

## Wells, implant and markers

NWell and pSD each have one horizontal edge, at 2.73 um, in the middle of the gap. Inside DigiBnd, NW.c1 and NW.d1 are 0.31 um (SG13G2 Layout Rules, section 8.1.1), so the NWell edge has 1.21 um of room on either side. pSD keeps pSD.j1 from every N gate and pSD.i1 around every P gate.

NWell reaches the top edge exactly. Flipped rows share it, and in a single row the P strip is 0.44 um and the NWell tie 0.27 um below the edge, both more than NW.c1 and NW.e1 ask inside DigiBnd. The computed overhang is therefore zero. ThickGateOx and DigiBnd cover the whole outline of every cell, so abutted cells and rows merge into one region and the digital values of section 8.1 apply throughout.

## Tracks and pins

Metal1 tracks lie at 0.21 um + k x 0.42 um, so the rails are centred on tracks 0 and 14 and tracks 1 to 13 are free for wiring. Metal2 tracks lie on the centre of each 0.48 um site. Both pitches come from the kit's technology LEF. Pins are Metal1 shapes over the Metal2 grid, each reachable from two Metal2 tracks. platform/make_tracks.tcl gives the same grid to OpenROAD for Metal1 to Metal5, and the kit's own pitches for the top metals.

## Side edges

Logic cells are tapless, and a row always ends in qu_hv_tap, so the side edges of a logic cell meet another logic cell, a filler or a tap. A strip ends 0.105 um from a side edge, half of Act.b, and its last gate is then Act.c further in. pSD runs on across every cell, filler and tap above the pSD edge, so the P strips need no extra room at the sides.

## Tap

qu_hv_tap is 3 sites (1.44 um) wide. It holds a substrate tie to VSS above the VSS rail and an NWell tie to VDD below the VDD rail, each of two contacts (0.60 x 0.26 um, above Act.d) joined to its rail by a Metal1 tab. The ties keep at least 0.27 um from every edge, which is the largest of TGO.a, NW.e1 and NW.f1 inside DigiBnd, because any edge of a tap may be exposed at the end of a row or of a block.

The substrate tie sits in its own pSD box, which meets pSD.c1, Cnt.g2, pSD.a and pSD.k. The box stays more than half of pSD.b above the bottom edge, so boxes of taps in flipped rows never come closer than pSD.b, and it is 0.38 um in from the tap's sides, more than pSD.d and pSD.j1 need towards the N strips of its neighbours.

The NWell tie sits in a hole of the tap's pSD. The hole keeps pSD.d1 and Cnt.g1 from the tie, is large enough for pSD.l, and is closed by at least pSD.a of pSD on every side, so the tie lies 0.35 um below the top edge. pSD therefore runs on across the tap. A tap whose upper half has no pSD at all would leave the pSD of its neighbours meeting corner to corner when taps in flipped rows are offset by exactly one tap width, which breaks pSD.a and pSD.b.

Latch-up rules LU.a and LU.b allow 20 um from any diffusion to a tie of the right kind. Taking the height between a strip and its tie into account, a strip may lie 19.974 um from a tie along the row. We place a tap at both ends of every row and at most every 84 sites (40.32 um), tie to tie, between them.

## Fillers

A row with a gap in it breaks NWell, pSD and ThickGateOx at the gap, and the pieces on either side then fail the spacing rules of those layers. Every gap that placement leaves is therefore closed with fillers, which belong to the row in the same way as the tap.

| cell | width | LEF class |
|---|---|---|
| qu_hv_fill_1 | 1 site, 0.48 um | CORE SPACER |
| qu_hv_fill_2 | 2 sites, 0.96 um | CORE SPACER |
| qu_hv_fill_4 | 4 sites, 1.92 um | CORE SPACER |

A filler holds the two rails as VDD and VSS pins, NWell and pSD above their common edge, and ThickGateOx, DigiBnd and the outline over the whole cell. It holds no device and no tie, so its schematic has only the VDD and VSS ports. All three are drawn by one function from the width in sites.

The NWell of qu_hv_fill_1 is narrower than NW.a (0.62 um) on its own. It only passes because it merges with the NWell of its neighbours, and a filler must never stand at the end of a row, where the tap belongs. signoff's drc checks a filler between two copies of the narrowest logic cell, with a tap at each end, as it does for every cell without gates.

## Inverter P to N ratio

qu_hv_inv_1 has Wn = 0.74 um and L = 0.45 um, and we give it Wp = 1.19 um, a P to N ratio of 1.61. It was the widest P device that the P strip held in one finger when the ratio was chosen. Since the template spaces the strips by M1.b, the P strip holds 1.23 um, no width of the sweep lies between 1.19 and 1.23 um, and the choice is the same (reports/inverter_ratio.md, from `make ratio` on commit 4ea1fa2). The ratio is chosen from one DC run and one FO4 run of the schematic at tt, 3.3 V and 25 C. Both come from `make ratio`, which runs `python -m quiet_canary.bench.ratio` on the exported CDL and writes reports/inverter_ratio.md.

The mean FO4 delay is almost flat over the middle of the sweep. It stays between 157.3 and 158.0 ps from 0.93 to 1.48 um, and 1.19 um is only 6 fs faster than 1.12 um. The least delay alone cannot decide between the unfolded widths, and the rule therefore takes the least mean FO4 delay among the widths that fit the P strip unfolded, counts every width within 1% of it as equally fast, and of these chooses the one whose VM lies nearest VDD/2. Going from the provisional 1.12 um to 1.19 um costs no area, because the row height already gives the P strip more than 1.19 um.

| Wp (um) | fingers | VM (V) | tpLH (ps) | tpHL (ps) | mean FO4 (ps) |
|---|---|---|---|---|---|
| 0.74 | 1 | 1.313 | 204.8 | 116.8 | 160.8 |
| 0.93 | 1 | 1.370 | 191.9 | 124.1 | 158.0 |
| 1.12 | 1 | 1.420 | 184.0 | 130.7 | 157.4 |
| 1.19 | 1 | 1.437 | 181.7 | 133.0 | 157.4 |
| 1.48 | 2 | 1.507 | 172.9 | 141.6 | 157.3 |
| 1.85 | 2 | 1.568 | 171.0 | 152.8 | 161.9 |
| 2.22 | 2 | 1.619 | 171.2 | 164.0 | 167.6 |
| 2.69 | 3 | 1.680 | 172.7 | 180.1 | 176.4 |

The N device is the stronger one at equal width. VM therefore lies below VDD/2, and the rising output is the slower edge. A wider P device raises VM and evens out the two edges, but beyond about 1.5 um it loads the driving stage more than it speeds the rising edge, and the mean delay grows. VM reaches 1.619 V with 2.22 um in two fingers, at a mean delay 6.5% above that of 1.19 um, and 1.680 V with 2.69 um in three fingers, at 12% above. At 1.19 um VM is 1.437 V, 0.21 V below VDD/2, and tpLH is 37% longer than tpHL.

The DC run sweeps the input of all eight variants together in 1 mV steps and takes VM where Vout = Vin. The FO4 run holds one chain per width. A ramp passes two shaping stages, each driving four loaded inputs, so the device under test sees a realistic slew, and it drives an inverter of m=4 that is itself loaded by m=16. Widths above 1.19 um are simulated in the fewest fingers that fit the strip. Every run uses the kit's cornerMOShv.lib (mos_tt), one thread and fixed steps, and a rerun gives the same numbers. The figures are for the schematic only, without the wiring of the drawn cell.

Two independent runs check every width. A .op of the inverter with its input tied to its output matches the VM of the sweep within 0.002 mV. Its bound is 2 mV, well below the 17 mV between the two nearest swept widths. A ring of seven FO4-loaded stages gives the mean delay as its period over 14, and tpLH and tpHL at one stage. These match the chain within 0.15% against a bound of 2%. The bound lies below the 4% by which tpLH and tpHL differ at every swept width. A swapped edge therefore fails, and a delay off by a factor of two fails by far.

## Generated values

<!-- BEGIN GENERATED by python -m quiet_canary.template from rules/sg13g2_hv.toml and template/inputs.toml -->

| item | value | set by |
|---|---|---|
| row height | 14 tracks, 5.88 um | least height holding the strips and 7 channel tracks |
| site qu_hv_site | 0.48 x 5.88 um | Metal2 pitch of the kit's technology LEF |
| Metal1 tracks | 0.21 + k x 0.42 um | Metal1 pitch, rails centred on tracks 0 and 14 |
| Metal2 tracks | 0.24 + k x 0.48 um | one per site, on its centre |
| rails | Metal1, 0.44 um, spaced 0.18 um from other Metal1 | M1.b; strip Metal1 meets a rail along at most 0.21 um, under the 1 um run of M1.e |
| N strip | 0.4 to 1.21 um, at most 0.81 um wide | a contact pad keeps M1.b from the rail; first channel track |
| P strip | 4.25 to 5.48 um, at most 1.23 um wide | mirror of the N strip; last channel track |
| channel | tracks 3 to 9, gap 3.04 um | M1.b from strip Metal1 (0.26 um to a track centre); least gap 0.8 um from pSD.i1 + pSD.j1 |
| pSD edge | 2.73 um | pSD.j1 and pSD.i1 (0.4 um) inside the gap |
| NWell edge | 2.73 um, overhang 0 um past the top edge | NW.d1 and NW.c1 inside DigiBnd (0.31 um) |
| strip ends | 0.105 um from a side edge | Act.b across abutment |
| gate ends | 0.335 um from a side edge | strip end plus Act.c |
| qu_hv_tap | 3 sites, 1.44 um | ties of 2 contacts kept 0.27 um from every exposed edge; NWell tie in a closed pSD hole |
| tap pitch | 84 sites, 40.32 um | LU.a and LU.b (20 um), each strip within 19.974 um of a tie along the row |

Rules that meet an exposed edge when a cell is checked alone between two taps:

| rule | value inside DigiBnd | where | clearance kept |
|---|---|---|---|
| TGO.a | 0.27 um | strips at the top and bottom edges | 0.4 um |
| TGO.a | 0.27 um | ties of qu_hv_tap at every edge | 0.27 um |
| TGO.c | 0.34 um | gates at the top and bottom edges | 0.4 um |
| NW.c1 | 0.31 um | P strip below the top edge | 0.4 um |
| NW.e1 | 0.24 um | NWell tie below the top edge and inside the row-end edge | 0.35 um |
| NW.f1 | 0.24 um | substrate tie to the nearest NWell, its own row's | 2.2 um |

Row height search:

| tracks | height | room for the P strip | holds 1x strips |
|---|---|---|---|
| 11 | 4.62 um | -0.03 um | no |
| 12 | 5.04 um | 0.39 um | no |
| 13 | 5.46 um | 0.81 um | no |
| 14 | 5.88 um | 1.23 um | yes |

<!-- END GENERATED -->
