Ovrail user guide
=================

Ovrail is a library of dual-rail cells for time-enclosed logic (TEL) on the
SKY130 PDK (sky130A). The circuit style is the standard-cell delay-based
precharge logic of "SC-DDPL as a Countermeasure against Static Power
Side-Channel Attacks" (section 3). Every bit travels on a rail pair named X_T
and X_F, and the value is the order in which the two rails rise.

.. list-table::
   :header-rows: 1

   * - Phase
     - CK
     - CKD
     - Every rail pair
   * - precharge
     - 0
     - 0
     - (0, 0)
   * - evaluation
     - 1
     - 0
     - X_T rises first for 1, X_F rises first for 0
   * - post-charge
     - 1
     - 1
     - (1, 1)
   * - discharge
     - 0
     - 1
     - (1, 1), falling to (0, 0) after CKD falls

CKD is CK delayed by the evaluation window. When the clock is stopped at either
level, every combinational gate rests in precharge or post-charge whatever the
data, so its leakage does not depend on the data. Inversion needs no cell,
because you invert a pair by swapping its rails.

Cell template
-------------

Every cell is two sky130_fd_sc_hd rows high. The true branch is drawn in the
top row, and the false branch in the bottom row is its point image about the
cell centre (mirrored about y = 2.72 um and about x = W/2), with every net
renamed by the cell's net map. Each rail pair therefore has congruent rails
with congruent surroundings.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - height
     - 5.44 um
   * - site
     - ovr_dh, 0.46 x 5.44 um, CLASS CORE, SYMMETRY X Y
   * - width
     - a multiple of 0.46 um
   * - VGND
     - met1, 0.48 um wide, centred on y = 0 and y = 5.44 um
   * - VPWR
     - met1, 0.48 um wide, centred on y = 2.72 um
   * - n-well
     - one well from y = 1.305 to 4.135 um, extended 0.19 um past each side
       of the cell so that it merges with its neighbours
   * - bodies
     - VPB (n-well) and VNB (substrate) are ports, and the cells are tapless
   * - devices
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, W of 0.42 um
       or more
   * - marker
     - areaid.standardc over the whole cell
   * - pins
     - labels on li1, on the hd li1 tracks (x = 0.23 + 0.46 k, y = 0.17 +
       0.34 j); in the LEF, the met1 over one mcon of the net, or all of its
       li1 where the net has no met1

Devices stay at 0.42 um or more because Magic extracts a narrower nfet inside
areaid.standardc as sky130_fd_pr__special_nfet_01v8, for which the nfet_01v8
model has no bin.

A LEF pin of a net that has met1 holds only the met1 over the mcon nearest the
pin label, which sits on a crossing of the hd met1 and met2 tracks with room for
a via1, and the rest of the net is OBS. With every shape of the net in the pin,
OpenROAD's pin access took 2 min 31 s of the tour block's routing on 2 cores,
and with the compact pin it takes 8 s (2026-12-21). A net without met1, such as
Y_T and Y_F, keeps all of its li1 in the pin. The supply pins keep all of their
metal.

Cells
-----

The library contains four cells so far. The logic cells have the supply ports
VPWR and VGND and the body ports VPB and VNB. The tap has VPWR and VGND only,
and ties the bodies to them inside the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Nearest kit cell
   * - ovr_dxor2_1
     - Y = A xor B on rail pairs
     - sky130_fd_sc_hd__xor2_1
   * - ovr_dand2_1
     - Y = A and B on rail pairs
     - sky130_fd_sc_hd__and2_1
   * - ovr_conv_1
     - S = D latched while CK = 0; Y_T = CKD + CK S, Y_F = CKD + CK S'
     - sky130_fd_sc_hd__dlxtn_1
   * - ovr_ddff_1
     - S_T = D_T and S_F = D_F at CKD rise; Q_T = CKD + CK S_T,
       Q_F = CKD + CK S_F; RESET_B low sets (S_T, S_F) = (0, 1)
     - sky130_fd_sc_hd__dfrtp_1
   * - ovr_tap_2h
     - ties VPB to VPWR and VNB to VGND in both rows
     - sky130_fd_sc_hd__tapvpwrvgnd_1

