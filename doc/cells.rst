Cells
=====

The library is a set of LSG bipolar cells after "A Voltage Compensated Series-Gate
Bipolar Circuit Operating at Sub-2 V", built into a 4-bit hit counter that feeds
sg13g2_stdcell logic. Every CML cell is 11.34 um high, a multiple of 0.48 um wide, and
carries the VEE and VCC rails, the VCS and VBB tracks on Metal3 and the VMB track on
Metal4 over VCS from edge to edge, so any two cells abut. A trunk reaches VMB through a
Metal4 spur, because the Metal3 under it is VCS. The ``_1`` suffix is the drive (100 uA),
as in the kit.

=================  ==================================  ====================================  ==========  ===================
Cell               Function                            Signal pins                           Bias pins   Kind
=================  ==================================  ====================================  ==========  ===================
jt_ref_1           reference generator                                                       VBB, VCS,   CML block
                                                                                             VMB
                                                                                             (outputs)
jt_vtb_1           VEE-traced buffer, clock driver     A, AN (LCML in), Y, YN (VTB levels)   VCS, VMB    CML block
jt_tff_1           LSG master-slave toggle flip-flop   CLK, CLKN (VTB levels), Q, QN (LCML)              CML block
jt_or3_1           LCML 3-input OR/NOR                 A, B, C (single-ended), Y, YN         VBB, VCS    CML block
jt_cml2cmos_1      CML-to-CMOS converter, CML side     A, AN (VTB levels), P, N (currents)               CML block
jt_cml2cmos_out_1  CML-to-CMOS converter, output cell  P, N, Y (CMOS)                                    CoreSite row cell
jt_cnt4_1          tiled 4-bit counter                 A, B, C (hits), P0 to P3, N0 to N3                CML block (array)
=================  ==================================  ====================================  ==========  ===================

Every CML cell has the power pins VCC and VEE. jt_cml2cmos_out_1 has VDD and VSS only.
Every cell of the table is built, jt_cnt4_1 included.
The supply levels and equation (2) are in ``doc/supply.rst``.

jt_tff_1
--------

The toggle flip-flop is the LSG flip-flop of section II.D with QN fed back to D inside the
cell. Each latch has an upper data pair, an upper hold pair and a lower clock pair whose
emitters share one 2.5 kOhm rppd emitter resistor (ME, SE), so the clock transistor that
is on is also the current source. The master (M, MN) is transparent while CLK is low, so
the cell toggles on the rising edge of CLK. A keep-alive resistor between the two upper
common nodes of each latch (R4 between MDE and MHE, R8 between SDE and SHE) holds the
node above the off clock transistor near its on level, to keep its Vce under BVceo. It is
rhigh of about 24 kOhm rather than a few kOhm of rppd, because its current is taken from
the hold pair of a holding latch and costs about 6 mV of held swing per microampere.

CLK and CLKN need 20 to 80 % edges within 240 ps, the largest input transition of the
Liberty. A much slower clock edge leaves both latches partly transparent, and the cell can
then toggle more than once.

The cell has twelve npn13G2 and is 83.52 um wide (947.12 um2). Its current follows the
clock high level, so it is characterised with the clock at the corner's ``vcs``. The row
places the two clock pairs at the ends and the upper pairs of both latches around the
loads in the middle, which keeps Q, QN, M and MN under 10 fF of wiring each.

The figures below were printed by ``signoff run signoff/jatrace.toml`` on the extracted
cell, clocked through the extracted jt_vtb_1 (LCML drive with 30 ps linear edges), with VCS
and VMB from the extracted jt_ref_1 and 10 fF on Q and on QN. Swing and current cover 1.8
and 2.1 V and -40 and 125 C, the others the corner itself. The toggle rate is the highest
drive rate at which an 8-edge burst after idle toggles Q once after every rising edge, from
six bisection steps.

======  ==========  ===========  ===========  ===========  ======
Corner  Swing       Current      Clock to Q   Toggle rate  Energy
======  ==========  ===========  ===========  ===========  ======
tt      251-301 mV  96-102 uA    107-111 ps   3.88 GHz     358 fJ
ss      249-296 mV  86-92 uA     132-137 ps   3.31 GHz     281 fJ
ff      253-309 mV  109-116 uA   87-90 ps     4.63 GHz     434 fJ
======  ==========  ===========  ===========  ===========  ======

With VCS from the reference the current now holds from -40 to 125 C, where a source at the
corner's ``vcs`` gave 40 to 172 uA. The toggle rate fell from 4.06, 3.5 and 4.81 GHz with
the buffer's smaller clock amplitude (see jt_vtb_1).

The swing range covers Q and QN in both clock states, and the lower end is the holding
latch. Energy is taken from VCC per output toggle at a 1 GHz clock.

jt_ref_1
--------

The reference drives the three bias tracks of the counter. VCS sets every switching
current, VBB is the threshold of the single-ended LCML inputs, and VMB is the base of the
mirror transistors in every jt_vtb_1. All three feed only bases.

========  ======  ======================================  ===================================
Net       Track   Level                                   Made by
========  ======  ======================================  ===================================
VCS       Metal3  Vbe + 0.25 V (1.04, 0.95 and 1.10 V     shunt bandgap fed by a PMOS mirror
                  at 25, 125 and -40 C)
VBB       Metal3  VCC - 0.15 V                            VCS-biased current through R11
VMB       Metal4  Vbe + RE6 I_ref, I_ref grows with VCC   R5, R4 and the diode Q6 over RE6
========  ======  ======================================  ===================================

