# Routed block

The block puts the counter jt_cnt4_1 in front of a capture register, as a user of the library would. The counter is a fixed hard macro. Its P and N collector currents go straight to four jt_cml2cmos_out_1 in the CMOS row above it, and each output cell's Y is captured by an sg13g2_dfrbp_1 on the rising edge of READ. The register is never reset, so its RESET_B is tied high by sg13g2_tiehi cells (the flow's tie repair gives each flip-flop its own).

| pin | direction | use |
|---|---|---|
| A, B, C | input | LCML hits into the counter, never buffered, each at least 167 ps wide at 50 % with 20 to 80 % edges within 240 ps |
| READ | input | capture strobe, after the last hit has settled |
| COUNT[3:0] | output | captured count, arbitrary after power-up |
| VDD | supply | 1.2 V for the CMOS rows |
| VCC | supply | about 2.0 V for the counter |
| VSS | supply | common ground, joined to the counter's VEE |

The hit width is that of the 3.0 GHz `cnt4_rate` bursts, and the edge limit is the largest input transition of our Liberty. A narrower hit can be lost after idle, and a hit with much slower edges can make T[0] toggle on both edges, so a slow signal must be squared up before it reaches A, B or C. The counter has no reset and powers up at an arbitrary count, so the reader takes a baseline COUNT before the first hit and works with differences. The Verilog model of jt_cnt4_1 starts at 0, which the silicon does not.

## Floorplan

| item | place (um) |
|---|---|
| die | 845.28 by 64.26 |
| core | (20.16, 18.90) to (825.12, 45.36), seven rows |
| jt_cnt4_1 | origin (20.16, 21.72), R0, fixed |
| CMOS rows | the two rows from y = 34.02, 0.96 um above the counter |
| jt_cml2cmos_out_1 | x = 256.32, 411.84, 658.08 and 813.60 in the first row, fixed |
| sg13g2_dfrbp_1 | abutting each output cell on its left, fixed |

The core is exactly as wide as the counter, and the four rows that the counter overlaps are cut. `place.tcl` places the macro, and `rows.tcl` cuts the rows and places each output cell with its P and N pins centred over the counter pins that drive them. Only the tie cells and the clock buffers are left to the placers.

## Power

The power ring and the TopMetal1 straps of VDD and VSS follow the platform's grid. The counter's feed pads are TopMetal1 squares in two bands, VEE along its bottom 2 um and VCC along its top 2 um. One 2 um TopMetal2 stripe lies over each band and is joined to every pad by TopVia2. The VSS stripe ends on the ring, and the VCC stripe runs to both sides of the die, where it is the VCC pin.

## P and N wires

The counter benches assume 20 fF of wire on each P and N net. `make block` reads the flow's final SPEF (6_final.spef, from OpenRCX) with `python -m jatrace.wire_capacitance` and fails above that.

| net | bit 0 | bit 1 | bit 2 | bit 3 |
|---|---|---|---|---|
| P, fF | 0.61 | 0.69 | 0.63 | 0.53 |
| N, fF | 0.79 | 1.07 | 0.86 | 0.75 |

## Flow notes

- The platform builds its Liberty list from the corner lists alone, so the counter's pins-only Liberty (build/macro/jt_cnt4_1.lib, from `python -m jatrace.macro_lib`) is added to ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS as well as ADDITIONAL_LIBS. It stays out of build/lib/, whose files signoff compares with lib/.
- The flow's GDS merge puts like-named cells of different files into one. With the PCell variants' plain names (rppd, pmos) that changed the counter's layout and broke LVS, so `python -m jatrace.build` names every inner cell of a GDS after its top cell (python/jatrace/unique_cells.py).
- With so few movable cells in rows 805 um long, the Nesterov placer diverges, so global placement stops after its initial placement.
- DONT_BUFFER_PORTS keeps the flow from putting CMOS buffers on the hit inputs.