Every input pair is swapped between the branches, so each branch holds one
first-level stage for every minterm of its own rail and for the image of every
minterm of the other rail. Every first-level stage is a NAND3 of two input
rails and a tie. A stage that is not a minterm of its branch's rail is
disabled by a VGND tie on its third input, which holds its output high, and
an enabled stage has a VPWR tie. The output stage is a NAND of the stage
outputs. The nfets are 0.42 um and the pfets 0.79 um wide.

.. list-table::
   :header-rows: 1

   * - Cell
     - True branch
     - False branch
     - Devices
     - Ties that differ
   * - ovr_dand2_1
     - NAND3 of NAND3(A_T, B_T, VPWR), NAND3(A_T, B_F, VGND) and
       NAND3(A_F, B_T, VGND)
     - NAND3 of NAND3(A_F, B_F, VPWR), NAND3(A_F, B_T, VPWR) and
       NAND3(A_T, B_F, VPWR)
     - 48
     - 2
   * - ovr_dxor2_1
     - NAND4 of NAND3(A_T, B_F, VPWR), NAND3(A_F, B_T, VPWR),
       NAND3(A_T, B_T, VGND) and NAND3(A_F, B_F, VGND)
     - NAND4 of the same stages with every pair swapped and the ties
       exchanged
     - 64
     - 4

No output rail rises before both input pairs have evaluated, but the delay of
each rail depends on the data, and the Liberty files give each rail's arcs. At
tt_025C_1v80, 0.12 ns and 4.5 fF the rising delays of ovr_dand2_1 run from
228.7 ps (A_T to Y_T) to 291.8 ps (B_F to Y_F), and those of ovr_dxor2_1 from
232.0 ps (A_T to Y_T) to 302.9 ps (B_T to Y_F). Each tied gate shares its column with the
other tied device of its stage. The tie is drawn as a stub over that column
towards both supplies in both branches, and only the segment that joins the
stub to its supply differs, so the ties are the only geometry outside the
point image.

The schematic names the net map of its branches in a ``*.SYMMETRY`` line,
one NET:IMAGE pair for each signal port pair::

   *.SYMMETRY A_T:A_F B_T:B_F Y_T:Y_F

Internal nets and devices pair by their _t and _f suffixes, and the supplies
map to themselves. The synthesiser refuses a cell whose false branch is not
the mapped true branch, device for device and size for size, and the error
names the device. A gate tied to VPWR in one branch and to VGND in the other
is the only difference allowed. doc/synthesis.md describes the placement and
routing, with the figures of the last build and the capacitance of every rail
pair.