VCS follows section II.C. The output node is held by a shunt bandgap. Q3 takes whatever
current the feed leaves, and its base B sits a Vbe above ground. R2 carries the PTAT current
of Q2 (the Vbe difference of Q1 and Q2 across RP, at an eight-to-one current ratio) and the
CTAT current Vbe/RC, so that VCS - Vbe(Q3) = R2 (dVbe/RP + Vbe/RC) stays at 0.25 V over
temperature. R1, R2, RP and RC are rhigh of one width, because only their ratios enter.
Q3 runs near 100 uA per emitter, like the current sources it biases, so a gate's emitter
resistor sees the same 0.25 V.

The feed is a PMOS mirror from VCC. M1 carries the current of Q10, a copy of the diode Q1,
and M2 returns four times that into VCS. A resistor feed would move VCS by its own output
resistance over the feed resistor, about 0.1 V/V, far outside ``ref_vcs_supply``. With the
mirror, the VCC dependence comes only from the output resistance of M2 and the start-up
string. The shunt gives VCS an output resistance of about 0.5 kOhm, so the counter's base
current of a few microamperes moves it by a few millivolts, where a diode and 2.5 kOhm would
move it by about 14 mV.

The PMOS loop has a zero-current state. The start-up string RST (six 8 um rhigh pieces,
about 140 kOhm) pulls the mirror's gate P towards ground, so M2 feeds VCS even while the
loop is off. It was sized so that the net current into VCS stays positive from the dead
state up to the operating point at 1.8 V and -40 C, the worst case, so the cell has one DC
solution at every supply and starts without a jump on every ramp. A weaker start-up left a
stable state near VCS = 0.75 V at -40 C, and a start-up transistor that switched off near the
operating point started late in the ramp with a jump that ngspice could not follow (a NaN
in the npn13G2 self-heating). RST costs about 0.008 of the VCS supply slope, because its
current grows with VCC.

VBB hangs from VCC. Q11, biased by VCS over R13, draws a current with 0.27 V across R13, and
R11 drops 0.15 V of it below VCC. R11 and R13 are rhigh of one width, so the drop is a ratio
and VBB follows VCC. R12 takes 0.5 V off the collector of Q11, which would otherwise see
1.7 V at 2.1 V.

VMB carries the branch that sets the mirror current of every jt_vtb_1. The current from
VCC through R5 and R4 into the diode Q6 (Nx = 8, over RE6) grows with the supply, and Q5
draws I3 = (VCS - Vbe)/R8 through R5, so that the high level of the buffer sits on VCS.
Each buffer mirror is Nx = 2 over one 8 um rppd piece (RE7), and RE6 is four copies of that
piece in parallel, so m = 1/4 in both emitter area and degeneration and the diode branch
runs at four times one mirror's current. Our equation (12) becomes
m (R2 + R3) = R4 + R5 + RE6 + rd, with R2 and R3 from jt_vtb_1. R4 and R5 were set by it
and then trimmed in a schematic run with ten mirror units on VMB and the buffer's string
on one of them, which gave slopes of 0.989 to 1.006 and VOH - VCS of -14 to +11 mV over
the corners and -40 to 125 C.

No transistor has its collector on VCC. The largest Vce is that of Q11, 1.34 V at 2.1 V
and -40 C in the extracted cell (``ref.vce_max_v``, 1.27 to 1.29 V at 125 C).

The figures below were printed by ``signoff sim signoff/jatrace.toml ref --corner C`` on
the extracted cell, with ten VTB mirror units on VMB. The load of ``ref_vcs_load`` is five
extracted jt_vtb_1 on VCS and an npn13G2 on 2.5 kOhm standing in for the source of
jt_or3_1, which draw the load current in the table (``ref.load_ua``). Slopes are in the
paper's convention, and the ranges cover -40 and 125 C (VBB also 1.8 and 2.1 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCS
     - VCS error
     - dVCS/dVEE
     - VCC - VBB
     - dVBB/dVEE
     - Load
     - VCS under load
     - Settle
   * - tt
     - 1.0364 V
     - -3.6 mV
     - 0.983 to 0.991
     - 143 to 154 mV
     - 0.005 to 0.009
     - 0.8 to 2.6 uA
     - -0.2 to -1.0 mV
     - 0 to 2.9 ns
   * - ss
     - 0.9509 V
     - +0.9 mV
     - 0.982 to 0.991
     - 142 to 156 mV
     - 0.005 to 0.009
     - 1.3 to 4.2 uA
     - -0.5 to -2.2 mV
     - 0 to 5.8 ns
   * - ff
     - 1.0923 V
     - -7.7 mV
     - 0.982 to 0.991
     - 144 to 155 mV
     - 0.005 to 0.009
     - 0.5 to 1.6 uA
     - -0.1 to -0.4 mV
     - 0 to 2.4 ns

The settle time is 1 to 6 ns on the 10 ns ramps and 0 on the 1 ms ramps, where the outputs
are already within 1 % when VCC stops rising. The cell draws 443 to 920 uA, 709 uA (1.49 mW)
at ff and 2.1 V. VMB sets about 40 uA in each of ten mirror units at 1.8 V and 54 to
58 uA at 2.1 V at the corners, and the mirror of a jt_vtb_1 on the loaded reference
carries the same within 0.3 % (``ref.mirror_ua`` against ``ref.vtb_i2_ua``).

The ``ref_no_startup`` fault ties the start-up string to VEE at both ends. In schematic
runs at tt, ss and ff the reference then stayed at VCS of about 1 mV and VBB at VCC on both
ramps.

The reference has a start-up path and must leave its zero-current state on every supply
ramp from 10 ns to 1 ms. A reference that never starts sits with VCS near 0 V and VBB
near VCC, which is a steady state too, so the ``ref_settle`` bench must judge settling
against the following rule:

* The final value of VCS and of VBB is the conducting operating point at the same corner,
  supply and temperature as the ramp.
