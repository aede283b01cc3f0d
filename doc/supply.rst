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
