# jatrace

jatrace is a small bipolar cell library for IHP SG13G2, built on the low-voltage series-gate (LSG) technique of "A Voltage Compensated Series-Gate Bipolar Circuit Operating at Sub-2 V" (Sato et al.). Its first product is a fast hit counter placed in front of CMOS pixel logic made of sg13g2_stdcell. Every cell is drawn by our own klayout.db generators from the kit's SG13_dev PCells, is characterised on its extracted netlist, and tiles on one 11.34 µm pitch.

## Supply and levels

The bipolar part runs between a positive VCC and the common ground, which is also the substrate and the CMOS VSS.

| net | nominal | range |
|---|---|---|
| VEE | 0 V | substrate, the same net as VSS |
| VCC | 2.0 V | 1.8 to 2.1 V |
| VDD | 1.2 V | 1.08 to 1.32 V (sg13g2_stdcell supply) |

| signal | high | low |
|---|---|---|
| LCML logic (Q, QN, OR/NOR outputs, VTB inputs) | VCC | VCC − 0.30 V |
| VBB | VCC − 0.15 V | |
| VCS | VEE + Vbe + 0.25 V | |
| VTB output (clock, converter drive) | VCS | VCS − 0.23 V |

Each gate switches 100 µA, set by VRE = 0.25 V on an rppd emitter resistor of 2.5 kΩ, into rppd loads of 3 kΩ. doc/supply.rst gives the headroom figures and the held swing of the flip-flop.

## Cells

| cell | function | signal pins | state |
|---|---|---|---|
| jt_tff_1 | LSG master-slave toggle flip-flop, toggles on the rising edge of CLK | CLK, CLKN (VTB levels); Q, QN (LCML) | layout, schematic, LEF, Liberty at tt, ss and ff, timed Verilog |
| jt_ref_1 | reference generator | VCS, VBB, VMB (outputs) | layout, schematic, LEF, ref bench |
| jt_vtb_1 | VEE-traced buffer, the clock driver; Y follows A | A, AN (LCML); Y, YN (VTB levels); VCS, VMB (bias) | layout, schematic, LEF, Liberty at tt, ss and ff, timed Verilog |
| jt_or3_1 | LCML 3-input OR/NOR | A, B, C (LCML against VBB); Y, YN (LCML); VBB, VCS (bias) | layout, schematic, LEF, Liberty at tt, ss and ff, timed Verilog |
| jt_cml2cmos_1 | CML-to-CMOS converter, CML side | A, AN (VTB levels); P, N (currents) | layout, schematic, LEF, untimed Verilog |
| jt_cml2cmos_out_1 | CML-to-CMOS converter, CoreSite output cell | P, N; Y (CMOS) | layout, schematic, LEF, Liberty at tt, ss and ff, timed Verilog |
| jt_cnt4_1 | tiled 4-bit ripple counter of the cells above, with its own jt_ref_1 | A, B, C (LCML hits, at least 167 ps wide at 50 %, 20 to 80 % edges within 240 ps); P0 to P3, N0 to N3 (currents) | layout, generated schematic, LEF, untimed Verilog, benches of its sequence, rate, supply, Vce and rail drop |

A hit narrower than the 167 ps hits of the 3.0 GHz `cnt4_rate` bursts can be lost after idle, and a hit with much slower edges can make T[0] toggle on both of them, so a slow signal must be squared up before it reaches the counter.

Every CML cell is a LEF CLASS BLOCK 11.34 µm high and a multiple of 0.48 µm wide, with VEE on Metal1 (y = 0 to 1.0 µm) and Metal5 (0 to 2.0 µm), VCC on Metal1 (10.34 to 11.34 µm) and Metal5 (9.34 to 11.34 µm), via stacks at most 10 µm apart, the VCS and VBB tracks on Metal3 at y = 1.47 and 9.87 µm, and the VMB track on Metal4 over VCS at y = 1.47 µm, all from edge to edge. Signal pins are on Metal2 on the 0.48 µm grid. jt_cml2cmos_out_1 is instead a LEF CLASS CORE cell on CoreSite, 3.78 µm high and 21 sites (10.08 µm, 38.1 µm²) wide, with VSS and VDD on Metal1 centred on its bottom and top edges as in sg13g2_stdcell. doc/cells.rst describes each cell, doc/characterisation.rst how the Liberty is measured, and doc/views.rst the Liberty and Verilog writers.

Each cell is delivered as a LEF abstract in lef/, written by our generator from the layout and compared with the rebuilt one by signoff.