* That operating point must itself lie within the ``ref_vcs`` and ``ref_vbb`` limits,
  otherwise the run fails. Away from the corner's own temperature, VCS is held to the
  locked ``vcs`` of the corner that runs at that temperature (1.10 V at -40 C, 0.95 V at
  125 C), because that is the level the reference must give there.
* ``ref.settle_ns`` is the time after the end of the ramp at which both outputs are within
  1 % of those values and stay there. A run that never reaches them fails and never
  reports a time.

The layout is 90.72 um wide (1028.8 um2) and puts the row in this order:

* the start-up string RSTF to RSTA, six 8 um rhigh pieces from P to VEE;
* the PMOS mirror, M1 facing the string and M2 as four 4 um gates in the same Activ, in
  one n-well tied to VCC by an ntap1 under the VCC rail;
* the bandgap core Q10, Q1, Q2 and Q3, then R2 with R1 stacked above it, RC and RP;
* R13, R12 and R11 stacked in one column, with Q11 and Q5;
* R8 with R4 stacked above it, R5, Q6 (eight emitters) and the four RE6 pieces.

P, VCS, B and B1 stay within the first 45 um. A column holds several short resistors
bottom to top with at least 1.04 um between bodies, which is the poly space of their
heads, and 1.1 um where both heads take a via to Metal2. Heads of one net between two
stacked resistors are joined in Metal1, which is how R11 and R12 reach the VBB track by a
single drop. VCS leaves its trunk for the Metal3 track down the first M2 drain, and VMB
reaches the Metal4 track through a spur left of Q6. The mirror column is 8.51 um from the
ring of Q10 to the body of RSTA. Substrate ties stand under the mirror and beside RCC and
R5, since a tie's pSD must keep 0.31 um from a resistor that starts at 1.65 um.

jt_vtb_1
--------

The VEE-traced buffer follows section II.B and drives the flip-flop clocks. An LCML pair
(Q1, Q2) over a VCS tail (Q3, R1) steers I1 into one of two output strings. Each string
is R2 (the swing) and R3 (the high level) from VCC, and the bottom of the string is the
output (Y, YN). A high steers I1 into the YN string, so Y follows A. Each string also
carries I2, which sets VOH = VCC - (R2 + R3) I2.

A plain current source under the output would have its base near VCC and its collector
near VCS, deep in saturation, so I2 is mirrored. The reference branch is in jt_ref_1
(R5, R4 and the diode Q6 over RE6), and Q7 and Q8 (two emitters each) take their bases
from VMB, each over one 8 um rppd piece (RE7, RE8) to VEE. The branch puts the high level
close to VCS and makes it independent of VCC, as set out in the jt_ref_1 section and in
``doc/supply.rst``. No transistor has its collector on VCC.

The string is a high-impedance source, so each output has a 210 fF cap_cmim across R3,
with its bottom plate (Metal5) on the string node X and its top plate (TopMetal1) on the
output. The MIM is 24.735 um wide and 5.66 um tall, the same 140 um2 as the earlier
28 um by 5 um. The plates sit over the transistors between the Metal5 rails, 0.24 um from
them, which is the Metal5 space of two wide lines (Mn.e). They used to keep 0.57 um clear
to limit their fringe to the rails on X, but the taller and narrower plates are what fit
the cell into its 662 um2 budget. The top plate is strapped in TopMetal1 to a Metal5
island beside the plate, which drops to the output's trunk. I1 is about 215 uA
(R1 = R2 = 1 kOhm) rather than 100 uA, because X must settle within a quarter period at
4 GHz. With about 170 uA the extracted cell gave only 99 to 125 mV of differential clock
amplitude into an extracted jt_tff_1 at the first edge after idle.

The cell draws 281, 320 and 359 uA from VCC at ss, tt and ff, against 335 to 438 uA with
its own branch, is 57.6 um wide (653.2 um2, 1012.4 um2 before), and has five npn13G2 and 15
rppd pieces, the long resistors being strings of 8 um pieces. The row is RE7, Q7, the R3
string with R2, Q2, Q3, Q1, R6 with the R7 string, Q8, RE8 and R1. The bases of Q7 and Q8
share one VMB trunk, which reaches the Metal4 track through a spur right of the YN island.

The figures below were printed by ``signoff run signoff/jatrace.toml`` on the extracted
cell, with VCS and VMB from the extracted jt_ref_1 and the counter's ten mirror transistors
on VMB, driving an extracted jt_tff_1 with 10 fF on Q and QN. Slope, swing and VOH - VCS
cover -40 and 125 C (swing and VOH also 1.8 and 2.1 V), the others the corner itself.

======  ===========  ==========  ============  ===========  ========  ==========
Corner  Slope        Swing       VOH - VCS     Clock amp.   Delay     eq12_error
======  ===========  ==========  ============  ===========  ========  ==========
tt      0.980-1.000  229-234 mV  -16 to 14 mV  126 mV       36-45 ps  -0.003
ss      0.977-1.000  222-229 mV  -20 to 11 mV  118 mV       42-49 ps  -0.007
ff      0.979-0.998  235-242 mV  -12 to 17 mV  138 mV       32-39 ps  -0.001
======  ===========  ==========  ============  ===========  ========  ==========

The clock amplitude was 140, 130 and 155 mV with the capacitor plates 0.57 um from the
rails, so the taller plates cost 12 to 17 mV through their fringe to the Metal5 rails.

Under mismatch, 30 samples at tt (the stretch row ``vtb_tracking_mismatch``) gave slopes of
0.964 to 1.037 for Y, a mean of 0.995 and a sigma of 0.016, and three samples fell outside
0.975 to 1.025. The strings alone were expected to give about 0.7 %, so the rest comes from
the mirror pair and its single-piece RE7 against the reference's diode and RE6.