ovr_conv_1 brings single-rail data into the TEL domain. One inverter makes
D' and a second inverter of the same size makes D'' from D', and the true
branch takes D'' (d_t) while the false branch takes D' (d_f), so that either
value of D leaves one off pfet and one off nfet in the input stage. Each branch
has its own CK and CKD inverters, a gated NAND2 that is open while CK is low,
one NAND2 of the cross-coupled pair that holds S (s_t) and S' (s_f), and the
output stage NAND2(CKD', NAND2(CK, S)). With the clock stopped, the two
branches hold complementary values, so the supply current does not depend on
the stored bit or on D. The two input inverters are images of each other but
for their gates, which the schematic declares in a ``*.ASYMMETRIC MPI MNI``
line, and D, d_t and d_f are routed without the image constraint. The cell
has 44 devices.

ovr_ddff_1 holds the sampled value twice, once in each branch. Each branch is a
static master-slave flip-flop on CKD that stores one rail: a clocked inverter
(open while CKD is low) into the master's storage gate, a clocked inverter
back, and the same again for the slave, which is open while CKD is high. The
output stage is that of the converter, so Q is in TEL whatever is stored. With
D = (1, 1) at CKD rise both branches store 1, and the next evaluation gives
Q = (1, 1), as the model of one state bit a branch says. RESET_B, active low,
leaves the code for 0 in master and slave. You must hold RESET_B low while the
supply rises and until the clock runs. Each branch is a flip-flop of its own,
so a cell can power up holding (1, 1) or (0, 0), and no gate turns either code
into a valid one. In a feedback loop with RESET_B tied high, a register that
powers up with such a code stays invalid in every cycle after power-up. The true branch's storage gates are
NOR-like, cut from VPWR and pulled low by reset (RESET_B inverted in the
branch), and the false branch's are NAND-like, cut from VGND and pulled high by
RESET_B. Each storage gate holds both a series and a parallel device of each
kind, and those that its branch does not use are tied on or off, so either
stored value leaves one off nfet and one off pfet on every storage node. The
false branch also inverts RESET_B, into reset_image, which drives nothing, so
that the branches stay images of each other. The cell has 80 devices.

.. list-table:: ovr_ddff_1 ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D_T, D_F
     - input
     - rail pair D, stored at CKD rise
   * - CK, CKD
     - input
     - clock and delayed clock, as for ovr_conv_1
   * - RESET_B
     - input
     - single-rail asynchronous reset, active low
   * - Q_T, Q_F
     - output
     - rail pair Q
   * - VPWR, VGND, VPB, VNB
     - supply and body
     - as for the gates

.. list-table:: ovr_conv_1 ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - single-rail data, latched while CK is low
   * - CK
     - input
     - clock, evaluation while high
   * - CKD
     - input
     - CK delayed by the evaluation window
   * - Y_T, Y_F
     - output
     - rail pair Y
   * - VPWR, VGND, VPB, VNB
     - supply and body
     - as for the gates

Every rail of both gates is proved positive-monotonic, complementary for every
valid code and complete by ``python -m ovrail.proofs``, which reads the Verilog
models with z3.

.. list-table:: Area from the lvs check of ``signoff run signoff/ovrail.toml``
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
   * - ovr_dxor2_1
     - 39
     - 97.59
   * - ovr_dand2_1
     - 29
     - 72.57
   * - ovr_conv_1
     - 31
     - 77.57
   * - ovr_ddff_1
     - 51
     - 127.62
   * - ovr_tap_2h
     - 1
     - 2.50

.. list-table:: ovr_dxor2_1 ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A_T, A_F
     - input
     - rail pair A
   * - B_T, B_F
     - input
     - rail pair B
   * - Y_T, Y_F
     - output
     - rail pair Y
   * - VPWR
     - supply
     - power
   * - VGND
     - ground
     - ground
   * - VPB
     - body
     - n-well, tied to VPWR by ovr_tap_2h
   * - VNB
     - body
     - substrate, tied to VGND by ovr_tap_2h

.. list-table:: ovr_tap_2h ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VPWR
     - supply
     - power, also tied to the n-well in both rows
   * - VGND
     - ground
     - ground, also tied to the substrate in both rows

Timing views
------------

The Liberty files lib/ovrail__tt_025C_1v80.lib and lib/ovrail__ss_100C_1v60.lib
are written by ``python -m ovrail.char`` from the netlists that
``signoff extract`` writes, with the kit's models at each corner of the
specification. ``make`` rebuilds them into build/lib, and the sign-off
compares the committed files with the rebuilt ones. Every delay and
transition table is 5 by 5, with the kit's thresholds (delay at 50%,
transition from 20% to 80%) and a ramp input. The library is characterised at
25 C and 100 C only, and ss_100C_1v60 does not bound the delays below 25 C: at
1.6 V and -40 C the cells are slower than at ss_100C_1v60.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - input transition (ns)
     - 0.01, 0.04, 0.12, 0.35, 1.0
   * - output load (pF)
     - 0.0005, 0.0015, 0.0045, 0.0135, 0.04

Each output rail has a positive-unate arc from every input rail that can
switch it. The side inputs of an arc are set to the state with the longest
delay at the middle of the table (0.12 ns and 4.5 fF), found for the rising
and the falling edge apart. Each arc also carries the energy of each edge, taken
from VPWR and VPB, less leakage and the charge of every output load that rises
with it. The input pins have their capacitance (charge over swing) and the
energy drawn when they switch no output. Leakage is given for each of the 16
input states, from a DC operating point with gmin at 1e-18 S.

Each cell and corner runs in several ngspice processes: a selection deck that
finds the slowest side states (with the middle of each table, the quiet runs
and the leakage of a combinational cell), table decks of about equal work that
start once the selection is done, and the search and leakage decks of a
flip-flop, whose setup and hold decks start once the least high widths of its
clock are found. ``--jobs`` processes share them, the largest ready deck first. A
run whose side state is chosen for one edge only stops after that edge's window
and takes its standing current from the full run of the same state at the
middle of the table. The table runs and the searches use a charge tolerance of
1e-16 C and a largest time step of 10 ps plus 1 ps a femtofarad of load, and
the selection keeps 1e-17 C, because near-tied side states changed places at
1e-16 C. The whole stage took 1,034 s for the five cells on two cores
(``taskset -c 2,3 make characterise``, 2026-12-21), most of it in the setup
and hold tables of ovr_ddff_1.

