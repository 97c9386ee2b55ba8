# In-cell synthesis

Every logic cell is placed and routed by the package with OR-Tools CP-SAT, from its CDL schematic. The false branch of a cell is drawn as the point image of its true branch about the cell centre, and the router keeps every net the image of its mapped net, so each rail pair has congruent rails with congruent surroundings. The solver runs with one worker, seed 1 and limits in deterministic seconds, never in wall seconds, so the same sources always give the same GDS and LEF. A model with no solution raises `Infeasible` and a limit that runs out before any solution raises `Unknown`. Both name the cell and the width in sites, and neither writes a layout.

## Net map

The schematic names the map that takes the true branch onto the false branch in a `*.SYMMETRY` line of NET:IMAGE pairs, one pair for each signal port pair:

```
*.SYMMETRY A_T:A_F B_T:B_F Y_T:Y_F
```

A single-rail port maps to itself (`D:D`). Internal nets pair by their suffixes (n1_t with n1_f), devices by theirs (XMN1A_t with XMN1A_f), and the supplies map to themselves. Before placement the synthesiser checks that every false-branch device is the mapped true-branch device with the same model, W, L and nf, the same body and mapped drain, source and gate. The only difference allowed is a gate tied to VPWR in one branch and to VGND in the other. A cell without the line, a garbled pair, a net mapped twice, a port left out or a device that is not an image is refused with an error that names the file, the line or the device.

A `*.ASYMMETRIC` line names devices, less their _t and _f, whose gates need not be images of each other. ovr_conv_1 names its two input inverters this way, because the false branch's inverter takes D and the true branch's takes d_f. ovr_ddff_1 names its reset devices, whose gates are reset in the true branch and RESET_B or a tie in the false branch. The nets on those gates and their images (D, d_t and d_f, or RESET_B, reset and reset_image) are routed without the image constraint, each with a flow of its own, and every other net of the cell keeps it.

## Template

The synthesiser works on the hd li1 track grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), 16 rows over the double height. The point image takes column i to W - 1 - i and row j to 15 - j, so the grid maps onto itself. The false branch lies in the bottom half and the true branch in the top half.

| rows (bottom half) | use |
|---|---|
| 0 | VGND rail, li1 and met1 |
| 1, 2 | nfet contacts (diffusion 0.89 um down to its width) |
| 3 | gate pads, one a column, under a full-width npc band |
| 4 to 6 | pfet contacts (diffusion from 1.51 um up to its width) |
| 7 | li1 only, under the VPWR met1 rail |

Gates lie on li1 tracks and contacts on the tracks between them, so two gates that share diffusion are two tracks (0.92 um) apart. Every device of a row has one length, and a cell whose nfets or pfets differ in L is refused before placement. Widths may differ. A contact or series node between gates of two widths takes the wider, and the diffusion steps halfway between the columns, 0.155 um from the narrow gate's poly (poly.4 asks 0.075 um). li1 is kept out of columns 0 and W - 1 in rows 7 and 8, where kit cells carry their li1 VPWR rail to their edges (li.3).

## Placement

Each device of the true branch gets a gate track and an orientation, and its counterpart takes track W - 1 - t with the orientation flipped. Within a row two devices either share the contact between them (two tracks apart, with the same net on both sides) or leave a break of at least four tracks. A pfet and an nfet may share a gate column only when they have one gate net in both branches. A series node, which joins two devices and nothing else, must be shared and gets no contact. A tied device must share its gate column with a tied device of the other kind, so that the tie wire crosses only its own poly. The objective is the narrowest cell first and then the shortest spread of every net's terminals, where a terminal in the false half counts at its own place, W - 1 - t. When the limit ends before the optimum, a second solve keeps the width and shortens the nets, starting from the first solution.

A net that is its own image and reaches both halves (CK and CKD of ovr_conv_1 and ovr_ddff_1) can only be its own image if it crosses the VPWR rail at the cell centre, or if it loops around the centre through two columns that are images of each other. Such a cell gets an odd width, and its centre column holds no pfet contact and no tie, so that li1 can cross rows 7 and 8 there. A wider width keeps the centre by adding sites on both sides.