The ``vtb`` bench also lifts the slice's VEE (buffer and flip-flop) by 2 mV against the
reference, and separately lowers its VCC by 2 mV. The closed form is the unit test
``test_rail_sensitivity_against_a_closed_form``. A millivolt of VEE lift takes 1 mV from
RE7 + Vt/I2, so I2 falls by 1/(I2 RE7 + Vt), about 0.41 %. VOH over the local VEE rises by
(R2 + R3) dI2 - 1 mV, about 3.1 mV, and the flip-flop's current by that over its 0.25 V of
VRE, about 1.2 %. A millivolt of VCC sag lowers VOH by 1 mV and the current by about 0.4 %,
and leaves I2 alone, because VMB is set against the reference's rails.

======  ==========  ===========  ==========  ===========  ==========
Corner  VEE lift    VEE lift     VEE lift    VCC sag      VCC sag
        I2          VOH          clock       VOH          clock
======  ==========  ===========  ==========  ===========  ==========
tt      -0.42 %/mV  +2.96 mV/mV  +1.08 %/mV  -0.98 mV/mV  -0.36 %/mV
ss      -0.44 %/mV  +2.65 mV/mV  +0.96 %/mV  -0.95 mV/mV  -0.35 %/mV
ff      -0.42 %/mV  +3.13 mV/mV  +1.12 %/mV  -0.99 mV/mV  -0.36 %/mV
======  ==========  ===========  ==========  ===========  ==========

The plan counted 0.76 % per mV of VEE lift and 0.34 % per mV of VCC sag. The VCC figure
holds, and the VEE figure is about 1.0 to 1.1 % per mV, which the rail script must use.

jt_or3_1
--------

The OR/NOR is the one-level gate that section IV.B calls conventional LCML. The inputs
A, B and C (Q1 to Q3) are compared with VBB (Q4) over a VCS current source (Q5 on 2.5 kOhm
of rppd), and the loads are 3 kOhm of rppd from VCC. A high input steers the current into
YN, so Y = A | B | C and YN is its complement. It is the gate with the least headroom, so
the supply floor is judged on it (``doc/supply.rst``).

==========  ===========  ===============================
Pin         Direction    Level
==========  ===========  ===============================
A, B, C     input        LCML, VCC - 0.30 V to VCC
Y, YN       output       LCML
VBB, VCS    bias input   from jt_ref_1 on their tracks
==========  ===========  ===============================

The figures below were printed by ``signoff sim signoff/jatrace.toml or3 --corner C`` on
the extracted cell, with VBB and VCS from the extracted jt_ref_1. Y and YN drive the input
pair of an extracted jt_vtb_1 (about 7 to 9 fF each by its Liberty) and 5 fF of wire each.
The inputs are driven with 30 ps linear LCML edges, one input at a time with the other two
low, and the delay runs from the input crossing VCC - 0.15 V to the crossing of Y and YN.
Swing and current cover 1.8 and 2.1 V and -40 and 125 C.

======  ==========  ==========  ===========  ============
Corner  Swing       Current     Delay, rise  Delay, fall
======  ==========  ==========  ===========  ============
tt      282-289 mV  97-104 uA   35 ps        51 ps
ss      280-285 mV  88-95 uA    41 ps        69 ps
ff      287-292 mV  108-116 uA  29 ps        39 ps
======  ==========  ==========  ===========  ============

The falling input is the slow edge at every corner, and ``or3_delay`` misses its 60 ps at
ss. On that edge YN rises through its 3 kOhm load, and YN carries the collectors of all
three inputs. At ss, a schematic copy of the gate in the same bench gave 57 ps on that edge,
and 44 ps with Q2 and Q3 removed, so the two extra input collectors on YN cost about 14 ps.

The largest Vce in the gate is 1.14 to 1.15 V at 2.1 V and 125 C, and about 1.0 V at
-40 C, at every corner (``or3.vce_max_v``).

The layout has five npn13G2 and three rppd resistors and is 34.56 um wide (391.9 um2). The
row is R3, R1, Q4, Q5, Q1, Q2, Q3, R2. The reference transistor Q4 stands beside its load
R1 and the inputs end at their load R2, so Y and YN reach no further than their own devices,
and the source Q5 sits between the two sides under the common emitters. The bases of Q4 and
Q5 drop straight to the VBB and VCS tracks, each input pin stands just left of its base, and
the substrate ties are beside R3 and R2.

Converter pair
--------------

jt_cml2cmos_1 sits on the CML pitch. It is an LSG pair (Q1, Q2) on its own 2.5 kOhm rppd
emitter resistor RE (4.55 um), driven at VTB levels, so the transistor whose base is at VCS
is also the 100 uA current source, as in the clock pairs of jt_tff_1. There is no tail and
no follower, and the cell uses none of the bias tracks. P and N are the collectors, which
take the current from the loads in jt_cml2cmos_out_1. VCC is the frame's rail and feeds no
device, which signoff's LVS accepts (3 devices and 6 ports match).

jt_cml2cmos_out_1 is a CoreSite cell 3.78 um high, with VDD and VSS where sg13g2_stdcell
has them. It loads P and N from VDD and turns their difference into a rail-to-rail
output Y with a differential stage and an output inverter.

The sense of the pair is fixed as follows, and both cells and their logic views must
follow it:

====  ==============  ==============  ====
A     N               P               Y
====  ==============  ==============  ====
high  takes current   stays at VDD    high
low   stays at VDD    takes current   low
====  ==============  ==============  ====

The joint ``cml2cmos`` bench, which runs both cells together, fails unless Y follows A.
Each cell matching its own logic view is not enough, because two consistent inversions
would give Y = NOT A, and the register would read 15 minus the count.