doc/datasheet.md compares area, delay and energy per cycle with the nearest
sky130_fd_sc_hd cells, simulated with the same decks on their extracted
netlists at both corners. Run ``make datasheet`` to write it again.

ovr_conv_1 is described to the characteriser as a latch (IQ follows D while CK
is low) whose outputs are Y_T = CKD + CK IQ and Y_F = CKD + CK IQN. Its arcs run
from CK and CKD, with D held at the latched value, and setup and hold of D
against the rise of CK are found by bisection at the middle slew of 0.12 ns on
both pins. A setup or hold time passes when the rail of the bit that must win
rises and the other rail never moves by half its swing.

ovr_ddff_1 is described as two flip-flops clocked on CKD: IQ_T takes D_T and is
cleared while RESET_B is low, and IQ_F takes D_F and is preset while RESET_B is
low, with Q_T = CKD + CK IQ_T and Q_F = CKD + CK IQ_F. Its arcs run from CK, CKD
and RESET_B.

The master's feedback devices are weak, so a data edge close to the CKD rise
leaves the master slow to resolve, and the slave takes the new bit only if CKD
stays high long enough. Setup and hold therefore depend on the CKD high time,
on both slews and on the bit already stored. The least high width of CKD is
found by bisection at each slew of CKD, with the data well ahead of the edge,
and the Liberty file states 1.3 times that width (min_pulse_width, a table over
the slew of CKD). The sign-off requires a cell to fail 30% short of a pulse
width, so the factor must stay below 1/0.7. Setup and hold of each data rail
are tables of 3 by 3 over the slew of CKD (index_1) and of the data rail
(index_2), at 0.01, 0.12 and 1 ns, as in the kit's flip-flops. Each entry is
found by bisection under the condition that the characterisation found worst on
the extracted cell.

.. list-table:: Conditions of the setup and hold searches of ovr_ddff_1
   :header-rows: 1

   * - Search
     - CKD high
     - Stored bit
     - CK
   * - setup
     - the stated least width at the slew of CKD
     - the one that the capture overturns
     - high
   * - hold of a rising rail
     - 4 ns
     - the one that the late edge brings
     - low until CKD has fallen
   * - hold of a falling rail
     - the stated least width
     - the one that the late edge brings
     - high

The cell is then simulated at the result under each other condition, one
change at a time: the other CKD high time (the stated least width or 4 ns), the
other stored bit and the other CK level. A condition that stores the wrong bits
there gets a search of its own, over a window of 32 brackets above the result
or else over the whole range, and the table takes the latest time that passed.
The data pin holds its old bit from before the clock pulse that loads it, which
leaves the stack nodes of its branch charged. A first cycle in which both rails
rose, as in TEL, discharges them and needs less setup (see the constraint bench
below). At each point of the tables the figures therefore hold for every CKD
high time from the stated least width up, either stored bit, either CK level
and either history of the data pin. A CKD high time longer than 4 ns was not
simulated, and the tables are interpolated, not simulated, between the points
of their indices.

Because a pulse of the stated width leaves the master little time to resolve,
these setups are larger than with a long CKD high time, and a block whose CK
stays high much longer than the stated width is timed pessimistically.

Recovery and removal of RESET_B and the least low widths of CKD and RESET_B are
single points at 0.12 ns on both pins, found with CKD high for 1 ns. Each of
these runs twice, with CK high and with it low until the clock has fallen, and
the Liberty file takes the larger time. The second search tests the ends of a
window of 4 brackets (64 for a pulse width) around the first one's result and
bisects inside it, and searches the whole range again where an end test fails.
A constraint passes when both outputs show the bits that the cell must hold
once the clock has fallen again. A setup search takes 12 steps over -0.4 to
1.6 ns and a hold search 12 steps over -1.6 to 0.4 ns, a resolution of 0.49
ps. The least high width of CKD takes 12 steps over 0 to 1.6 ns, recovery and
removal 12 steps over -0.8 to 0.8 ns (0.39 ps), and a least low width 11 steps
over 0 to 0.8 ns. Each search prints its final bracket and the outcome of every
check. Inner nodes of the off stacks settle through leakage alone, so each
stored state is set by a transient that runs on for 10 ms in steps of at most
200 us and is read at its end. All 80 states agreed with steps of 10 us within
0.044%.