## Ties

A stage that is not a minterm of its branch's rail is disabled by a tie on its third input. Every tied column carries the same li1 stub in both branches, from its nfet band over its pad to its pfet band. Only the closing segment differs: a VGND tie joins its stub to the VGND contact beside it in the nfet row nearest the rail, and a VPWR tie joins the VPWR contact beside it in the pfet row nearest the VPWR rail. A tie with no such contact drops to its rail instead. The closures of ties whose nets differ between the branches are the only shapes of a cell that are not their own point image. The build lists them in build/reports/CELL.json. A reset device of ovr_ddff_1 is tied in one branch and gated by a reset net in the other, so its stub has no image and is listed as well.

## Routing

The router has one Boolean for each net and grid point on li1 and met1, one for each segment between neighbouring points and one for each mcon. The variable of a net at a point is the variable of its mapped net at the image point, so only one net of each pair has variables, and its image follows. Contacts, pads, tie stubs and the VPWR drops are fixed, and a point carries at most one net on each layer. One net of each pair is connected by an integer flow from its first terminal to each of the others. The grid spacing keeps the li1 (0.17 um) and met1 (0.14 um) rules by construction, and mcons on vertically neighbouring points are forbidden, because they would be 0.17 um apart (ct.2 asks 0.19 um). Each net is confined to its own half, or to both where it crosses the VPWR rail on li1, and to two tracks beyond its terminals. The objective is total segments plus three for each mcon.

CP-SAT alone finds a first solution of the symmetric model slowly. In trial runs on the 8-core build machine it found one for ovr_dand2_1 after about 16 s of wall time and none for ovr_dxor2_1 within 6 deterministic seconds. The router therefore routes the nets one by one on shortest paths that keep the image rules, and hands the result to the solver as a complete hint. The solver checks a complete hint against the whole model and stops at it as its first solution. Within a limit of 2 deterministic seconds the search never shortened a complete hint of any cell, while it cost 10 to 15 times that limit in wall time (see Build time). The greedy router first tries the nets crossing the rail, then those with the most terminals, and each rotation of that order. If none routes every net, the net that found no path is moved to the front, up to four times a net. If still no order routes, the nets of the fullest attempt are handed over as a partial hint, and the solver must find the rest within its limit of 2 deterministic seconds. The centre column's crossing is kept for nets that are their own image. After solving, each net is cut back to a tree over its terminals, and its mapped net takes the image of that tree.

Routing starts at the narrowest width of the placement. A width whose routing is infeasible or runs out of its limit is logged with its status and skipped, and the next is tried, up to four sites past the narrowest. Widths go up in steps of two sites, so that the gate columns of both halves keep one parity and an input can cross the VPWR rail in a column that is a gate column in both pfet bands. At a width one site wider the gate columns of one half face the contact columns of the other, and the router proved ovr_dxor2_1 infeasible at 40 sites.

## Figures

The figures below are from `make cells JOBS=2` on 2026-12-21 (commit 077695f, seed 1 except for ovr_ddff_1, one process a cell), as the build prints them and writes them to build/reports. The routing rows give the deterministic time of the solver's check of the complete greedy route. Every GDS and LEF is byte-identical to the build of 2026-12-20, whose routing ran for its whole limit of 2 deterministic seconds without shortening any route. Later on 2026-12-21 the LEF abstracts of every cell changed in their pin rule only (user guide, Cell template), and the layouts did not.

| cell | devices | width (sites) | stage | variables | constraints | deterministic s | status |
|---|---|---|---|---|---|---|---|
| ovr_dand2_1 | 48 | 29 | placement | 897 | 2,539 | 0.126 | optimal |
| ovr_dand2_1 | 48 | 29 | routing | 8,029 | 11,190 | 0.152 | feasible |
| ovr_dxor2_1 | 64 | 39 | placement | 1,577 | 4,590 | 0.745 | optimal |
| ovr_dxor2_1 | 64 | 39 | routing | 11,358 | 15,759 | 0.224 | feasible |
| ovr_conv_1 | 44 | 31 | placement | 758 | 2,145 | 10.442 | optimal |
| ovr_conv_1 | 44 | 31 | routing | 14,065 | 19,001 | 0.714 | feasible |
| ovr_ddff_1 | 80 | 51 | placement | 2,454 | 7,438 | 20.0 | feasible |
| ovr_ddff_1 | 80 | 51 | placement, second solve | 2,454 | 7,439 | 20.0 | feasible |
| ovr_ddff_1 | 80 | 51 | routing | 29,252 | 39,177 | 1.57 | feasible |
| ovr_tap_2h | 0 | 1 | none | 0 | 0 | 0 | no device to place |

