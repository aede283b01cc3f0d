Design review findings
======================

The architecture had one design review before design work, and every finding of it was
fixed in the plan without easing a requirement. Each row names the spec row, check or
test that covers the fix, and the last column says what covers it in the tree as it
stands.

jt_tff_1, jt_vtb_1, jt_ref_1, jt_or3_1, jt_cml2cmos_1, jt_cml2cmos_out_1 and the tiled
counter jt_cnt4_1 are built, together with jt_tff_1_pair, two abutted flip-flops extracted
with wire resistance as a trial, and a routed block of the counter macro, its output cells
and their capture register. A full ``signoff run signoff/jatrace.toml`` passes lock, drc,
lvs, pex, lef, original, logic, liberty, arcs, rebuilt, abutment, routed and faults, with
Liberty of jt_tff_1, jt_vtb_1, jt_or3_1 and jt_cml2cmos_out_1 at tt, ss and ff. jt_ref_1
drives VCS, VBB and the shared mirror bias VMB, and the benches ``ref``, ``vtb``, ``tff``,
``or3``, ``cml2cmos`` and ``supply`` (``doc/supply.rst``) take their bias from it, as do the
switching benches ``vtb_tran``, ``tff_tran``, ``or3_tran``, ``cml2cmos_tran`` and
``cnt4_tran``. The counter's own rows run in ``cnt4_rate``, ``cnt4``, ``headroom``, ``vce``
and ``rails``, and ``kit`` sets sg13g2_dfrbp_1 beside jt_tff_1. Everything marked "planned"
or "not built yet" comes later.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Today
   * - 1
     - The clock transistor that is off still carries about 0.12 uA at 125 C, so the
       upper node above it rises by the clock swing and its Vce reached 1.53 to 1.60 V at
       2.2 V, over the 1.4 V BVceo.
     - serious
     - VRE raised to 0.25 V, a keep-alive resistor between the upper common nodes of each
       latch, VCC capped at 2.1 V, and the ff corner (hbt bcs, 2.1 V) locked.
     - ``vce_max`` at every corner, at 2.1 V, -40 and 125 C, counting and idle
     - Planned, with jt_cnt4_1. R4, R8 and the 2.5 kOhm emitter resistors are drawn and
       held by lvs. The keep-alive value was changed while building (row B1 below).
   * - 2
     - The converter stacked a follower, a pair and a VCS tail, so at 1.8 V and -40 C its
       steered current fell to 25 to 29 uA.
     - serious
     - An LSG steering pair at VTB levels on its own emitter resistor, fed by a VTB stage,
       which stacks one Vbe over VRE.
     - ``cml2cmos_*`` at VCC 1.8 and 2.1 V, VDD 1.08 and 1.32 V, -40 and 125 C;
       ``cnt4_vs_min`` read through P and N
     - Partly. The cml2cmos rows pass at VCC 1.8 and 2.1 V, VDD 1.08 and 1.32 V, -40
       and 125 C, except ``cml2cmos_delay`` at ss. ``cnt4_vs_min`` waits for jt_cnt4_1.
   * - 3
     - A VTB slope of 0.95 or a VCS slope of 0.9 moves the clock high level by 20 to
       40 mV over the supply range, 10 to 20 % of the switching current, while every row
       passed on an ideal fixture clock.
     - serious
     - ``vtb_tracking`` and ``ref_vcs_supply`` tightened to 0.975 to 1.025, and every
       slice's current held within 5 % from 1.8 to 2.1 V with the real reference and VTB.
     - ``cnt4_current_supply``, ``vtb_tracking``, ``ref_vcs_supply``
     - Partly. With the extracted jt_ref_1, ``vtb_tracking`` gives 0.977 to 1.000 and
       ``ref_vcs_supply`` 0.982 to 0.991 at every corner, -40 and 125 C.
       ``cnt4_current_supply`` is planned with jt_cnt4_1.
   * - 4
     - With A[i+1] taken from Q[i] each stage toggles when the previous Q rises, so the
       counter counts 0, 15, 14, 13.
     - serious
     - A[i+1] = QN[i] and AN[i+1] = Q[i], written once in the tiler and read back by a
       unit test from the tiler's netlist.
     - ``cnt4_sequence``, logic of jt_cnt4_1, tiler unit test
     - Planned, with jt_cnt4_1.
   * - 5
     - The VTB output string (about 18 kOhm into 19 fF) gives 450 to 750 ps edges, and
       after idle the first hit at 4 GHz is missed, which a periodic clock hides.
     - serious
     - A cap_cmim of about 80 fF across R3 on each output, the flip-flop's toggle row
       clocked through the real VTB, and the count rate judged on bursts after idle.
     - ``vtb_clock_amp``, ``vtb_delay``, ``tff_toggle`` through jt_vtb_1, ``cnt4_rate``
     - Partly. The ``vtb_tran`` bench measures the amplitude on bursts after idle, and the
       ``tff_tran`` bench clocks the flip-flop through the extracted jt_vtb_1. Both rows are
       still short at ss (row B5). ``cnt4_rate`` is planned with jt_cnt4_1.
   * - 6
     - A carry ripples for about 680 ps, so a per-step check at 4 GHz fails a correct
       counter and READ can capture a count in transit.
     - moderate
     - ``cnt4_sequence`` runs at 1 GHz, ``cnt4_rate`` checks settled counts after bursts,
       and READ comes at least 1 ns after the last hit.
     - ``cnt4_sequence``, ``cnt4_rate``
     - Planned, with jt_cnt4_1. Case 2 of the second review below replaces the fixed
       1 ns with a measured figure.
   * - 7
     - Magic extracts no rail resistance on cells without MOS, so a rail-drop row on its
       netlist reads about 0 whatever is drawn.
     - moderate
     - Our own rail script on the drawn rails, checked once against a hand figure, with a
       test that removes the Metal5 rail and must fail. Metal5 rails widened to 2 um.
     - ``rails_drop``
     - Planned, with the rail script. The 2 um Metal5 rails are in the frame and in
       ``lef/jt_tff_1.lef``, and jt_tff_1_pair is the trial of what Magic extracts on
       them.
   * - 8
     - Neither planted fault could act: the flip-flop ties QN to D inside the cell, and a
       5 % change of R3 stays inside the old slope limits.
     - moderate
     - A flip-flop variant with exchanged master inputs in the third slice, R3 made 15 %
       larger, and one named entry for each check a fault must break.
     - the ``[[fault]]`` entries
     - Partly. ``tests/faults/vtb_r3_unequal.patch`` makes R3 15 % larger on both strings
       and is caught by ``vtb_tracking`` and by ``vtb_voh``. The counter's fault comes with
       jt_cnt4_1.
   * - 9
     - jt_tff_1 has no VCS pin, so its current follows the clock high level and fixed
       clock levels run it at 139 uA (ss with tt levels) or 60 uA (tt with ss levels).
     - moderate
     - The corner parameter ``vcs`` (1.04, 0.95, 1.10 V) is locked and used in the cell's
       ``levels``, and ``ref_vcs`` holds the reference to it within 25 mV.
     - ``ref_vcs``, the arcs check
     - Covered. The logic and arcs checks drive the clock at the corner's ``vcs`` levels,
       and ``ref_vcs`` holds the extracted jt_ref_1 within -7.7 to +0.9 mV of them.
   * - 10
     - Verilog written in place and never compared with a rebuilt copy lets a stale model
       pass.
     - moderate
     - Verilog built into ``build/verilog/`` and compared by ``[[rebuilt]]``.
     - the rebuilt check
     - Covered. ``make`` writes ``build/verilog/jt_tff_1.v`` from ``verilog/src/`` and
       the typical Liberty, and ``[[rebuilt]]`` compares it, the LEF and the three
       Liberty files with the committed copies.
   * - 11
     - The circuits draw 540 to 640 uA per slice against 0.5 mA in the plan at the time of the review.
     - moderate
     - The power row is 8 mW at every corner with 3.3 mW as a stretch row, and every
       cell's bench prints its supply current.
     - ``cnt4_power``
     - Planned, with jt_cnt4_1.
   * - 12
     - About 25 npn13G2 per slice at 5.8 um pitch already give 1826 um2 per bit before
       resistors, near the old 2000 um2 goal.
     - moderate
     - The goal is 2400 um2 per bit, and the flip-flop's floorplan was drawn first.
     - goal ``area_per_bit_um2``
     - Planned, with jt_cnt4_1. jt_tff_1 is 83.52 um by 11.34 um (947.12 um2) at 5.8 um
       npn13G2 pitch.
   * - 13
     - At a 1 ps step the counter transients take about 70 CPU-minutes, over the sign-off
       budget on two cores.
     - moderate
     - A 2 ps maximum step, bursts of at most 40 hits, searches of at most six steps, and
       CI step times reported for each issue.
     - the CI times in each closing note
     - Recorded per issue. The ``supply`` bench takes about 4 s for three corners.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 30 27

   * - No.
     - Case
     - Fix
     - Covered by
   * - B1
     - With the plan's compact keep-alive (rppd, 4.2 kOhm) the holding latch of jt_tff_1
       kept only 116 to 168 mV between its outputs in the ``supply`` bench, and 21 mV at ss
       in a clocked schematic run. The data input of a holding latch in a toggle
       flip-flop always opposes its state, so the keep-alive current (about 25 uA) is
       taken from the hold pair and pulls the high output down.
     - R4 and R8 are rhigh of about 24 kOhm in the same footprint. The extracted cell then
       holds 268 to 281 mV, and a clocked run at 2.1 V, hbt bcs and 125 C keeps every Vce
       at or under 1.33 V (1.46 V with no keep-alive).
     - ``supply.held_swing_mv`` (``doc/supply.rst``), ``tff_swing``, and ``vce_max``
       once jt_cnt4_1 exists.

   * - B2
     - The first floorplan ran Q and QN (and M and MN) on neighbouring Metal3 trunks across
       the whole cell. Extraction gave Q about 28 fF of wiring, 13.4 fF of it to QN, and
       clock to Q into 10 fF was 161 ps at tt against 67 ps on the schematic.
     - The clock pairs moved to the cell ends and the upper pairs of both latches to the
       loads in the middle, and nets that switch in opposite directions never share
       neighbouring trunks (unit test). Q now carries 8.7 fF, and clock to Q with an ideal clock is 91 to 93 ps.
     - ``tff_clk_q``, ``tests/test_layout.py``
   * - B3
     - ``tff_clk_q`` (at most 60 ps) is missed by the circuit itself into the bench's
       10 fF load: with an ideal clock 67 ps at tt and 84 ps at ss on the schematic and 93
       and 116 ps extracted, and 106 to 110 and 127 to 132 ps clocked through jt_vtb_1.
     - None yet. The row stays pending with its measured values. A lighter load, a
       follower or more current per latch would each change the plan's levels or power,
       so each needs a design review first.
     - ``tff_clk_q``, pending
   * - B4
     - With a fixed stand-in clock, the toggle row passed (5.5, 4.5 and 6.75 GHz), although
       the row is defined as clocked through jt_vtb_1.
     - The stand-in result was printed under its own name until jt_vtb_1 existed. The
       ``tff`` bench now clocks the flip-flop through the extracted jt_vtb_1, which gives
       4.06, 3.5 and 4.81 GHz at tt, ss and ff.
     - ``tff_toggle``, pending at ss
   * - B5
     - jt_vtb_1 with a 100 uA tail and 80 fF speed-up capacitors gave 71 to 96 mV of clock
       amplitude into an extracted jt_tff_1 at 4 GHz, the first edge after idle included,
       and the flip-flop missed an edge. The string node X must settle in a quarter period,
       and the capacitive divider onto about 33 fF of clock load must pass most of its step.
     - 210 fF capacitors kept 0.57 um clear of the Metal5 rails, and a tail of about 215 uA
       into 1.1 kOhm loads. The buffer now draws 335 to 438 uA, against the plan's
       0.6 mA per slice, and still gives 130 to 155 mV. More tail current would break the
       power budget, so the rest needs a design review.
     - ``vtb_clock_amp``, ``tff_toggle``, pending
   * - B6
     - With VCS held at the corner's vcs, the VTB and flip-flop rows fail at the ``at``
       temperatures, because the fixed level no longer sits a Vbe plus 0.25 V above ground.
       At ff and 125 C the VTB slope is 0.962.
     - The benches take VCS and VMB from the extracted jt_ref_1. ``vtb_tracking``,
       ``vtb_swing`` and ``tff_current`` now pass at every ``at`` point, and the R3 fault is
       gated on ``vtb_tracking`` as well as ``vtb_voh``. ``tff_swing`` misses by 1 mV at ss,
       125 C and 1.8 V.
     - ``vtb_tracking``, ``vtb_swing``, ``tff_swing``, ``tff_current``
   * - B7
     - The first jt_ref_1 fed VCS from a resistor, which moved VCS by about 0.1 V/V. With a
       PMOS mirror in its place the loop has a zero-current state, and a start-up transistor
       that switched off near the operating point left a second stable state near VCS =
       0.75 V at -40 C. The reference then started late on a 1 ms ramp with a jump, and
       ngspice stopped there with a NaN in the npn13G2 self-heating.
     - A start-up string of about 140 kOhm rhigh from the mirror gate to VEE, sized so that
       the net current into VCS is positive from the dead state to the operating point at
       1.8 V and -40 C. It costs about 0.008 of the VCS slope (0.982 at 125 C).
     - ``ref_settle`` on 10 ns and 1 ms ramps, ``ref_vcs_supply``, the ``ref_no_startup``
       fault
   * - B8
     - In the tiled counter the Y pin of jt_vtb_1 sits at the left edge of the cell and YN at
       the right, so every clock net Y is longer than its YN. The extracted counter has
       32.9 fF on y1 against 24.6 fF on yn1, and 49.0 fF on y2 against 41.0 fF on yn2,
       whose pair crosses jt_ref_1. The unequal load skews the differential clock of the
       later slices.
     - None in the layout, because only the buffer's pins or the order of the table can
       change it. V[1] to V[4] switch at half the hit rate or less, and the sequence bench
       counts without error at every corner with this load. The count rate is set by V0,
       whose clock pair is 66.7 and 13.9 um long.
     - ``cnt4_sequence``, ``cnt4_rate`` with the next step
   * - B9
     - With its flip-flops left free, the counter's operating point balances every latch.
       At ff the latches then resolve in the idle time before the first hit, and ngspice
       stops with "timestep too small" after a NaN in the npn13G2 self-heating of xc3.
     - The ``cnt4_tran`` bench holds Q and QN of every bit at count 15 through the operating
       point, after checking that the nets exist in the netlist. The judge still assumes
       nothing about the first count.
     - ``cnt4_sequence`` at ff, ``tests/test_cnt4_bench.py``
   * - B10
     - Our generators give PCell variants plain names (rppd, rhigh, pmos), so the GDS of
       jt_cnt4_1 and of jt_cml2cmos_out_1 both hold inner cells of the same name and other
       contents. The flow's GDS merge put them into one, which changed the counter on nine
       layers and broke the block's LVS.
     - ``python -m jatrace.build`` names every inner cell of each GDS after its top cell
       (``python/jatrace/unique_cells.py``), so every user of our GDS gets unique names and
       the block reads ``build/gds`` as it is.
     - ``routed``, ``tests/test_unique_cells.py``
   * - B11
     - The counter misses 4 GHz at every corner (3.0, 3.0 and 3.5 GHz). Each failure is the
       first burst after idle from count 15: T[0]'s first toggle after idle takes 157 ps
       against 76 ps for the next (tt, 3.5 GHz), and V[1] does not pass the short first
       half period of Q[0]. The review's 4 GHz at tt came from a burst that did not start
       with a full carry.
     - None in this step. It is the first-edge weakness of ``vtb_clock_amp`` (row B5), and
       the speed step gives V0 and T[0] the 200 uA drives.
     - ``cnt4_rate``, pending with its values
   * - B12
     - At -40 C the largest Vce in the counter is the reference's VBB transistor
       (xref_xq11), 1.34 V idle and 1.35 V counting, 50 mV under the limit. The plan's
       breakdown table does not list it.
     - None needed now. ``vce_max`` reads every npn13G2 of the counter, this one included.
     - ``vce_max``
   * - B13
     - No hit width, edge limit or power-up count was documented. 125 ps hits were lost
       after idle, and slow edges toggled T[0] twice per hit.
     - Stated in the pin tables and doc/cells.rst.
     - Documents only, no bench.