The bench drives an extracted jt_vtb_1 at LCML levels, as the next slice's buffer is driven
in the counter. Its Y and YN drive the extracted jt_cml2cmos_1, whose collectors reach the
extracted jt_cml2cmos_out_1 through 20 fF of wire each, and Y carries 5 fF. jt_ref_1 biases
all of it, VCC is the corner's ``vdd`` and VDD its ``vddl``. The static runs check that Y
follows A and that the current sits in N while A is high, and the unit test
``test_inverted_output_cell_fails`` gives it an output cell with P and N exchanged, which
must fail. The delay runs from the input crossing to Y crossing VDD/2, the rate is the
highest at which Y follows every edge of an 8-edge burst (six bisection steps), and the
duty is that of Y at 1 GHz.

======  ========  ==========  ==========  ======  ===========  ==========
Corner  Y low     VDD - Y     Current     Delay   Rate         Duty
                  high
======  ========  ==========  ==========  ======  ===========  ==========
tt      0-0.4 mV  0-14 mV     96-103 uA   295 ps  1.65 GHz     46.5-47.6 %
ss      0 mV      0-3 mV      87-92 uA    385 ps  1.32 GHz     51.2-52.3 %
ff      0-2.6 mV  0-30 mV     109-116 uA  240 ps  2.03 GHz     44.6-45.5 %
======  ========  ==========  ==========  ======  ===========  ==========

The levels and the current cover VCC of 1.8 and 2.1 V, VDD of 1.08 and 1.32 V and -40 and
125 C, and were printed by ``signoff sim signoff/jatrace.toml cml2cmos --corner C``.
``cml2cmos_delay`` misses its 300 ps at ss. While the output cell was sized, a bench of its
own that drove it from an npn pair gave 274 ps at ss on its extracted netlist, so most of
the 385 ps is in that cell.

In jt_cml2cmos_1 the base of Q1 is A and its collector is N, and Q2 has AN and P, so
P = A and N = NOT A in its Verilog model. signoff's logic check drives A and AN at VTB
levels below the corner's ``vcs``, with 2.5 kOhm from the corner's ``vddl`` on P and on N
in its fixture in place of the output cell, and the extracted cell agrees with the model at
tt, ss and ff. Until the cell is characterised, ``verilog/jt_cml2cmos_1.v`` is a copy of
``verilog/src/jt_cml2cmos_1.v``, because the logic check needs a Verilog view.

The headroom was checked on the schematic with A and AN at VCS and VCS - 0.23 V and ideal
2.5 kOhm loads from VDD. VCC made no difference between 1.8 and 2.1 V, as it feeds no
device. The current covers VDD of 1.08 and 1.32 V, and the lowest collector is the one
that takes the current at VDD = 1.08 V. The corners are the kit's ``hbt`` and ``res``
corners of the same name.

======  ======  ======  ==============  ================  ===========  ===========
Corner  Temp    VCS     Current         Lowest collector  VCS - 0.4 V  Largest Vce
======  ======  ======  ==============  ================  ===========  ===========
ff      -40 C   1.10 V  112.7-112.8 uA  0.798 V           0.70 V       1.07 V
tt      25 C    1.04 V  100.8-100.9 uA  0.828 V           0.64 V       1.07 V
ss      125 C   0.95 V  92.1-92.2 uA    0.850 V           0.55 V       1.07 V
======  ======  ======  ==============  ================  ===========  ===========

With the process corners exchanged (ss at -40 C with VCS = 1.10 V, ff at 125 C with
VCS = 0.95 V) the current was 90.5 to 90.6 uA and 116.7 to 116.8 uA. The largest Vce is
that of the off transistor at VDD = 1.32 V. The transistor that is on has its base-collector
junction forward biased by up to 0.3 V at -40 C, far below where it conducts.

The layout is 14.4 um wide (163.3 um2, against a budget of 170 um2) and puts RE, Q1 and Q2
in a row, with a substrate tie beside RE. Each transistor's base and collector pins share
the Metal2 column to its right, the input pin below the output pin (A and N at
x = 7.2 um, AN and P at x = 12.96 um).
=======
jt_cml2cmos_out_1
~~~~~~~~~~~~~~~~~

The output cell loads P and N with RP and RN from VDD, so the collector that takes the
current sits about 0.25 V under VDD while the other stays at VDD. An NMOS pair compares
the two. M1 takes its gate from N and feeds the diode M3 of a PMOS mirror, and M2 takes
its gate from P and works against the mirror output M4 at node X. With P above N, M2 pulls
X down to the common source S, and the inverter M5 and M6 drives Y high.

======  ===========================  ===========  ======================================
Device  Kind                         Size (um)    Connection
======  ===========================  ===========  ======================================
RP, RN  rppd, 2.45 kOhm              0.5 x 4.5    VDD to P and VDD to N, in the n-well
M1, M2  sg13_lv_nmos                 0.6 / 0.13   gates on N and P, sources on S
RT      rhigh, 8.3 kOhm              0.5 x 2.7    S to VSS, the tail
M3      sg13_lv_pmos                 0.3 / 0.13   diode on D, the drain of M1
M4      sg13_lv_pmos                 0.53 / 0.13  mirrors D into X
M5, M6  sg13_lv_pmos, sg13_lv_nmos   0.7, 0.35    output inverter from X to Y
======  ===========================  ===========  ======================================

The tail is a resistor, so the cell needs no bias branch. Its current rises with
temperature, through the negative coefficient of rhigh and the falling Vgs of the pair,
which helps at ss and 125 C where the devices are slowest. The edge through the mirror is
the slower one, so M4 is 1.77 times M3, and that ratio balances the two delays and with
them the duty cycle. X swings from just above S (0.2 to 0.47 V) up to nearly VDD, and the
single inverter reaches both rails. Y high is lowest where S is highest, 27 mV under VDD
at ff, 1.32 V and 125 C. Besides the current that the CML side pulls through the loads,
the cell draws 13 to 74 uA from VDD.