.. list-table:: ovr_ddff_1 constraints (ns), from the Liberty files of ``make characterise`` on 2026-12-21
   :header-rows: 1

   * - Constraint
     - tt_025C_1v80
     - ss_100C_1v60
   * - least CKD high width at CKD slews of 0.01 / 0.12 / 1 ns
     - 0.360 / 0.344 / 1.085
     - 0.594 / 0.584 / 1.314
   * - setup of a rising D_T / D_F, 0.12 ns on both pins
     - 0.309 / 0.300
     - 0.502 / 0.482
   * - setup of a rising D_T / D_F, 1 ns on both pins
     - 0.231 / 0.215
     - 0.396 / 0.366
   * - hold of a rising D_T / D_F, 0.12 ns on both pins
     - -0.121 / -0.102
     - -0.197 / -0.165
   * - hold of a rising D_T / D_F, 1 ns on both pins
     - -0.208 / -0.191
     - -0.291 / -0.259
   * - setup of a falling D_T / D_F, 0.12 ns on both pins
     - 0.374 / 0.405
     - 0.562 / 0.617
   * - recovery of RESET_B
     - 0.013
     - 0.103
   * - removal of RESET_B
     - -0.008
     - -0.016
   * - least CKD low width
     - 0.341
     - 0.512
   * - least RESET_B low width
     - 0.238
     - 0.316

The arcs check of ``signoff run`` simulates the least high width of CKD, and
not the setups, holds, recovery and removal, because no input sequence that it
allows shows them. The constraint bench below simulates the setups and holds
of the rising rails again. ``python -m ovrail.char --confirm
lib/ovrail__tt_025C_1v80.lib ovr_ddff_1`` (and the same with the slow file)
simulates every constraint of the cell again from the bits that RESET_B forces,
with the middle load and the other inputs low, and requires the cell to work 5%
past each constraint and to fail 30% short of it. A setup or hold first loads
the bit of its search and keeps CKD high for the time of its search. On
2026-12-21 it agreed on 11 of 13 constraints at tt_025C_1v80 and 12 of 13 at
ss_100C_1v60. The removal of RESET_B fails 5% past its Liberty value at both
corners, and the recovery of RESET_B at tt still works 30% short of it. These
are listed in signoff/pending.

In TEL a data rail rises only in evaluation and falls in precharge, so the
rising setup bounds the latest first rail, and the falling setup has no use in
a TEL block. The master's input nfets are 0.5 um wide and its feedback pfets
0.42 um, so that a first rail arriving 300 ps after CK rise, half the 600 ps
window of the order bench, is stored at ss_100C_1v60 with CK high for 2.4 ns,
as in that bench. The Liberty file asks for 0.502 ns of setup at 0.12 ns
slews, found with CKD high for its least width of 0.584 ns, so static timing
calls such a rail late.

The specify block of each Verilog model in cells/ is written from the
typical Liberty file by ``python -m ovrail.char --specify
lib/ovrail__tt_025C_1v80.lib CELL ...``, with the middle entry of each delay
table and each setup and hold at 0.12 ns on both pins. Run it after you commit
new Liberty files.

Arrival-order bench
-------------------

The sign-off runs ``python -m ovrail.benches.order`` on the extracted netlist of
each logic cell at both corners. One transient in one ngspice process drives
every data value at every input skew through precharge, evaluation and
post-charge, and each output pair is decoded by which rail crosses vdd/2 first.
The figure ``errors`` counts the vectors that break any rule below, and must be
0. ``min_gap_ps`` is the smallest time between the first and the second output
rail crossing vdd/2, and is recorded without a limit.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - evaluation window teval
     - 600 ps at every corner, standing for the delay of ovr_ckd_1
   * - input transition
     - 50 ps (20% to 80%)
   * - load
     - 5 fF on each output rail
   * - skew of B against A
     - -teval/2, -teval/4, 0, teval/4 and teval/2 for each of the four values
   * - CK high and CK low
     - 4 teval and 2 teval
   * - second input rail
     - teval after the first

