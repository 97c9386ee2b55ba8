# In-cell synthesis

Every cell is placed and routed by `ovrail.synth` with OR-Tools CP-SAT, from its CDL schematic. The solver runs with one worker, seed 1 and a limit in deterministic seconds, never in wall seconds, so the same sources always give the same GDS and LEF. A model with no solution raises `Infeasible`, naming the cell and the width in sites. A limit that runs out before any solution raises `Unknown`. Neither writes a layout.

## Template

The synthesiser works on the hd li1 track grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), 16 rows over the double height. The bottom half holds the false branch and the top half the true branch, mirrored about the VPWR rail.

| rows (bottom half) | use |
|---|---|
| 0 | VGND rail, li1 and met1 |
| 1, 2 | nfet contacts (diffusion 0.89 um down to its width) |
| 3 | gate pads, one a column, under a full-width npc band |
| 4 to 6 | pfet contacts (diffusion from 1.51 um up to its width) |
| 7 | li1 only, under the VPWR met1 rail |

Gates lie on li1 tracks and contacts on the tracks between them, so two gates that share diffusion are two tracks (0.92 um) apart. This is what lets every gate pad sit on a track point without its poly coming within 0.21 um of the next gate (poly.2). The template draws one width a diffusion row, so a cell whose nfets or pfets differ in size is refused before placement.

## Placement

Each device of the false branch gets a gate track and an orientation. Its counterpart in the true branch (the same name with _t) takes the same track and orientation, so the halves are mirror images whatever their nets. Within a row, two devices either share the contact between them (two tracks apart, with the same net on both sides in both branches) or leave a break of at least four tracks. A pfet and an nfet may share a gate column only when they have one gate net in both branches. A series node, which joins two devices and nothing else, must be shared and gets no contact. The objective is the narrowest cell.

## Routing

The router has one Boolean for each net and grid point on li1 and met1, one for each segment between neighbouring points, and one for each mcon. Contacts, pads and the VPWR drops are fixed to their nets, and a point carries at most one net on each layer. Every net is connected by an integer flow from its first terminal to each of the others. The grid spacing keeps li1 (0.17 um) and met1 (0.14 um) rules by construction, and mcons on vertically neighbouring points are forbidden, because they would be 0.17 um apart (ct.2 asks 0.19 um). Each net is confined to its own half, or to both where it crosses the VPWR rail on li1, and to two tracks beyond its terminals. The objective is total segments plus three for each mcon. Routing runs at the narrowest width that placement allows, and a wider cell is tried only when routing is infeasible, so cell width comes before wire length. After solving, each net is cut back to a tree over its terminals, because a solution that is feasible but not optimal can hold loops and dead ends.

## Figures

Each figure below is from `make cells` on 2026-12-20 (ovrail.build with seed 1, and a routing limit of 2 deterministic seconds, or 6 for ovr_dand2_1, which found no route within 2), as printed by the build. They are benchmark figures, not timed tests.

| cell | width (sites) | hand plan (sites) | stage | variables | constraints | deterministic s | status |
|---|---|---|---|---|---|---|---|
| ovr_dxor2_1 | 17 | 17 | placement | 217 | 574 | 0.003 | optimal |
| ovr_dxor2_1 | 17 | 17 | routing | 9,362 | 12,572 | 2.0 | feasible |
| ovr_dand2_1 | 23 | none | placement | 487 | 1,367 | 0.012 | optimal |
| ovr_dand2_1 | 23 | none | routing | 15,122 | 20,118 | 6.0 | feasible |
| ovr_tap_2h | 1 | 1 | none | 0 | 0 | 0 | no device to place |

The routed ovr_dxor2_1 holds 87 li1 segments, 94 met1 segments and 30 mcons after the cut, and ovr_dand2_1 121, 150 and 35. The solver's own objective before the cut was 385. The hand plan is the explicit layout that the cell had before the synthesiser (17 sites, built from trunks of li1 and a poly link for B_F).

The tap cell has no device, so the synthesiser draws its well and substrate ties from the template and runs no model.

## Limits of this version

The model has no pair constraints yet. The pairs bench (ovrail.benches.pairs, on the netlist of `signoff extract`) measures a worst mismatch of 16.24% for ovr_dxor2_1 (A_T 1.56 fF against A_F 1.84 fF) and 49.92% for ovr_dand2_1 (n3_t 1.56 fF against n3_f 2.59 fF), against the specification's 2%. Two formulations that would let a shorter rail carry a connected matching stub were tried on ovr_dxor2_1 (every used point with a parent of lower depth, and every used point drawing a unit of flow), and neither found a route within 10 deterministic seconds, even without the pair rows. A third try routed every pair whose terminals mirror each other (the outputs and the internal nets) as an exact mirror image, with each net a tree. ovr_dxor2_1 then routed in 8 deterministic seconds, but its mirrored nets still differed by 5.4% (n1) and 9.3% (n2) in extracted capacitance, through coupling to the input nets, which cannot be mirrored because their pads lie in other columns in each half, and the worst pair grew to 29.2% (B). ovr_dand2_1 found no route within 20 deterministic seconds under that model. A fourth try kept the first routing and then routed one rail of each pair again, alone, with every other net fixed, to the other rail's exact segment counts in each class (li1 in the open, under the VPWR rail, over poly, over diffusion, met1, mcons), as a tree with stubs allowed. On ovr_dxor2_1 three of five pairs matched within 2 deterministic seconds each, and the bench then measured Y 1.2%, B 5.8%, n1 5.1%, n2 9.4% and A 12.5%. On ovr_dand2_1 none of six pairs matched. None of the four is in the synthesiser.

Note that the pairs bench also counts the series nodes between stacked nfets (s1_t and s1_f, for example), which carry about 35 aF each, so that 2% of them is about 0.7 aF. With every try above, one of them came out between 4% and 27% apart. Keeping every wire off the series nodes still left them 3% to 10% apart, through the poly and met1 around them, and it made the other pairs worse (up to 34%). The nfets of ovr_dxor2_1 are 0.42 um wide, because two contact rows leave room for one licon.