| cell | LEF | class | width | area |
|---|---|---|---|---|
| jt_tff_1 | lef/jt_tff_1.lef | BLOCK | 83.52 µm | 947.1 µm² |
| jt_vtb_1 | lef/jt_vtb_1.lef | BLOCK | 57.6 µm | 653.2 µm² |
| jt_ref_1 | lef/jt_ref_1.lef | BLOCK | 90.72 µm | 1028.8 µm² |
| jt_or3_1 | lef/jt_or3_1.lef | BLOCK | 34.56 µm | 391.9 µm² |
| jt_cml2cmos_1 | lef/jt_cml2cmos_1.lef | BLOCK | 14.4 µm | 163.3 µm² |
| jt_cml2cmos_out_1 | lef/jt_cml2cmos_out_1.lef | CORE, CoreSite | 10.08 µm | 38.1 µm² |
| jt_cnt4_1 | lef/jt_cnt4_1.lef | BLOCK, VCC and VEE on TopMetal1 feed pads | 804.96 µm | 9128.2 µm² |
| jt_tff_1_pair | lef/jt_tff_1_pair.lef | BLOCK, two abutted flip-flops for the rc extraction trial | 167.04 µm | 1894.2 µm² |

Every npn13G2 of the CML cells sits at a 5.8 µm pitch. The area is the one that `make` reports and that `signoff run` prints as CELL.area_um2.

A bit of the counter is a flip-flop, a VTB and a converter pair, plus a quarter of V0, the OR/NOR and the reference. jt_cnt4_1 abuts all fifteen cells in one row with no added width, so `make` reports 804.96 µm and 9128.2 µm², which is 2282.1 µm² per bit against the goal of 2400 µm² (goal `area_per_bit_um2`, from jt_cnt4_1.area_um2). VCC and VEE enter the counter only at its TopMetal1 feed pads, at both ends and at every slice boundary, and the CoreSite output cell jt_cml2cmos_out_1 sits in the CMOS rows outside the counter.

## Measured

doc/measured.rst holds the measured figures of every cell at tt, ss and ff and the comparison with the kit's sg13g2_dfrbp_1, generated by python/jatrace/measured.py from the signoff run of commit 00d4988. Its counter line is:

| counter | area per bit | count rate tt / ss / ff | power tt / ss / ff | lowest supply tt / ss / ff |
|---|---|---|---|---|
| jt_cnt4_1 | 2282.06 µm² | 3.0 / 3.0 / 3.5 GHz | 6.08 / 4.86 / 7.23 mW | 1.638 / 1.650 / 1.634 V |
| four sg13g2_dfrbp_1 as a ripple counter (schematic, no wiring) | 52.6 µm² | 3.0 / 2.0 / 4.5 GHz | | |

The count rate misses the 4 GHz row at every corner, because the first hit after idle from count 15 carries through all four slices while T[0]'s first toggle is slow. The row stays open for the speed step (doc/cells.rst). The same counter counts 40 hits 2 ns apart without a wrong step at every corner and keeps every Vce at or under 1.36 V at 2.1 V, and `make read-rule` checks that the routed block's READ comes late enough after the last hit.

![jt_cnt4_1 counting a 40-hit burst at tt and ss (generated by python/jatrace/figures.py)](doc/counter_burst.png)

![Plan view of jt_cnt4_1 with its feed points (generated by python/jatrace/figures.py)](doc/counter_plan.png)

`make figures` draws both pictures from a signoff run into build/figures/ and copies them to doc/.

## Build and check

    make          # layouts, LEF, extracted netlists, Liberty, Verilog and the routed block in build/
    make check    # unit tests, the READ rule of the block, then signoff run signoff/jatrace.toml

The project needs the IHP SG13G2 kit in $PDK_ROOT, KLayout with its Python module ($PYTHON_EXE), ngspice, Magic, Netgen, OpenROAD-flow-scripts in $FLOW_HOME (for the routed block in block/) and the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is a row of signoff/pending, the list of what is not built or not met yet, which every run prints. `.ci/run` installs the packages that the build uses and then runs both commands.

| folder | contents |
|---|---|
| cells/ | schematics, written apart from the layouts |
| block/ | the routed block: structural Verilog, constraints and flow configuration |
| python/jatrace/ | layout generators, LEF, Liberty and Verilog writers, bench helpers |
| lef/, lib/, verilog/ | committed views (generated), compared with the rebuilt ones by signoff |
| verilog/src/ | behavioural models, to which the Verilog writer adds Liberty delays |
| benches/ | testbenches of the spec rows |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests of our own code |
| doc/ | engineering notes |