A vector is an error when neither output rail crosses vdd/2, when the decoded
value differs from the cell's function, when both rails cross at the same time,
when an output rail is at 10% of vdd or more at the start of evaluation or at
the end of precharge, when it is at 90% of vdd or less at the end of
post-charge, or when it falls by more than 10% of vdd from its peak during
evaluation or post-charge. The undershoot that an output rail shows just before
it rises, while it is still below 10% of vdd, is not a fall.

The bench also prints the delay from A_T to Y_T (50% to 50%) on the vector in
which A arrives last and Y is 1, as a line for comparison with the Liberty
tables.

For ovr_conv_1 the bench drives a single-rail D with CK and CKD, CKD one
teval behind CK. D is set while CK is low and is decoded as the value of Y.
In half of the 8 vectors D moves again 300 ps after CK rises, as D from a
CK-clocked register would, and the outputs must ignore it. The bench prints
the delay from CK to Y_T instead. To run it by hand on one corner, use::

   signoff sim signoff/ovrail.toml order_ovr_dand2_1 --corner tt_025C_1v80

Constraint bench
----------------

The sign-off runs ``python -m ovrail.benches.constraints`` on the extracted
netlist of ovr_ddff_1 at both corners, and the row constraints_ovr_ddff_1 of
signoff/ovrail.toml requires every check to agree with the Liberty file of the
corner within 5% or 2 ps, whichever is larger. The bench simulates setup and
hold of each rising rail again in three TEL cycles: one that stores the code
that the capture must overturn, the cycle under test, and one that shows the
stored code on Q in evaluation. A check passes when Q_T and Q_F lie on the
sides of vdd/2 that the wanted code gives, just before the third CKD rise.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - setup
     - the first rail moves, the second rises after CKD as a post-charge rail
       does, CKD high for the least width of the Liberty file at the check's
       slew
   * - hold
     - the other rail rises first, the second rail moves, CKD high for 2.4 ns
       and for the least width
   * - slews
     - 0.12 ns and 1 ns (20% to 80%) on D_T, D_F, CK and CKD, compared with
       the Liberty's entry at that slew on both pins
   * - CK
     - rises 0.6 ns plus two ramps before CKD, and falls with it
   * - load
     - 4.5 fF on Q_T and Q_F
   * - search
     - 10 bisection steps over 300 ps either side of the Liberty value, a
       resolution of 0.59 ps

Each setup runs twice, after a first cycle in which both rails rise and after
one in which the moving rail stays low, and is judged by the later of the two.
The second history leaves the stack nodes of the moving rail's branch charged,
as the characterisation's loading pulse does. Each hold runs with CKD high for
2.4 ns and for the least width, and is judged by the later of the two. In
``signoff sim`` of the bench on 2026-12-21 the second history needed 29.3 ps
more setup for either rail at 1 ns slews at ss_100C_1v60, 10.0 ps at
tt_025C_1v80, and 1.1 to 3.5 ps more at 0.12 ns, and every check agreed with
the Liberty files (largest error 0.66 of its bar). The bench
prints ``misses``, the count of checks outside the bar, and
``worst_bar_share``, the largest error as a share of its bar. A search that
finds no boundary within its range is a miss.

Stopped-clock leakage bench
---------------------------

The sign-off runs ``python -m ovrail.benches.leak`` on the extracted netlist of
each logic cell at both corners. For every data value the bench evaluates the
cell once and stops the clock low (every input pair back in precharge) or high
(every pair in post-charge). It runs one transient that sets all these states
side by side, then solves their DC operating points at once, with a .nodeset
of every node from the transient's last values and gmin at 1e-18 S. The
current is the sum into VPWR and VPB, because an off pfet_01v8_hvt leaks
mostly into the n-well. The same is done for the nearest kit cell's extracted
netlist (build/extracted, written by ``make char``), whose states are its four
held input values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - spread_ck0_pct, spread_ck1_pct
     - the largest current less the smallest over the mean, in percent, at
       each stopped clock level
   * - kit_ratio_ck0, kit_ratio_ck1
     - that spread over the kit cell's spread

The bench fails, and prints no figure, when a simulation fails, when the kit
cell's spread is zero, or when a current moves by more than 0.1% as gmin is
lowered to 1e-21 S. A combinational cell leaks the same for every data value by
construction, so its spread only shows the resolution of the operating points.
doc/datasheet.md lists every state's current beside the kit cell's.

