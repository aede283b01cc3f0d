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

=========================  ============  ==============  =======
Signal                     High          Low             Swing
=========================  ============  ==============  =======
LCML logic (Q, QN, Y, YN)  VCC           VCC - 0.30 V    300 mV
VBB                        VCC - 0.15 V                  
VCS                        Vbe + 0.25 V                  
VTB output (CLK, CLKN)     VCS           VCS - 0.23 V    230 mV
=========================  ============  ==============  =======

VBB is the threshold of single-ended LCML inputs. VCS traces ground and follows Vbe in
temperature, so every current source carries VRE = 0.25 V on its rppd emitter
resistor of about 2.5 kOhm and switches 100 uA. jt_tff_1 has no VCS pin. Its clock
transistors are also its current sources, so its current is set by the high level of
CLK and CLKN. For that reason the corners carry the level that jt_ref_1 is expected to
give as the parameter ``vcs``.

======  =======  ====  =====  =======  ====
Corner  Process  hbt   VCC    Temp     vcs
======  =======  ====  =====  =======  ====
tt      tt       typ   2.0 V  25 C     1.04
ss      ss       wcs   1.8 V  125 C    0.95
ff      ff       bcs   2.1 V  -40 C    1.10
======  =======  ====  =====  =======  ====

Equation (2)
------------

Section II.A of "A Voltage Compensated Series-Gate Bipolar Circuit Operating at Sub-2 V"
gives, as equation (2), the lowest supply of an LSG gate, whose lower transistor is
also its current source. The paper writes it against VEE with the reference level Vc.
In our frame Vc is Vbe,lower + VRE, and the lower transistor may be forward biased by
0.4 V base to collector (the paper's light saturation):

.. math::

   V_{S,min} = \frac{V_1}{2} + V_{BE,upper} + V_{BE,lower} + V_{RE} - 0.4\ \mathrm{V}

The V1/2 term applies to a single-ended gate whose upper inputs are compared with VBB,
with V1 = 0.3 V. A gate driven at full differential swing, such as jt_tff_1, loses it.
The arithmetic is in ``python/jatrace/headroom.py`` and its unit tests reproduce the
schematic table below.

===============  =========  ===========  =========  ==================
Case             Vbe        Full swing   Single     Margin at 1.8 V
===============  =========  ===========  =========  ==================
25 C, hbt typ    0.79 V     1.43 V       1.58 V
-40 C, hbt wcs   0.86 V     1.57 V       1.72 V     0.23 V and 0.08 V
125 C, hbt wcs   0.70 V     1.25 V       1.40 V
===============  =========  ===========  =========  ==================

These are the schematic Vbe values of npn13G2 at 100 uA used by the architecture. The
125 C line is computed here from its Vbe, and the architecture gives no Vs,min for it.

Measurement
-----------

The ``supply`` testbench (``benches/supply.py``) runs two copies of the extracted
jt_tff_1 on one VCC at the corner's supply and temperature. The clocks are static at the
corner's ``vcs`` levels, CLK high on one copy and CLK low on the other, so each of the
four upper pairs and each clock transistor conducts in one of them. For every conducting
path the bench takes:

* Vbe,upper from the higher base of the upper pair and the pair's common node,
* Vbe,lower from the clock pin and the emitter node (ME or SE),
* VRE from the emitter node.

It prints the path with the highest Vs,min, as ``supply.vbe_upper_mv``,
``supply.vbe_clock_mv``, ``supply.vre_mv``, ``supply.eq2_v`` (single-ended) and
``supply.eq2_differential_v``, and ``supply.floor_margin_mv``, which is 1.8 V less the
single-ended Vs,min. It also prints ``supply.held_swing_mv``, the smallest base
difference of the conducting upper pairs, which is the output difference of the latch
that holds.

The operating point is the state at the end of a 20 ns transient with the clocks static,
started from a preset state of both latches. Only the end state is read, so the run
takes a 50 ps step. Every probed node must move by less than 0.1 mV over the second half
of the run. A plain ``.op`` is not used, because at 125 C its direct solve stops on a NaN
in the npn13G2 self-heating, and gmin stepping then returns the balanced point of the
holding latch. The bench also refuses a pair whose bases differ by less than 100 mV and
a transistor taken as on with Vbe under 0.55 V.

Results
-------

The first three lines were made by ``signoff sim signoff/jatrace.toml supply``. The last
line is the architecture's cold case, hbt wcs at 1.8 V and -40 C with the level that
jt_ref_1 gives at -40 C, made by
``signoff sim signoff/jatrace.toml supply --corner ss --at temp=-40 --at vcs=1.10``.

=====================  =========  =========  ========  ==========  ==========  ======  =======
Run                    Vbe,upper  Vbe,lower  VRE       Vs,min      Vs,min      Floor   Held
                                                       full swing  single      margin  swing
=====================  =========  =========  ========  ==========  ==========  ======  =======
tt                     784.3 mV   792.3 mV   247.7 mV  1.424 V     1.574 V     226 mV  148 mV
ss                     683.9 mV   697.8 mV   252.2 mV  1.234 V     1.384 V     416 mV  116 mV
ff                     845.4 mV   850.6 mV   249.4 mV  1.545 V     1.695 V     105 mV  168 mV
ss, -40 C, vcs 1.10    852.3 mV   858.4 mV   241.7 mV  1.552 V     1.702 V     98 mV   160 mV
=====================  =========  =========  ========  ==========  ==========  ======  =======

In every run the worst path was the slave's data pair with CLK high.

We read the results as follows:

* The extracted flip-flop lands within 20 mV of the schematic table. At tt it gives
  1.424 V against 1.43 V, at 125 C 1.234 V against 1.25 V, and in the cold case 1.552 V
  against 1.57 V.
* VRE stays between 242 and 252 mV in every run, so the corner ``vcs`` values hold the
  emitter resistor voltage at its design value from -40 to 125 C, and the switching
  current moves only with the rppd corner.
* The margin to the 1.8 V floor in the cold case is 248 mV for a full-swing gate and
  98 mV for a single-ended gate. The architecture expects 230 mV and 80 mV. The OR/NOR
  is single-ended and remains the gate that the floor is judged on.
* Vbe,upper is 5 to 14 mV below Vbe,lower. The conducting upper pair carries the switching
  current less the keep-alive current of R4 or R8, which flows between the two upper
  common nodes, and at ss its bases are only 116 mV apart.

The held swing needs attention. In a toggle flip-flop the data input of the holding
latch is always the complement of the state it holds, so the keep-alive current always
enters the high output of that latch and subtracts from the hold pair. The outputs of the
holding latch are therefore only 116 to 168 mV apart while the clock is static, which is
also the level that the next slice's VTB will see while the counter is idle.

These figures are not gated. No row of the specification reads a ``supply.`` figure, so
``signoff run`` lists the bench as not run and the figures come from ``signoff sim``.
The gated equation (2) figure is ``headroom_eq2``, taken from the extracted counter once
jt_cnt4_1 exists.