Second review
-------------

A second review of the plan worked four more cases. All four concern cells that are not
built yet, so none is covered by a run today. The rule each one needs is written in
``doc/cells.rst`` beside the cell it applies to.

.. list-table::
   :header-rows: 1
   :widths: 3 40 30 27

   * - No.
     - Case
     - Rule, in doc/cells.rst
     - Status
   * - 1
     - ``ref_settle`` passes a reference that never starts. With a start-up path too weak
       for a 1 ms ramp at -40 C, VCS stays near 0 V and VBB near VCC. That is already
       the final value, so the bench reports about 0 ns.
     - jt_ref_1: the final value is the conducting operating point at the same corner,
       supply and temperature, itself within ``ref_vcs`` and ``ref_vbb``, and never
       reaching it fails.
     - Not built yet (jt_ref_1).
   * - 2
     - READ 1 ns after the last hit can capture an unsettled count. At ss with every delay
       row at its limit, 60 + 4 x 120 + 300 = 840 ps leaves 160 ps, while the P and N
       wires (about 50 fF on 2.5 kOhm, 0.69 RC = 86 ps) and the register setup (about
       100 ps) need 190 ps. No row times a hit to the register.
     - Block: a row times a hit to the capture register input at every corner with
       extracted P and N wires, and READ's constraint is the worst result plus the
       register setup.
     - Not built yet (jt_cnt4_1 and the block).
   * - 3
     - The sense of P and N is not defined, so each converter cell can match its own
       logic view while Y = NOT A, and the register reads 15 minus the count.
     - Converter pair: A high steers the current into N, P stays at VDD and Y is high.
       The joint ``cml2cmos`` bench fails unless Y follows A.
     - Covered. The ``cml2cmos`` bench fails unless Y follows A, and ``test_inverted_output_cell_fails`` shows it.
   * - 4
     - The rail-drop row does not say where ground enters the counter. Fed from one end at
       125 C, the reference in the middle sits 42 mV above the slice at the fed end,
       about 17 % current error against a 4 % budget, while a rail script with its ground
       at the reference reports about 10 mV.
     - jt_cnt4_1 and block: the VEE feed points are fixed in the macro LEF and the block
       power plan, and the rail script uses the same points and reports the largest
       difference of either sign.
     - Not built yet (the rail script, jt_cnt4_1 and the block).