Using the cells in a block
--------------------------

The bottom half of a cell sits in an hd row of orientation N and the top half
in the FS row above it. You must create the floorplan with
``initialize_floorplan -site unithd -additional_sites ovr_dh``, so that
OpenROAD legalises the cells with their rails on the right parity and hd fill
cells can fill the gaps.

Two steps of the standard flow are replaced by the scripts in blocks/tour:

- pdngen draws VPWR followpins on VGND boundaries when ovr_dh rows exist, and
  reports nothing. The PDN script removes the ovr_dh rows before pdngen,
  recreates them afterwards and checks the rails.
- Each ovr_dh row holds one n-well, so the standard tapcell step leaves wells
  too far from a tap. The tap script places ovr_tap_2h so that every cell lies
  within 14 um of a tap on both wells, and checks the distances.

Before the taps are placed, the flow counts the rows. An hd row that lies
outside every ovr_dh row, such as the top row of a core with an odd number of
hd rows, is tapped with sky130_fd_sc_hd__tapvpwrvgnd_1 at the same column
spacing, and the floorplan is refused with a message that names the rows
when that tap cell is not available. The met4 straps split the core into
equal spans no wider than the platform's pitch of 27.14 um, and a core too
narrow for one VPWR and one VGND strap is refused. The placement density is
the utilisation plus a fifth of the free area.

.. list-table:: Settings of blocks/tour/flow.tcl
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - DIE_AREA
     - 0 0 69.0 38.08
     - die in um
   * - CORE_AREA
     - 4.6 5.44 64.4 32.64
     - core in um, a whole number of ovr_dh rows from y = 5.44 um
   * - STOP_AFTER
     - routing
     - ``placement`` stops after the placement checks and writes 3_place.odb

The tap columns of a row are placed as far apart as the 14 um limit allows
(61 sites), with one more at the row's end, so every gap but the last holds
ovr_ddff_1 (51 sites). Note that the last gap can be too narrow for any ovr
cell. A core of 76 sites leaves 13 sites there, and the tour netlist does not
fit such a floorplan (see signoff/pending).

CK and CKD must stay high for at least the least CKD high width of ovr_ddff_1
at the slew of CKD (0.584 ns at ss_100C_1v60 and 0.12 ns), because the setups
and holds of the Liberty files hold only from that width up. OpenSTA 3.1.0 does
not check this width on ovr_ddff_1, because it finds no register in the cell
(all_registers is empty and report_check_types -min_pulse_width reports
nothing), so you must check the CK and CKD high times yourself.

CK must stay low for the evaluation window plus the precharge of the deepest
path, from the CKD fall until the last rail has fallen, which the falling arcs
of the Liberty files give at the real loads. Static timing with the setup
multicycle of 0 checks the window from the CK rise to the CKD rise, never the
CK high or low time, so you must check the CK low time yourself as well. The CK
low time of 2 teval in the order bench is enough for its 5 fF loads only. With
one ovr_dand2_1 input on each rail as well, ovr_ddff_1 fails that bench's
precharge rule at ss_100C_1v60, because Q has not fallen below 10% of VDD when
CK rises again.

Cells still to come
-------------------

The other cells of the library are not built yet. Their descriptions already
carry this rule:

- A block with TEL registers constrains CK-launched paths with a setup
  multicycle of 0, so that static timing checks them against the CKD rise of
  the same cycle, and its routed slack at either corner gates CI.

Device PCells
-------------

The package ovrail draws its devices from its own PCells. A rejected parameter
raises ``ovrail.pcells.PCellError`` with a message that names the rule and the
value. Every length must lie on the 0.005 um grid.

.. list-table::
   :header-rows: 1

   * - PCell
     - Parameters
     - Rejected
   * - ``fet``
     - type (nfet_01v8, pfet_01v8_hvt), W of one finger, L, nf, inside
       areaid.standardc or not
     - nfet W below 0.36 um inside areaid.standardc and below 0.42 um
       outside (difftap.2), pfet W below 0.42 um (difftap.2), L below 0.15 um
       (poly.1a), nf below 1
   * - ``tap``
     - type (substrate or well), length
     - a length below 0.415 um, set by the tap area of psd.10b and nsd.10b
   * - ``guard_ring``
     - type (p+ ring in the substrate or n+ ring in an n-well), inner width
       and height
     - an inner size below 0.79 um, which leaves no room for one contacted
       diffusion row 0.27 um from the ring (difftap.3)
   * - ``via_stack``
     - top (met1 or met2), columns, rows, and optionally the top landing's
       width and height
     - a count below 1, and a landing that cannot enclose the array (m1.4,
       m1.5, m2.4, m2.5)