The figures of ovr_ddff_1 are from `python -m ovrail.build --out build ovr_ddff_1` on 2026-12-20, after the master's input nfets were widened to 0.5 um and its feedback pfets narrowed to 0.42 um. The build took 7 min 9 s on one core, with eight other builds sharing the machine. Its placement ran out of both limits, and the second solve shortened the nets from a spread of 278 to 274 tracks. Seeds 1 to 6 were tried with the clocks routed freely (see below), and seed 2 was the only one whose greedy route was complete at 51 sites, so the build uses seed 2 for this cell. Seeds 1, 3, 4, 5 and 6 were also tried with input nfets of 0.6 um, and each ran out of the routing limit at 51, 53 and 55 sites. The routed objective is 500.

A contact column between two narrow gates takes their width, and its licons then do not span every contact row of its band (a pfet of 0.42 um reaches two of the three). The plan joins such a column's rows with li1, because the router treats every row of a contact column as one terminal.

The greedy route gave a complete hint in every cell, so it was the solver's first solution. For ovr_dand2_1 (objective 151) and ovr_dxor2_1 (209) it was also the best within the limit, and ovr_conv_1 ended at 243. Every cell routed at its narrowest width. The figures of ovr_conv_1 are from `python -m ovrail.build` with the same settings on the same day. On 8 cores the stage took 46 s for the first two cells in parallel.

The rail-pair capacitances come from the pairs bench on the netlists of `signoff extract` (the same values as `signoff run signoff/ovrail.toml`, 2026-12-20). Every port pair and stage-output pair is within 0.21%. The largest mismatches are on series nodes of about 31 aF beside a tie whose net differs between the branches, where the closing segments differ.

| pair | ovr_dand2_1 true (fF) | ovr_dand2_1 false (fF) | mismatch | ovr_dxor2_1 true (fF) | ovr_dxor2_1 false (fF) | mismatch |
|---|---|---|---|---|---|---|
| A | 2.3658 | 2.3658 | 0.001% | 3.8143 | 3.8143 | 0.000% |
| B | 1.6829 | 1.6820 | 0.050% | 2.5021 | 2.5021 | 0.000% |
| Y | 1.1472 | 1.1472 | 0.000% | 1.0376 | 1.0376 | 0.000% |
| n1 | 1.1250 | 1.1250 | 0.000% | 1.1980 | 1.1980 | 0.000% |
| n2 | 1.5663 | 1.5632 | 0.203% | 1.7019 | 1.7022 | 0.016% |
| n3 | 2.3304 | 2.3310 | 0.027% | 2.0543 | 2.0540 | 0.014% |
| n4 | | | | 2.5223 | 2.5220 | 0.011% |
| worst series node | s2a, 0.0306 | 0.0311 | 1.652% | s4a, 0.0303 | 0.0308 | 1.671% |

With the image constraints removed from the router (the fault tests/faults/symmetry_dropped.patch, placement unchanged), ovr_dand2_1 measured A_T 4.0621 fF against A_F 2.3670 fF, a mismatch of 52.7%.

ovr_conv_1 is not held to the image everywhere. The pairs bench measures its d_t/d_f pair at 0.728 fF against 2.519 fF (110.3%), because d_f also drives the gate of the second inverter and both route freely, and the nets beside those routes at 1.3 to 7.2% (s 7.2%, ckdb 5.5%, h 1.7%, ckb 1.3%), on the layout of 2026-12-20 whose centre column is kept clear. The row pairs_ovr_conv_1 is listed in signoff/pending with these figures. Its port D has one terminal, so the router puts an mcon and a met1 landing of the minimum met1 area over it, where the block's detailed router can reach it (without it OpenROAD found no access point for D), and keeps other met1 off the points beside it.