The arithmetic of case 4 holds. The rails give 0.066 Ohm/um at 125 C (0.049 Ohm/um at
25 C plus 35 %), so 700 um carry 46.2 Ohm, and 2.4 mA through all of it would drop
110.9 mV. On a line with a uniform load fed from one end, the middle sits at 3/8 of that,
0.375 x 0.066 x 2.4 x 700 = 41.6 mV, and at 0.4 % per mV that is a 16.6 % current error.
Taking the four slices as point loads at their centres, the reference sits 27.7 mV above
the nearest slice, which is still far over the 10 mV budget.

The same numbers show that the plan's own figure for a centre-fed counter is low. Each
half carries 1.2 mA over 350 um, so the far slice is 0.5 x 0.066 x 1.2 x 350 = 13.9 mV
from the reference at 125 C. The plan's "about 10 mV" is the 25 C value, and
``rails_drop`` is judged at 125 C against a 10 mV limit, so the rails as planned miss it
even when the counter is fed at the reference.

Review of the revision
----------------------

After jt_tff_1 and jt_vtb_1 were built and measured, the plan was revised. The
converter's CML side became an LSG pair driven by the next slice's VTB, VEE and VCC enter
the counter only at feed points, the area budget was set per cell, and the VTB's bias
branch moved into jt_ref_1 as the shared line VMB. The revision was reviewed in two
rounds, the second on VMB alone, with small schematic ngspice runs on the kit's models
(nothing extracted). The revised counter wiring held: with A from QN[i], the clock from
Y and the converter driven from YN and Y, the counter counts up and every converter
output follows Q[i]. No requirement was eased.