The figures below are from schematic runs. The bench drives P and N as jt_cml2cmos_1 does,
with an npn13G2 pair on a 2.5 kOhm rppd whose bases swing 0.23 V under the corner's VCS
(1.10, 1.04 and 0.95 V at -40, 25 and 125 C) with 30 ps edges. P and N carry 10 fF of wire
each and Y carries 5 fF, about a D input of sg13g2_dfrbp_1 and its wire. The levels and
the cell's own current are read at the end of a 4 ns hold in each state. A 1 GHz burst
follows, and the delays (from the crossing of A and AN to Y at VDD/2) and the duty are
taken on its eighth cycle.

=======  ======  =====  ======  ===========  ========  ========  ========  =====
Process  VDD     Temp   Y low   VDD - Y hi   Current   Rise      Fall      Duty
=======  ======  =====  ======  ===========  ========  ========  ========  =====
tt       1.20 V  25 C   0 mV    0.3 mV       31-33 uA  200 ps    174 ps    47 %
tt       1.08 V  -40 C  0 mV    0 mV         18-21 uA  234 ps    199 ps    47 %
tt       1.08 V  125 C  0.1 mV  0.6 mV       29-31 uA  202 ps    201 ps    50 %
tt       1.32 V  -40 C  0 mV    0.4 mV       34-36 uA  195 ps    149 ps    45 %
tt       1.32 V  125 C  0.3 mV  11.5 mV      51-52 uA  176 ps    164 ps    49 %
ss       1.08 V  125 C  0 mV    0.1 mV       21-23 uA  252 ps    254 ps    50 %
ss       1.08 V  -40 C  0 mV    0 mV         13-15 uA  291 ps    250 ps    46 %
ss       1.32 V  -40 C  0 mV    0 mV         26-27 uA  234 ps    181 ps    45 %
ss       1.32 V  125 C  0 mV    2.6 mV       38-39 uA  211 ps    202 ps    49 %
ff       1.32 V  -40 C  0 mV    4.3 mV       48-49 uA  160 ps    122 ps    46 %
ff       1.08 V  -40 C  0 mV    0 mV         27-30 uA  184 ps    159 ps    48 %
ff       1.08 V  125 C  0.4 mV  3.2 mV       42-43 uA  162 ps    162 ps    50 %
ff       1.32 V  125 C  1.7 mV  27 mV        69-74 uA  146 ps    135 ps    49 %
=======  ======  =====  ======  ===========  ========  ========  ========  =====


The first row of each process is the corner's own supply and temperature, where the
delay, rate and duty rows are judged. The netlist that ``signoff extract`` writes gives 215,
274 and 170 ps there in the same bench. At ss, 1.08 V and -40 C the rise delay is 291 ps
in the schematic and 313 ps extracted, over the 300 ps of the delay row, which is not
judged at that temperature. Steering 80 uA instead of 100 uA (a swing of about 0.2 V)
adds up to 27 ps at ss and 125 C, and in those runs (the three corners, ss at -40 C and ff
at 125 C) Y stays within 50 mV of both rails.

The cell is 21 sites wide, 10.08 by 3.78 um (38.1 um2), a LEF CLASS CORE macro on CoreSite
with SYMMETRY X Y. The rails, the n-well from 1.75 um, the p+ band of the PMOS row and
both tap strips match sg13g2_stdcell at the sides, and the abutment check places the cell
beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 in every flip. The resistors
lie along the cell at the left, RT at the bottom and RP and RN above it. RP and RN share
one SalBlock with 0.18 um of poly between them, and its top keeps 0.23 um from the tap
strip that a flipped row above shares with this one (Sal.d). The MOS stand in two rows at
the right, the inverter first and then the pair under the mirror, so that D and X run
straight up in Metal1. P and N run in Metal2 from the pair's gates to the resistor heads,
and those Metal2 pieces are the pins. Y is a 0.3 um wide Metal1 column.

jt_cnt4_1
---------

The counter is a binary ripple counter of four identical slices behind a head of jt_or3_1
and V0 (a jt_vtb_1), with its own jt_ref_1 in the middle of the row. One table in
``python/jatrace/counter.py`` names the cell of every position, and the same file holds the
polarity. V[i+1] takes A from QN[i] and AN from Q[i], so each stage toggles when the stage
before it falls and the counter counts up. C[i] takes A from YN and AN from Y, so P[i]
follows Q[i] and N[i] is its complement. The tiler writes ``cells/jt_cnt4_1.spice``
(instances only, committed with its generator) and the layout from that table, so a faster
V0 or T[0] is a change of one line.

==========  ==========================  ==============================================
Position    Cells                       Inputs
==========  ==========================  ==============================================
head        xgate (jt_or3_1), xv0       A, B and C; V0 takes Y and YN of the OR/NOR
slice i     xt<i>, xv<i+1>, xc<i>       T[i] clocked by V[i]; V[i+1] from QN[i] and Q[i]
reference   xref, between xc1 and xt2   VCS, VBB and VMB on the tracks of every cell
==========  ==========================  ==============================================

``tests/test_counter_table.py`` reads the netlist back. It checks every pair against the
polarity, and steps the netlist as logic through 20 hits on A, B and C in turn. A table
with one pair crossed fails the first test. Crossing all four buffer pairs at once would
pass the second, because the converters then invert the down count back into an up
count, so the read-back of the pairs is the test that matters.