ovr_ddff_1 routes its clocks CK and CKD without the image constraint. Both reach both halves and map to themselves, so with the constraint one of them would cross at the centre and the other would loop around it, and with it the router proved 51 and 53 sites infeasible for the placements of seeds 1 and 5, and ran out of 120 deterministic seconds at 51 sites for seeds 2, 3, 4 and 6. The pairs bench measures every port pair of the cell and its stored pairs within 2.9% (D 0.03%, Q 2.18%, mb 0.06%, s 0.99%, y 0.76%, m 2.87%, ckdb 2.71%, h 0.37%), and the series nodes of the reset gates, of 31 to 66 aF beside the columns that are tied in one branch and gated by a reset net in the other, from 7.8% to 9.2% (nh 9.20%, ng 8.42%, ph 8.19%, pg 7.80%). The row pairs_ovr_ddff_1 is listed in signoff/pending with these figures.

## Build time

A cell's build time is almost all CP-SAT, and CP-SAT's deterministic clock runs 10 to 15 times slower than wall time on these models. The profile below is from `python -m cProfile -m ovrail.build` on commit d1cf5ad (2026-12-21), the five cells built at once on the 8-core machine with nothing else running, one process a cell.

| cell | wall (s) | in CP-SAT (s) | deterministic s, placement + routing | greedy route (s) | the rest (s) |
|---|---|---|---|---|---|
| ovr_dand2_1 | 45.6 | 42.5 | 0.13 + 2.03 | 0.3 | 2.8 |
| ovr_dxor2_1 | 45.0 | 40.7 | 0.74 + 2.03 | 0.8 | 3.5 |
| ovr_conv_1 | 108.3 | 104.5 | 10.44 + 2.00 | 0.7 | 3.1 |
| ovr_ddff_1 | 311.0 | 293.4 | 40.0 + 2.00 | 13.2 | 4.4 |

The routing solves spent their whole limit searching past the complete hint and never shortened it, so the solver now stops at its first solution, the checked hint. The greedy router keeps the variable keys and image partners that it has looked up, which cut its time on ovr_ddff_1 from 13.2 to 8.4 s under the profiler. The same profile on commit 077695f, each cell pinned to a core of its own while other jobs ran on the machine, gave 6.5 s for ovr_dand2_1 (3.2 s in CP-SAT), 15.6 s for ovr_dxor2_1 (11.4 s), 95.7 s for ovr_conv_1 (91.7 s) and 384.8 s for ovr_ddff_1 (371.8 s), with every GDS and LEF byte-identical.

The placements still take 10 to 15 wall seconds a deterministic second. perf on the placement of ovr_ddff_1 shows the time in the propagation of the enforced linear constraints that keep two devices apart or share their diffusion, and in the disjunctive propagators that CP-SAT builds from them. Three changes were tried on 2026-12-21 and not kept:

| change | cell | result |
|---|---|---|
| linearization_level 0 | ovr_conv_1 | optimal after 6.74 deterministic s in 79 s, but no width from 31 to 35 sites routed |
| a redundant no-overlap constraint for each row | ovr_ddff_1, limits of 5 + 5 s | 51 sites and a spread of 266 tracks, in 131 s |
| a second placement solve of 2 or 5 deterministic s | ovr_ddff_1 | no complete greedy route at 51 and 53 sites |

ovr_conv_1 and ovr_ddff_1 therefore keep their placement limits and build in more than their deterministic limits plus one minute, which is listed in signoff/pending.

The build keeps each cell's views in build/cache under the hash of the schematic, every source file of the package, the settings, the width and the versions of Python, OR-Tools and gdstk, and each CP-SAT answer under the hash of the model, its parameters and the solver version. The fault ddff_branch_resized changes one device's W, which enters neither the placement nor the routing model, so its build takes the clean cell's answers and finished in 7.8 s on one core (2026-12-21, a patched copy of commit 077695f), and its second entry copies the first one's views. Two builds of one key take turns on a lock file, because the sign-off plants its faults side by side.