A FET is drawn with its sources joined on li1 below the diffusion, its drains
above it, its gates on a poly bar with one contact, and a body tap on its left.
An nfet of 0.36 to 0.415 um inside areaid.standardc is written as
sky130_fd_pr__special_nfet_01v8 in its netlist, as Magic extracts it and as in
the kit's own latches.

The acceptance grid in signoff/pcells.toml holds 38 points: every combination
of type, W in {0.42, 1.00}, L in {0.15, 0.50} and nf in {1, 2, 3}, the
0.36 um nfet inside the marker at nf 1 and 2, and two sizes of each type of tap,
guard ring and via stack. Each point's schematic is rendered from the
hand-written template of its kind in cells/pcells. Because the sign-off's LVS
cannot judge a cell without a device, every tap, guard ring and via stack is
drawn as the only body tie, or the drain pin, of a minimum FET, so LVS proves
that it connects. The sign-off checks each point with the kit's DRC (KLayout
and Magic) and with netgen LVS.

Building
--------

You need ``signoff``, OpenROAD, Magic, Netgen, KLayout, ngspice and Yosys on
PATH, OpenROAD-flow-scripts in ``$FLOW_HOME`` and the PDK in
``$PDK_ROOT/sky130A``. From the top of the repository, run::

   make

This installs the Python packages into .venv, builds every cell, places and
routes blocks/tour and runs ``signoff run`` on every configuration. Run
``make test`` to run the unit tests beside the characterisation, before the
same sign-off. The unit tests read the cells from build/, so run ``make
cells`` first when you call pytest on its own. They synthesise small circuits
of their own from tests/cases, and the only library cell that they build again
is ovr_dand2_1, to show that a rebuild is byte-identical.

The build keeps each cell's views in build/cache (``$OVRAIL_CACHE``) under the
hash of its schematic, every source file of the package, its settings and the
versions of Python, OR-Tools and gdstk, and every CP-SAT answer under the hash
of the model, its parameters and the solver version. A build whose inputs did
not change copies the views, and a build whose models did not change takes the
stored answers, which the solver with one worker, a fixed seed and a
deterministic limit gives again. The sign-off's fault entries share the folder,
so the second entry with one patch copies the first one's views. Use
``python -m ovrail.build --no-cache`` to synthesise regardless.

.. list-table::
   :header-rows: 1

   * - Output
     - Contents
   * - build/gds/CELL.gds
     - layout of each cell
   * - build/lef/
     - LEF abstracts of the cells and the ovr_dh site
   * - build/reports/CELL.json
     - width, solver figures and the tie closures that break the point image
   * - build/cache/
     - views and solver answers keyed by the hash of their inputs
   * - build/tour/
     - the placed and routed block and its flow logs
   * - build/signoff/NAME/
     - report.json of the last sign-off run, with each tool's script,
       command line and log

Every cell starts from its CDL schematic in cells/, and the layout generator
reads that schematic, so a layout never holds a device that the schematic
lacks. The committed abstracts are in lef/.

Reading the sign-off verdict
----------------------------

The last line of ``signoff run`` is the verdict.

.. list-table::
   :header-rows: 1

   * - Verdict
     - Exit code
     - Meaning
   * - SIGNOFF PASS
     - 0
     - every check passed or had nothing to judge
   * - SIGNOFF OPEN
     - 0
     - every failure is listed in signoff/pending
   * - SIGNOFF FAIL
     - 1
     - a check failed that is not listed
   * - SIGNOFF ERROR
     - 2
     - a configuration could not be read

Only SIGNOFF PASS is signed off. Each row of signoff/pending names an item as
NAME:CHECK or NAME:CHECK:ITEM, followed by the reason it is still open. A row
under which nothing fails any more must be removed. Add ``-v`` to see the
items that passed, and read build/signoff/NAME/report.json for the figures of
every check.