The layout abuts the fifteen cells in table order and adds no width, so the row is
804.96 um wide and 9128.2 um2, or 2282.1 um2 per bit against the goal of 2400 um2. The
hand sum of a slice (83.52 + 57.6 + 14.4 um) and a quarter of V0, the OR/NOR and the
reference (57.6 + 34.56 + 90.72 um) over the 11.34 um pitch gives 2282.06 um2, which a test
compares with the generator's figure. The bias tracks and the rails join by abutment. The
signals are routed by a small maze router (``python/jatrace/tile.py``) on a 0.48 um grid on
Metal2 to Metal4, around every shape of the cells, and never on the tracks. Long runs are
on Metal4, which the cells leave almost free. The clock pair of V2 crosses jt_ref_1 and is
the longest, at 168 and 121 um.

============  =========  ========================================  ==============================================
Pin           Layer      Place                                     Signal
============  =========  ========================================  ==============================================
A, B, C       Metal2     left edge, y = 2.4, 8.64 and 9.12 um      LCML hits, at least 167 ps wide at 50 %, with
                                                                   20 to 80 % edges within 240 ps
P0 to P3      Metal2     top edge, above the P pin of xc0 to xc3   collector currents to jt_cml2cmos_out_1
N0 to N3      Metal2     top edge, above the N pin of xc0 to xc3   collector currents to jt_cml2cmos_out_1
VCC, VEE      TopMetal1  feed pads on the VCC and VEE rails        supply
============  =========  ========================================  ==============================================

The hit width is that of the 3.0 GHz ``cnt4_rate`` bursts, and the edge limit is the
largest input transition of the Liberty. A narrower hit can be lost after idle, because
V0's clock then does not reach its full amplitude. A hit with much slower edges can make
T[0] toggle on both edges, so a slow signal must be squared up before it reaches the
counter.

The counter has no reset and powers up at an arbitrary count. A reader therefore takes a
baseline count before the first hit and works with differences. The Verilog model starts
at 0, which the silicon does not.

VCC and VEE enter only at the feed points, at both ends and at every slice boundary,
including both sides of the reference: x = 2.31, 94.56, 247.68, 403.2, 493.92, 649.44
and 802.65 um, at most 155.5 um apart against the limit of 200 um. Each feed point is a
4.62 um TopMetal1 pad over five TopVia1 on the Metal5 rail, for VCC and VEE alike. The
pads are the only VCC and VEE pins of the macro, and they are plain pins, not abutment
shapes. A pad keeps the 1.64 um TopMetal1 space from the capacitor plates of a jt_vtb_1,
so the feed at the boundary of V0 and slice 0 sits 2.4 um inside xt0. The generator
raises on a gap past 200 um. The rail script of the next step takes the same points as
its ground, and prints as ``rails.vee_drop_mv`` the largest VEE difference between the
reference and any emitter resistor.

The extracted counter carries 1296 fF of wiring. The Y pin of jt_vtb_1 sits at its left
edge and YN at its right, so every Y clock net is longer than its YN partner: y1 has
32.9 fF and yn1 24.6 fF, and in slice 2, whose clock pair crosses the reference, y2 has
49.0 fF and yn2 41.0 fF. The count rate and the clock amplitude of those slices are
measured with that load.

The ``cnt4_tran`` bench counts 40 hits on A, 2 ns apart, and reads each step through P and
N across 2.5 kOhm loads from vddl with 20 fF of wire, 0.1 ns before the next hit. A bit
counts as read when P - N is beyond 100 mV. The bench holds the four Q and QN nets at
count 15 through the operating point. Left free, the operating point balances every latch,
and at ff the latches then resolve during the idle time through a NaN in the npn13G2
self-heating model that stops ngspice. The judge assumes nothing about the first count
all the same.

======  ===============  ========  ========================
Corner  sequence_errors  Power     Least |P - N| at a read
======  ===============  ========  ========================
tt      0                6.08 mW   200 mV
ss      0                4.86 mW   172 mV
ff      0                7.23 mW   234 mV
======  ===============  ========  ========================

These are the extracted counter's figures from ``signoff sim signoff/jatrace.toml
cnt4_tran`` on the tree that added the counter. Power is the mean VCC current over the
burst times VCC, with the P and N loads on their own vddl.

The worst time from a hit to the last P or N crossing before the next hit is 1032, 1212
and 878 ps at tt, ss and ff (``hit_to_pn_ps``).

The ``cnt4_rate`` bench sends bursts of 7, 8, 15 and 16 hits on A, each after 2 ns of idle,
and passes a rate when every burst added exactly its own count to the settled count read
through P and N. The burst of 16 alone would pass a stuck counter, so the four are judged
together. Three steps bisect 2 to 6 GHz, so the figure is 0.5 GHz coarse. The counter
reaches 3.0 GHz at tt and ss and 3.5 GHz at ff, against the 4 GHz of ``cnt4_rate``. Every
failure is the first burst, which starts at count 15, so its first hit carries through all
four slices. Probed at tt and 3.5 GHz, T[0]'s first toggle after idle takes 157 ps and the
next 76 ps, so Q[0]'s first half period is about 180 ps, and V[1] does not pass it. The
later bursts, which start at 6, 14 and 13, all pass. This is the first-edge weakness of
the clock buffer (``vtb_clock_amp``), and the speed step addresses it with jt_vtb_2 as V0
and jt_tff_2 as T[0].

