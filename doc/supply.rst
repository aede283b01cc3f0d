Supply and headroom
===================

The bipolar cells run between a positive VCC and the common ground. The sg13g2_stdcell
rows tie the p-substrate to VSS, and npn13G2 places its substrate tie on the same
substrate, so the ground is the lowest potential and is shared by both parts. The
paper's VEE becomes our ground and its 0 V rail becomes VCC. Every voltage in this note
is measured from ground.

Supplies
--------

=====  =======  ==============  =================================================
Net    Nominal  Range           Use
=====  =======  ==============  =================================================
VEE    0 V                      substrate, the same net as the CMOS VSS
VCC    2.0 V    1.8 to 2.1 V    bipolar supply (``vdd`` in signoff)
VDD    1.2 V    1.08 to 1.32 V  sg13g2_stdcell supply (corner parameter ``vddl``)
=====  =======  ==============  =================================================

The bottom of the VCC range is a headroom limit. The top is a breakdown limit, set by
the 1.4 V BVceo of npn13G2 and held by the ``vce_max`` row on the extracted counter. This
note covers headroom only, and no Vce is measured here.

Levels
------

=========================  =========  =========  ========  ==========  ==========  ======  =======
Run                    Vbe,upper  Vbe,lower  VRE       Vs,min      Vs,min      Floor   Held
                                                       full swing  single      margin  swing
=====================  =========  =========  ========  ==========  ==========  ======  =======
tt                     791.7 mV   792.3 mV   247.7 mV  1.432 V     1.582 V     218 mV  275 mV
ss                     696.0 mV   697.7 mV   252.3 mV  1.246 V     1.396 V     404 mV  268 mV
ff                     850.4 mV   850.5 mV   249.5 mV  1.550 V     1.700 V     100 mV  281 mV
ss, -40 C, vcs 1.10    857.8 mV   858.3 mV   241.7 mV  1.558 V     1.708 V     92 mV   276 mV
=====================  =========  =========  ========  ==========  ==========  ======  =======

In every run the worst path was the slave's data pair with CLK high.

We read the results as follows:

* The extracted flip-flop lands within 15 mV of the schematic table. At tt it gives
  1.432 V against 1.43 V, at 125 C 1.246 V against 1.25 V, and in the cold case 1.558 V
  against 1.57 V.
* VRE stays between 242 and 252 mV in every run, so the corner ``vcs`` values hold the
  emitter resistor voltage at its design value from -40 to 125 C, and the switching
  current moves only with the rppd corner.
* The margin to the 1.8 V floor in the cold case is 242 mV for a full-swing gate and
  92 mV for a single-ended gate. The architecture expects 230 mV and 80 mV. The OR/NOR
  is single-ended and remains the gate that the floor is judged on.
* Vbe,upper is within 2 mV of Vbe,lower. The conducting upper pair carries the switching
  current less the few microamperes of keep-alive current that R4 or R8 passes between
  the two upper common nodes.

The held swing is the output difference of the latch that holds. In a toggle flip-flop
the data input of the holding latch is always the complement of the state it holds, so
the keep-alive current always enters the high output of that latch and is taken from the
hold pair. Each microampere of keep-alive therefore costs about 6 mV of held swing. The
first layout used rppd keep-alive resistors of 4.2 kOhm, which passed about 25 uA and left
116 to 168 mV in this bench (21 mV at ss in a clocked schematic run). R4 and R8 are now
rhigh, w = 0.5 um and l = 8 um (about 24 kOhm at 25 C, falling to about 18 kOhm at
125 C), which leaves 268 to 281 mV. A clocked run of the extracted cell at 2.1 V, hbt bcs
and 125 C still kept every Vce at or under 1.33 V, against 1.46 V with the keep-alive
removed.

These figures are not gated. No row of the specification reads a ``supply.`` figure, so
``signoff run`` lists the bench as not run and the figures come from ``signoff sim``.
The gated equation (2) figure is ``headroom_eq2``, taken from the extracted counter once
jt_cnt4_1 exists.

VEE-traced buffer
-----------------

