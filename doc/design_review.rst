Design review
=============

The plan of Ovrail went through one review round that looked for failures in
ordinary operation (O), at limits, errors and mode changes (L), and against the
time budgets (B). Two probes on the build machine, one placing ovr_dh cells with
OpenROAD and one timing the sign-off with kit cells as stand-ins, added R13 and
R14. The first table lists every finding with its fix and the test or run that
covers it. A part that has not been built yet has no test yet, and its row says
so. Each later part adds the tests for the findings it touches.

Findings
--------

The parts built so far are the device PCells with their acceptance grid, the
cell template with ovr_tap_2h, the point-symmetric ovr_dxor2_1 and
ovr_dand2_1 with their synthesiser and the pairs bench, and the routed block
blocks/tour with its floorplan, PDN script and tap script. R15 to R21 come
from the second round below, which changed the template to point-symmetric
cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1 (O1, L3)
     - Over all 16 plaintexts HW(p xor g) is affine in the plaintext bits, so
       the correct key ties with its complement by \|rho\| and the ranking
       follows the signs of four per-bit leakage coefficients. A kit xor2_1
       that leaks less at output 1 ranks the correct key last.
     - high
     - The key-rank gate uses HW(S(p xor g)) ranked by \|rho\|. The
       reference's XOR-output model is reported beside it, with the
       complement tie stated.
     - Not built yet (unit tests with synthetic traces of both leakage signs
       and the complement case).
   * - R2 (O2, B2)
     - The stage estimates filled the 60 minutes of CI without the leakage
       study, and 32 block transients would take about an hour on 2 cores.
     - high
     - Stopped-clock states come from a logic simulation of the routed
       netlist, are set by .nodeset and solved as DC operating points with the
       models loaded once per deck. One transient cross-checks the method.
     - Not built yet. The CI log prints each stage's time, and the README
       table will carry the measured figures.
   * - R3 (O3a)
     - ovr_ddff_1 stores one rail in each branch. With D = (1, 1) at CKD rise
       both branches store 1 and the next evaluation gives Q = (1, 1), which a
       one-bit model cannot show.
     - high
     - Verilog and Liberty hold one state bit per branch, and the order bench
       tests the TEL behaviour.
     - cells/ovr_ddff_1.v holds S_T and S_F. The logic check of ``signoff
       run`` drove the extracted ovr_ddff_1 against that model for 225 steps
       at each corner, and both outputs agreed. order_ovr_ddff_1 captures
       (1, 1) twice and prints the next evaluation: Q = (1, 1) at both
       corners. The Liberty files hold two ff groups, IQ_T cleared and IQ_F
       preset while RESET_B is low, and the liberty and arcs checks of
       ``signoff run`` passed on them at both corners (2026-12-20).
   * - R4 (O3b, L5)
     - D to Y_F of ovr_conv_1 is negative unate, and D was transparent from CK
       rise to CKD rise. A D that moves during evaluation can make a downstream
       flip-flop store (1, 1).
     - high
     - Unateness follows each function, and ovr_conv_1 latches D while CK is
       low, so D needs only setup and hold around CK rise.
     - ovr_conv_1 is drawn with a latch that is open while CK is low, and the
       logic check of ``signoff run`` holds its transistors to that model.
       Its Liberty has setup and hold of D against CK rise and positive-unate
       arcs from CK and CKD, and passes the liberty and arcs checks at both
       corners. order_ovr_conv_1 moves D 300 ps after CK rises in half of its
       vectors and decodes every one (also
       test_converter_decodes_every_vector_at_tt in tests/test_order.py).
   * - R5 (O4, B3)
     - In ovr_dand2_1, A_T crosses under the VPWR met1 rail and A_F does not.
       Equal length, layers and vias still leave A_F about 8 to 10% short in
       capacitance.
     - high
     - Superseded by R15 and R16: the false branch is the point image of the
       true branch, and the router keeps every net the image of its mapped
       net, so both rails of a pair have the same classes by construction.
     - spec row pairs_ovr_dand2_1 in ``signoff run signoff/ovrail.toml``
       (1.652% on 2026-12-20, series node s2a; A 0.001%), and the fault
       symmetry_dropped, which must fail that row (52.7% with the image
       constraints removed).
   * - R6 (O5)
     - The flow buffers the ports of the TEL slice with kit cells, whose
       leakage depends on the data (buf_2 leaks 2.27 nW with A high and
       5.60 nW with A low).
     - medium
     - DONT_BUFFER_PORTS = 1, TEL data nets dont_touch, and no kit cell on a
       TEL data net.
     - For the TEL slice not built yet. The flow of blocks/tour already stops
       when a signal net reaches a kit cell.
   * - R7 (L1)
     - Inside areaid.standardc Magic extracts a 0.36 um nfet as
       sky130_fd_pr__special_nfet_01v8, and nfet_01v8 has no model bin below
       0.42 um, so LVS and ngspice both fail on such a device.
     - high
     - The fingered FET PCell writes special_nfet_01v8 for 0.36 to 0.415 um
       inside the standard-cell marker and rejects anything smaller, or below
       0.42 um outside it. Library cells use nfets of 0.42 um or more.
     - Rejection of W = 0.35 um inside the marker and 0.41 um outside:
       test_fet_narrow_width_rejected in tests/test_pcells.py, with the
       accepted limits in test_fet_width_limit_accepted. The grid points
       nfet_sc_w0p36_l0p15_nf1 and nfet_sc_w0p36_l0p15_nf2 (special_nfet_01v8)
       and the 0.42 um points in signoff/pcells.toml pass DRC and LVS in
       ``signoff run signoff/pcells.toml``.
   * - R8 (L2)
     - A fault patch in a schematic never reaches the layout or the extracted
       netlist, so LVS fails on the size instead of the intended check.
     - high
     - Every [[fault]] has a build step that regenerates the cell it touches,
       and the generator places counterparts of unequal size.
     - The faults check of ``signoff run signoff/ovrail.toml``: the entry
       symmetry_dropped rebuilds ovr_dand2_1 with the patched router and is
       caught by spec:pairs_ovr_dand2_1. The entries ddff_branch_resized_ck0
       and ddff_branch_resized_ck1 rebuild ovr_ddff_1 with MPHI_f drawn
       0.42 um wide, and are caught by spec:leak_ovr_ddff_1_spread_ck0
       (4.03% at tt) and _ck1 (4.33% at tt) in ``signoff run`` on 2026-12-20,
       after the master's input nfets and feedback pfets were resized.
   * - R9 (L4)
     - The kit's Liberty leakage differs from its own netlist by factors of 3
       to 6, so it cannot serve as the second calculation of the leakage
       bench.
     - medium
     - One state of one kit cell is compared with the sum of single-device
       currents (two off pfet_01v8_hvt of about 2.25 pA each for and2_1 at
       A = B = 1).
     - test_kit_state_agrees_with_off_devices in tests/test_leak.py: the
       bench gives 4.6162 pA for and2_1 at A = B = 1 at tt, and the two off
       pfets and the off output nfet, each simulated alone, give 2.2514 +
       2.2511 + 0.1139 = 4.6163 pA (limit 20%).
   * - R22 (measurement)
     - The default gmin of 1e-12 S adds about 1.8 pA a junction, so a
       stopped-clock state of and2_1 read 4.6 pA where 0.028 pA flows.
     - high
     - The leakage bench solves its operating points at 1e-18 S and again at
       1e-21 S, and fails when a current moves by more than 0.1%.
     - test_conductance_check_at_its_limit in tests/test_leak.py (0.11%
       fails, 0.09% passes), and the check inside every leak_CELL run of
       ``signoff run``.
   * - R23 (measurement)
     - Most of the static current of an off pfet_01v8_hvt flows into the
       n-well (VPB), not into VPWR.
     - high
     - The leakage bench sums the currents into VPWR and VPB.
     - The second calculation of R9 counts both, and leak_ovr_dand2_1 and
       leak_ovr_dxor2_1 in ``signoff run``. At tt the ovr_dand2_1 states
       draw about 8.8 pA with CK low and 17.6 pA with CK high, almost all of
       it into VPB.
   * - R10 (B1)
     - One ngspice process per characterisation point would start about 3,100
       processes at about 10 s of CPU each.
     - high
     - One ngspice process per cell and corner for the tables, with every
       point inside .control, and one short process before it that finds the
       slowest side state of each arc.
     - The characterise stage of ``make`` (ovrail.char), whose time the CI
       log prints. Sequential arcs and constraint searches come with the
       sequential cells.
   * - R11 (B4)
     - A doubled nfet for the resize fault does not fit the 0.73 um nfet band
       of a half row, so the fault would not build and would count as no
       catch.
     - medium
     - The patch resizes one named slave or output-stage device in place,
       where its off current dominates one stored state.
     - test_resized_flip_flop_builds in tests/test_faults.py builds the
       patched cell and finds the one stepped diffusion. The hand calculation
       in tests/faults/ddff_branch_resized.patch, from one off pfet of 0.42 um
       against 0.79 um simulated alone, expects spreads of about 4.1% (CK low)
       and 4.4% (CK high) at tt, and the faults check of ``signoff run``
       measured 4.03% and 4.33% there (2026-12-20). At ss it measured 0.61%
       and 0.60%, below the 1% bar, so the catch rests on tt.
   * - R12 (B5)
     - A floorplan of ovr_dh rows only leaves n-well gaps below 1.27 um
       between cells, and the flow's fill, CTS and port buffering need
       unithd sites.
     - medium
     - The floorplan uses ``-site unithd -additional_sites ovr_dh``, and hd
       fill cells fill the gaps.
     - The routed block's DRC in ``signoff run`` (blocks/tour).
   * - R13 (probe)
     - With ovr_dh rows present, pdngen draws VPWR followpins on VGND
       boundaries and reports nothing, and detailed routing does not flag it.
     - not rated
     - The project's PDN script removes the ovr_dh rows before pdngen,
       recreates them afterwards and checks the rails.
     - The rail check in the flow log of blocks/tour, the routed block's LVS
       in ``signoff run``, and tests/test_tour_checks.py, whose R13 scenario
       runs pdngen with the ovr_dh rows present and must fail the check.
   * - R14 (probe)
     - tapcell at 14 um with the library's own tap leaves an n-well 27.8 um from
       a tap, because each ovr_dh row holds one n-well.
     - not rated
     - The project's tap script places ovr_tap_2h so that every cell lies
       within 14 um of a tap on both wells.
     - The distance check of the tap script with its cases in
       tests/test_tour_checks.py, and the row-cells-between-taps rule of the
       routed block's DRC in ``signoff run``.

   * - R15 (prototype)
     - A vertical li1 segment that crosses the VPWR rail is its own mirror
       image about y = 2.72 um, so under a pure reflection a rail that crosses
       cannot have a twin that is its image.
     - high
     - The false branch is the point image of the true branch, and every
       routing variable of a net at a point equals that of its mapped net at
       the image point.
     - test_false_branch_is_point_image in tests/test_synth.py, and
       test_every_shape_has_its_image and test_pin_labels_are_images in
       tests/test_image.py, which read each built GDS. pairs_ovr_dxor2_1 and
       pairs_ovr_dand2_1 in ``signoff run``.
   * - R16 (prototype, review)
     - A pair that the map keeps in place cannot be matched, because one rail
       must cross at the centre and the other loop around it (117.5%, and
       44.8% after balancing class counts).
     - high
     - Every map swaps every input pair, and each branch holds a tied NAND3
       stage for each minterm of either rail. Each tied pad carries a stub
       towards both supplies in both branches, and only the closing segment
       differs.
     - spec rows pairs_ovr_dxor2_1 (1.671%) and pairs_ovr_dand2_1 (1.652%),
       series nodes included, in ``signoff run`` on 2026-12-20.
       test_only_differing_ties_are_exceptions in tests/test_image.py.
   * - R17 (review)
     - The inverter that makes D' in ovr_conv_1 has no twin, so its leakage
       depends on D by about 16%.
     - high
     - A second inverter makes D'' from D', and the branches take D'' and D'.
     - leak_ovr_conv_1 in ``signoff run`` at both corners and clock levels:
       at tt the spread is 0.0045% with CK low and 0.0045% with CK high,
       against 17.6% and 73.4% for dlxtn_1 (2026-12-20).
   * - R18 (review)
     - The synthesiser refuses a false branch that is not the mapped true
       branch, so the resize fault of ovr_ddff_1 would never build.
     - high
     - The patch also lets the symmetry check pass unequal sizes, and two
       entries target the ck0 and ck1 rows.
     - test_resized_flip_flop_is_refused_by_name in tests/test_symmetry.py
       applies the patch's schematic to the unpatched synthesiser, which
       names MPHI_f. The faults check runs both entries.
   * - R19 (review)
     - With ties that differ, the map is not a property of the rail
       functions, so a z3 proof of Y_F = Y_T(map(x)) fails on ovr_dand2_1.
     - high
     - The synthesiser checks the map on the schematic, device for device,
       and z3 keeps the monotonic, complementary and complete proofs.
     - test_unmatched_branch_names_device (a device on the wrong rail, a
       wider device, a tie that becomes a signal, a missing device) and
       test_bad_map_rejected in tests/test_symmetry.py. The proofs run in
       ``make``.
   * - R20 (review)
     - li1 in the end columns of an ovr cell at the VPWR rail lies within
       li.3 of the li1 rail of a kit fill or decap cell beside it.
     - medium
     - No li1 in columns 0 and W - 1 of rows 7 and 8, and library.abuts
       names sky130_fd_sc_hd__fill_1 and sky130_fd_sc_hd__decap_3.
     - The abutment check of ``signoff run``, which places both kit cells
       beside every ovr cell (45 junctions in 11 rows on 2026-12-20).
   * - R21 (review)
     - The width search stopped at the first width that ran out of its limit.
     - medium
     - A width that is infeasible or runs out of its limit is logged with its
       status and skipped, up to four sites past the narrowest.
     - test_unknown_width_is_skipped and test_every_width_failing_is_an_error
       in tests/test_synth.py.

   * - R24 (robustness)
     - Characters outside ASCII and bytes that are not UTF-8 made the
       rail-function prover crash with a traceback, and a model with no rail
       pairs, or with no inputs, passed with exit 0.
     - medium
     - A model that is not ASCII is refused with its line, column and
       character. A model with no rail pairs, with no input or output pair,
       or whose output rails depend on no input rail fails. A run goes on to
       the next model and fails at the end.
     - test_text_outside_ascii_rejected, test_nothing_to_prove_fails,
       test_unreadable_model_rejected[proof_no_outputs] and
       test_unreadable_first_model_does_not_stop_the_run in
       tests/test_proofs.py.
   * - R25 (robustness)
     - The tour flow left one hd row of an odd row count untapped, had no
       room for the fixed met4 strap pitch in a core narrower than about
       29 um, and failed detailed placement at 62% utilisation.
     - medium
     - The flow counts the rows and taps a leftover hd row with the kit's tap
       or refuses the floorplan by name, splits the core into strap spans
       that fit, and sets the placement density from the utilisation.
     - tests/test_tour_floorplan.py runs a second floorplan (21 hd rows, a
       25.3 um core, utilisation 58% against 51% for the default one)
       through routing with the rail and tap checks, and tests/test_tour_checks.py holds the row, tap and
       strap cases. The failure at about 62% came from the tap columns, not
       the density: test_tap_gaps_hold_the_widest_cell is a listed miss.
   * - R26 (measurement)
     - The gap between the two rails of a pair shrinks through each gate
       (200 ps in, 143 to 195 ps out at tt), so logic depth is limited by the
       gap as well as by teval.
     - medium
     - The order bench reports min_gap_ps beside its errors.
     - order_ovr_dand2_1 and order_ovr_dxor2_1 in ``signoff run``, with
       teval of 600 ps at the input (min_gap_ps 260.7 and 248.1 at tt, 236.6
       and 208.6 at ss). The TEL slice's order check is not built yet.
   * - R30 (review)
     - The 2-core budget does not close by splitting work. The flip-flop's
       characterisation took 40 CPU-minutes against 20 for the whole stage on
       2 cores, the unit tests built the library and the patched flip-flop
       again, and each of the flip-flop's two fault entries rebuilt it. A
       clean clone of d1cf5ad pinned to 2 cores was stopped by CI's limit
       after 3,534 s.
     - high
     - The unit tests read build/ and synthesise small circuits of their
       own, and ovr_dand2_1 once to show a byte-identical rebuild. The build
       keeps views and CP-SAT answers in build/cache under the hash of their
       inputs, so the second resized-branch entry copies the first one's
       views and the first takes the clean flip-flop's answers. A complete
       greedy route is checked by the solver and taken as it is. The
       characterisation runs each cell and corner as decks of about equal
       work, stops each search after 12 steps and ends a one-edge run after
       its window. A LEF
       pin of a net with met1 is the met1 over one mcon, which cut OpenROAD's
       pin access in the tour block from 2 min 31 s to 8 s.
     - ``.ci/run`` on a clean clone of 8006355 pinned to 2 cores passed in
       1,282 s: build cells 293 s, characterisation 559 s beside the unit
       tests (173 s), place and route 19 s, library sign-off with its five
       faults 349 s, PCell sign-off 14 s. test_library_synthesis_is_refused
       in tests/test_synth.py and tests/test_build_cache.py. ovr_ddff_1 and
       ovr_conv_1 still build in more than their deterministic limits plus
       one minute, listed in signoff/pending as ci:build_cells.
   * - R34 (measurement)
     - ovr_ddff_1's setup and hold held only for CKD high 1 ns, 0.12 ns edges
       and one stored bit.
     - high
     - Least CKD high width stated per slew, setup and hold tables of 3 by 3
       under worst conditions.
     - constraints_ovr_ddff_1 in ``signoff run``.