============================  ===============  ===============  ===============
Figure                        tt               ss               ff
============================  ===============  ===============  ===============
max_count_ghz                 3.0              3.0              3.5
current_supply_pct, -40 C     -0.94 %          -0.95 %          -0.95 %
current_supply_pct, 125 C     -1.68 %          -1.90 %          -1.73 %
vs_min_v, -40 C               1.638 V          1.650 V          1.634 V
vs_min_v, 125 C               1.169 V          1.192 V          1.161 V
vce max_v, -40 C              1.347 V          1.344 V          1.346 V
vce max_v, 125 C              1.361 V          1.356 V          1.358 V
rails vee_drop_mv (125 C)     0.93 mV          1.31 mV          0.73 mV
rails vcc_sag_mv (125 C)      0.73 mV          0.96 mV          0.56 mV
============================  ===============  ===============  ===============

The rows are from ``signoff sim`` of ``cnt4_rate``, ``cnt4``, ``vce`` and ``rails`` on the
extracted counter of the tree that added those benches. The ``vce`` and ``rails`` rows are
at 2.1 V, the others at each corner's own supply.

* ``current_supply_pct`` is the largest change of an emitter resistor's voltage from 2.0 V
  to 1.8 or 2.1 V, over every flip-flop latch (ME, SE), buffer tail (E1), converter (E)
  and the OR/NOR's source (E5). The worst is always at 1.8 V, in the buffer tails at
  -40 C and in the flip-flops at 125 C. The buffers' mirror emitters move by -18 to +11 %,
  by design (equation (12)), and are printed apart.
* ``vce`` holds the counter at counts 0 and 15 and then sends 5 hits at 2 ps from 15, so
  every clock crosses both ways. At 125 C the peak is the slave clock transistor of T[0]
  (xt0_xq11) at the first hit, 1.358 V at ff against 1.36 V in the plan's schematic
  table. At -40 C the reference's VBB transistor (xref_xq11) sets it, at 1.34 V idle and
  1.35 V counting, a device that the plan's breakdown table does not list.
* ``rails`` builds the Metal1 and Metal5 rails of the drawn counter as two lines joined at
  each via stack, with the kit's sheet resistances at the run's temperature, the currents
  of a settling run of the extracted counter at their devices' places, and ground at the
  LEF's feed pads, the block's grid above them taken as ideal. The via stacks carry much
  of the drop, because every Metal1 current climbs to Metal5 before it reaches a pad. Fed
  only at its two ends, the same counter lifts 14.4 to 16.4 mV, over the limit of 10 mV.

Block
-----

The routed block places jt_cnt4_1 as a fixed macro, four jt_cml2cmos_out_1 in the CMOS row
above its pin edge, and a 4-bit capture register of sg13g2_dfrbp_1 clocked by the CMOS
READ strobe. Each output cell sits with its P and N pins over the converter pins that drive
them, so the P and N wires in the routed block are 0.5 to 1.1 fF, against the 20 fF that
the benches assume. ``make block`` takes it through the flow in ``$FLOW_HOME`` with our LEF,
Liberty and GDS added, prints the P and N capacitances from the flow's final SPEF and fails
above 20 fF, and signoff's ``routed`` check runs DRC and LVS on the result. VCC is a second
supply, whose TopMetal2 stripe lands on the counter's feed pads, and the counter's VEE pads
join VSS. ``block/README.md`` gives the floorplan, the pins and the flow settings.

READ must rise at least ``read_after_hit`` after the last hit on A, B or C, and the block's
SDC sets it to 2.0 ns. The counter macro has no timing arcs, so STA cannot time the path
from a hit to a D input, and ``make read-rule`` adds it up instead at ss:

======================================  =======  ==============================================
Part                                    Time     Source
======================================  =======  ==============================================
hit to the last P or N crossing         1212 ps  ``hit_to_pn_ps`` of ``cnt4_tran`` at ss
jt_cml2cmos_out_1, P to Y               308 ps   our Liberty at ss, the worst over every input
                                                 transition, at D and the routed wire
route from Y to D                       0.2 ps   R times C of the net in the block's SPEF
setup of sg13g2_dfrbp_1                 242 ps   the kit's Liberty at ss, at Y's transition
total                                   1763 ps  237 ps under ``read_after_hit``
======================================  =======  ==============================================

The flow's timing report holds no path from the output cell to D, because nothing launches
it, so the route is bounded by the net's R times C. ``python/jatrace/read_rule.py`` fails
the make when the constraint is shorter than the total, and a unit test shows that 1 ps
short fails. The figures are from ``make read-rule`` on the tree that added the rule.

Beside the kit
--------------

The ``kit`` bench runs sg13g2_dfrbp_1 from the kit's own netlist under ``$PDK_ROOT``, used
as it is, with QN fed back to D, RESET_B at VDD and the corner's vddl as supply. It is
judged as ``tff_tran`` judges jt_tff_1: the same 8-edge bursts after idle, the same toggle
judge and search (from 1 GHz, since the kit cell toggles under 2 GHz at ss), 10 fF on Q and
on QN, and the energy per output toggle at a 1 GHz clock. Four of them wired as a ripple
counter, each QN to its own D and to the next stage's clock, are judged with the bursts of
``cnt4_rate``. The figures are quoted, never a pass mark, and the kit's netlist is a
schematic with no wiring parasitics while ours are extracted.

At tt the kit cell toggles to 2.83 GHz, where an earlier schematic run at 1.2 V and 27 C
into 2 fF gave about 3.7 GHz. Throwaway runs at tt found the load on QN to be the cause.
QN drives D inside the toggle loop, and with 2 fF on Q and nothing on QN the cell reaches
3.6 GHz, while 10 fF on QN brings it to 2.9 GHz, and the load on Q makes no difference.
Clock edges of 10 ps instead of 30 ps add 0.1 GHz, which gives the 3.7 GHz. The six-step
search moves in 0.2 GHz steps near there, so it reports 2.828 GHz for a limit of 2.90 to
2.95 GHz. We keep 10 fF on both outputs, as jt_tff_1 has, because its QN load is also
inside its loop.