jt_vtb_1 gives the flip-flop clocks a high level VOH that stays a fixed height above
ground while VCC moves, as section II.B of "A Voltage Compensated Series-Gate Bipolar
Circuit Operating at Sub-2 V" describes. Each output hangs from VCC through the string
R2 + R3, and the bottom of the string is pulled down by a current that grows with the
supply. Our circuit takes that current from a mirror, so the paper's equation (12) gets
two more terms.

With A high, Q2 is off and the Y string carries only the mirror current m I_ref. In our
frame the paper's equations (3), (4) and (8) to (10) become::

    VOH   = VCC - m (R2 + R3) I_ref
    I_ref = (VCC - V0 - Vbe(Q6)) / (R4 + R5)
    V0    = R5 I3,   I3 = (VCS - Vbe(Q5)) / R8

VCS traces VEE, so I3 and V0 do not move with VCC, which is the step from the paper's
(11) to (12). Vbe(Q6) does move, by rd = Vt / I_ref for each unit of I_ref. The paper's
dV/dVEE is 1 - dV/dVCC in our frame, and differentiating gives our form of equation
(12)::

    dVOH/dVEE = m (R2 + R3) / (R4 + R5 + rd)

With m = 1, R5 = 0 and rd neglected it is the paper's (R2 + R3) / R4. In the schematic,
Q7 and Q8 have twice the Nx of Q6 (m = 2), so the reference branch carries half of each
string's current. rd is about 3 % of R4 + R5, which is why R4 is drawn that much shorter
than 2 (R2 + R3) - R5. The capacitors across R3 carry no DC current and do not enter
the equation.

``python/jatrace/equation12.py`` evaluates the equation from the schematic. It reads
every rppd of the R2, R3, R4, R5 and R8 groups and of the YN string (R6, R7), follows
each group as a series chain, and refuses a schematic with a missing resistor, a value it
cannot read, or two strings that differ. The values it takes are:

* Each rppd is rsh l / (w + 12 nm) plus 35 ohm um / w at each end, with the kit's
  temperature coefficients referred to 27 C. The kit's subcircuit and its r3_cmc model each
  widen w by 6 nm, so 12 nm is what ngspice simulates. rsh is 260, 286 and 234 ohm/sq
  at the typ, wcs and bcs res corners.
* m is the Nx of Q7 over that of Q6. Q6, Q7 and Q8 must have the same le and we.
* Vbe is 0.79 V at 25 C and falls 0.9 mV/K, the slope of the locked ``vcs`` values.
* rd is taken at VCC = 1.95 V, the middle of the 1.8 to 2.1 V sweep, with the corner's
  ``vcs``.

The ``vtb`` bench measures the slope of VOH from a DC sweep of VCC from 1.8 to 2.1 V,
for Y with A high and for YN with A low, with VCS from an ideal source at the corner's
``vcs``, and prints it as ``vtb.dvoh_dvee``. It calls the script at the run's temperature and prints the difference
as ``vtb.eq12_error``. It runs on the extracted jt_vtb_1.

=====  ===========  =========  =============  ========  =========
Run    Temperature  rd         Equation (12)  Measured  Error
=====  ===========  =========  =============  ========  =========
tt     25 C         1085 ohm   0.99989        1.00017   +0.00028
ss     125 C        1467 ohm   0.99196        0.97900   -0.01296
ff     -40 C        817 ohm    1.00639        1.01370   +0.00731
=====  ===========  =========  =============  ========  =========

The equation column was printed by these commands, from the project's root:

* tt: ``PYTHONPATH=python python3 -m jatrace.equation12 --temperature 25 --vcs 1.04 --res typ``
* ss: ``PYTHONPATH=python python3 -m jatrace.equation12 --temperature 125 --vcs 0.95 --res wcs``
* ff: ``PYTHONPATH=python python3 -m jatrace.equation12 --temperature -40 --vcs 1.10 --res bcs``

The measured column is ``vtb.dvoh_dvee`` and the error ``vtb.eq12_error`` from
``signoff sim signoff/jatrace.toml vtb --corner tt`` (and ``ss``, ``ff``) on the extracted
cell, which gave the same slopes as the schematic to five digits.
Every run is inside the ``vtb_tracking`` and ``vtb_eq12`` limits. The ss run is the
closest, 0.004 above the floor of ``vtb_tracking``, and its measured slope is 0.013 under
the equation.