R13 and R14 came from probes and were given no severity.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan found three more cases. The flip-flop's and the
converter's cases are built and simulated. The third is planned, not built,
and listed in signoff/pending until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Failing case
     - Planned fix
     - Status
   * - A state register in a feedback loop built from ovr_dmux2_1 and
       ovr_ddff_1 can power up holding (0, 0) in both branches. Every gate
       uses complete minterms and no cell has a reset, so the loop never
       leaves that state.
     - An asynchronous reset on ovr_ddff_1 forces S_T = 0 and S_F = 1. Both
       branches get set and reset devices so that they stay identical, and
       the unused ones are tied off.
     - Built. order_ovr_ddff_1 starts with RESET_B low, so its first
       evaluation must decode 0, and pulses RESET_B low over a stored 1 at
       both clock levels. The logic check drives RESET_B with every other
       input.
   * - With CK stopped high, an ovr_conv_1 whose D differs from the latched
       bit leaks differently from one where D matches. Both branches differ
       in the same way, so the branch swap doubles the difference instead of
       cancelling it.
     - A gated latch NAND2(D, CK'), NAND2(D', CK') drives cross-coupled
       NAND2 gates, with a balanced inverter for D. leak_ovr_conv_1 covers all
       four (D, S) states at CK = 1.
     - Built. test_converter_covers_every_data_and_latched_bit_at_ck_high in
       tests/test_leak.py, and leak_ovr_conv_1 in ``signoff run``, whose
       four states at CK high lie within 0.0045% of each other at tt.
   * - Default static timing checks setup against the next clock edge, so a
       TEL path longer than teval passes STA.
     - In the block SDC, paths launched by CK get a setup multicycle of 0,
       and paths launched by CKD keep the same-edge hold check. CI fails on
       negative routed slack at either corner.
     - Not built yet, listed in signoff/pending. The tour block has no
       sequential cells.