First round
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Today
   * - R1
     - VTB strings drawn in rhigh to save area lose tracking or swing. rhigh over rppd
       runs from 0.648 at ff and 125 C to 1.327 at ss and -40 C. With R3 and R4 in rhigh
       and R2 in rppd the slope is 1.034 at ff and 125 C, and with R2 in rhigh as well
       the swing moves from 230 mV to 149 and 305 mV.
     - serious
     - Every resistor of the tracking ratio and of the swing stays rppd of one width.
     - ``vtb_tracking``, ``vtb_swing`` at -40 and 125 C
     - Covered. Every resistor of the ratio in jt_vtb_1 and jt_ref_1 is rppd 0.5 um wide,
       and ``vtb_tracking`` (0.977 to 1.000) and ``vtb_swing`` (222 to 242 mV) pass.
   * - R2
     - Short rhigh strings do not match. The ratio of two 16 kOhm strings has a sigma of
       4.4 to 4.6 % in rhigh at 0.5 by 5.9 um, against 0.71 to 0.75 % in rppd as drawn,
       so only about 42 % of VTBs would land within 0.975 to 1.025. The strings cannot
       shrink, which leaves the VTB near 1012 um2 and the counter near 2740 um2 per bit.
     - serious
     - The strings stay rppd, no smaller than in the first VTB. The area comes from the
       shared bias branch (V3), and a stretch row runs the slope under mismatch with
       fixed seeds.
     - goal ``area_per_bit_um2``, the stretch mismatch row
     - Partly. The strings are as before. The stretch row gave a sigma of 0.016 over
       30 samples at tt, more than the strings alone, with three samples outside the
       limits (``doc/cells.rst``). The area goal waits for jt_cnt4_1.
   * - R3
     - The VTB tails of about 215 uA draw about 0.83 uA of base current each at ss and
       125 C (beta about 260), 4.5 uA with the OR/NOR. Through a diode and 2.5 kOhm
       (2.84 to 3.2 kOhm of output resistance) VCS drops by 12.8 to 14.3 mV, against a
       10 mV limit.
     - serious
     - VCS is buffered or driven from a branch of lower output resistance, and the load
       of ``ref_vcs_load`` is the base current of the built VTB at each corner.
     - ``ref_vcs_load``, ref bench (jt_ref_1)
     - Built with jt_ref_1. Figures in ``doc/cells.rst``.
   * - R4
     - Two benches did not fit in CI. At a 2 ps step the 1 ms ramp of ``ref_settle`` is
       about 5 x 10^8 time points, some 21 hours per run. signoff runs every ``at``
       combination at every corner, so the counter needs about 73 transients rather
       than 50, and the two-core step table came to exactly 60 minutes.
     - serious
     - The start-up bench steps at a thousandth of the ramp while it rises and at 0.2 ns
       in the settling window. The lowest-supply search uses 16-hit bursts and three
       steps from a bracket seeded by equation (2). The two-core plan is 50 minutes.
     - ``ref_settle``, ref bench (jt_ref_1), ``cnt4_vs_min``, the CI times in each
       closing note
     - Start-up bench built with jt_ref_1, figures in ``doc/cells.rst``. The
       lowest-supply search is not built yet (jt_cnt4_1).
   * - R5
     - At ff the built cells already come to 7.24 mW before the reference.
     - moderate
     - The power table is redone with the shared VTB branch, which gives 6.5 mW before
       the reference.
     - ``cnt4_power``
     - Not built yet (jt_cnt4_1).
   * - R6
     - The headroom table asked the converter for VDD of at least VCS - 0.1 V plus the
       load drop (1.25 V at -40 C), above the 1.08 V at which its rows run. The text's
       VCS - 0.4 V gives 0.95 V.
     - moderate
     - The table now reads VCS - 0.4 V plus the load drop.
     - ``cml2cmos_*`` at VDD 1.08 V
     - Covered. ``cml2cmos_current`` and the levels pass at VDD 1.08 V (87 to 116 uA).
   * - R7
     - With feed points at every slice, Metal1 alone lifts a slice by only about 6 mV,
       so a test that removes Metal5 stays under the 10 mV limit and passes.
     - moderate
     - The case just past the limit is the counter fed only at its two ends (about
       14 mV at 125 C). It replaces the Metal5 test of row 7.
     - the rail script tests
     - Not built yet (the rail script).

Second round, the shared VMB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Today
   * - V1
     - At 1.8 V and -40 C VMB sits about 1.00 V above ground. An npn follower would need
       its base at 1.77 V, and a beta helper lifts the foot of R4 by a Vbe. Without a
       buffer, ten mirror bases load a 25 uA diode, and at ss and 125 C five VTBs give a
       slope of 0.941, VOH - VCS of +46 mV and a 5.3 % change of clock current, while a
       bench with one VTB still passes (0.981).
     - serious
     - The diode branch runs at about four times one mirror's current, which gives 0.989
       to 1.012 and VOH - VCS of -15 to -5 mV with five VTBs, or VMB is driven from a
       stage that needs little headroom, such as a PMOS from VCC. Every bench that judges
       a VTB puts ten mirror bases on VMB.
     - ``vtb_tracking``, ``vtb_voh``, ``cnt4_current_supply``
     - Partly. The diode runs at four times one mirror's current, and the vtb, tff and
       ref benches put ten mirror transistors on VMB. ``vtb_tracking`` gives 0.977 to
       1.000 and ``vtb_voh`` -20 to +17 mV. ``cnt4_current_supply`` waits for jt_cnt4_1.
   * - V2
     - The plan's equation (12) left out RE6, the emitter resistor of the reference
       diode. With R4 as built and RE6 added the slope is 0.78 at every corner. With R4
       trimmed so that the circuit tracks (1.0006) the old equation predicts 1.38, and
       ``vtb_eq12`` reads -0.38.
     - serious
     - m (R2 + R3) = R4 + R5 + RE6 + rd, with m set by RE6 over RE7 and the emitter
       counts. RE6 is drawn as copies of RE7.
     - ``vtb_eq12``, the equation (12) unit tests
     - Covered. The script reads both schematics and also takes the VCS slope, the first
       term of the paper's equation (11), which was worth 0.025 at ss. ``vtb_eq12`` reads
       -0.007 to -0.001, and the unit test without RE6 disagrees with a simulated slope by
       more than 0.2.
   * - V3
     - Without the branch the VTB is 55.2 um long, but mirror emitter resistors in two
       pieces make it 61 um, and the 210 fF capacitors as drawn need about 62 um
       (702 um2). That gives about 2450 um2 per bit.
     - serious
     - One 8 um piece per mirror emitter resistor (about 0.21 V) and taller capacitor
       plates 0.21 um from the rails give 58.08 um (662 um2). With a 170 um2 converter
       pair the budget comes to 2320 um2 per bit.
     - goal ``area_per_bit_um2``, ``vtb_clock_amp`` measured again for the plates'
       fringe
     - Partly. jt_vtb_1 is 57.6 um (653.2 um2). The plates sit 0.24 um from the rails,
       not 0.21 um, because rule M5.e asks 0.24 um between two wide Metal5 lines (the
       kit's deck did not flag 0.21 um). ``vtb_clock_amp`` fell to 118 to 138 mV and stays
       pending. The area goal waits for jt_cnt4_1.
   * - V4
     - With a shared VMB, 5 mV of VEE lift at a slice raises its clock current by 3.8 %,
       and 5 mV of VCC sag lowers it by 1.7 %.
     - moderate
     - The rail script reports VCC as well as VEE and uses about 0.76 % per mV.
     - ``rails_drop``, the rail script's report
     - Partly. The vtb bench measures 0.96 to 1.12 % of clock current per mV of VEE lift
       and -0.35 to -0.36 % per mV of VCC sag (``doc/cells.rst``), so the rail script must
       use about 1.1 % per mV, not 0.76 %. The rail script waits for jt_cnt4_1.
   * - V5
     - At VOL the degenerated mirrors sit at a Vce of 0.38 V and a Vbc of +0.26 V
       (2.1 V, 125 C), and the swing stays at 232 to 236 mV.
     - none
     - None needed. The case was checked and is not a fault.
     - nothing to cover
     - Not a fault.

Review of the counter's verification plan
-----------------------------------------

Before the counter was built, its verification plan was reviewed once against the six
built cells and a counter deck of their extracted netlists. The reviewer read the plan,
the locked limits and the benches and ran nothing. The plan then split the benches into
static and switching ones, read the counter through P and N at 2 ns spacing and set a
cost budget for the counter's benches. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Today
   * - C1
     - The speed step placed jt_tff_2 and jt_vtb_2 in slice 0, which holds T[0] and V[1].
       V0, which sets the rate, stayed jt_vtb_1 with 118 to 138 mV of clock and had to
       drive the larger clock bases of jt_tff_2, while V[1] clocks T[1] at half the rate.
       The count rate would fall.
     - serious
     - jt_vtb_2 becomes V0 and jt_tff_2 becomes T[0]. The tiler's table has a head (the
       OR/NOR and V0) ahead of the four slices.
     - ``cnt4_rate`` in the speed step
     - Partly. The tiler's table has the head, so V0 and T[0] are one line each. The speed
       step is not built yet.
   * - C2
     - The lowest-supply search used 9-hit bursts. From a start of 7 or 15, nine counts
       toggle the top bit twice, so a dead top slice passes, and a read after every hit
       is never settled at ss.
     - serious
     - The settled count is read before and after an 8-hit burst at 1 GHz. Eight
       successive counts toggle the top bit exactly once and leave the lower bits where
       they were, whatever the start.
     - ``cnt4_vs_min`` and the tests of its search
     - Covered. ``cnt4`` reads the settled count before and after an 8-hit burst at 1 GHz,
       and a counter stuck in its top slice fails that judge from every start. The floor
       is 1.63 to 1.65 V at -40 C.
   * - C3
     - The counter's budget did not close. Sequence, a six-step rate search of 46-hit runs,
       the lowest-supply search, the Vce bursts and a sequence fault that ran the rate
       search again came to about 49 minutes of a 2-core machine against 30.
     - serious
     - The rate search gets its own bench (``cnt4_rate``, three steps at most), so the
       sequence fault runs only the sequence. The benches are split into static and
       switching ones before the counter, each run takes its maximum step from what it
       measures, and the two-core CI is measured step by step.
     - the two-core CI step table in ``doc/ci.rst`` and in each closing note
     - Covered. The rate search has its own bench, and the two-core CI with every counter
       bench and fault is in ``doc/ci.rst``.
   * - C4
     - ``vce_max`` has ``at`` points (2.1 V, -40 and 125 C) but must see the clock
       crossings of a counting counter. As a static bench it reads only the idle case
       (1.25 V with keep-alive), and a counter reaching 1.45 V at a crossing would pass.
     - serious
     - ``vce``, ``cnt4`` and ``ref`` are the only benches that run switching work at
       ``at`` points, each only where its own row is judged. ``vce`` counts a short
       burst at 2 ps.
     - ``vce_max``, and ``tests/test_bench_split.py``, which refuses any other bench that
       mixes the two
     - Covered. ``vce`` holds the counter at counts 0 and 15 and sends 5 hits at 2 ps. The
       peak comes at a clock crossing at 125 C (T[0]'s slave clock transistor, 1.36 V) and
       is 1.36 V at most, under 1.4 V.
   * - C5
     - Both D and DN fault entries could pass hollow. The sequence bench also ran the rate
       search, which raises when no rate passes, so ``sequence_errors`` was never
       printed. The tiler wrote the Verilog from its own table, so a patch through the
       table changed the model too, and logic compared faulty with faulty.
     - serious
     - The counter's Verilog model is behavioural and written apart from the table. The
       rate search has its own bench, so the sequence bench prints its figure under the
       patch, and a rate bench with no passing step fails.
     - ``cnt4_d_swap_logic``, ``cnt4_d_swap_sequence`` and a unit test that
       ``sequence_errors`` is printed under the patch
     - Partly. The model is behavioural and apart from the table, and both entries are
       caught: logic of jt_cnt4_1 (P2 wrong on 45 of 96 steps at tt) and ``cnt4_sequence``
       (9 errors at every corner, counts 12 to 15 repeating).
       ``test_patched_counter_still_prints_its_sequence_errors`` reads that run's waveform.
       The rate search has its own bench, which fails when no step passes.
