Liberty and Verilog views
=========================

The characteriser hands each corner over as a plain Python model of the library. Two
writers turn it into the timing views: ``python/jatrace/liberty.py`` writes the Liberty
library of the corner, and ``python/jatrace/verilog.py`` adds delays from the typical
Liberty to the behavioural Verilog of a cell. Both are run from the command line::

    python -m jatrace.liberty MODEL.json build/lib/jatrace_tt.lib
    python -m jatrace.verilog jt_tff_1 build/lib/jatrace_tt.lib verilog/src/jt_tff_1.v \
        build/verilog/jt_tff_1.v --point 1 1

The Verilog writer and the unit tests read Liberty through the PyPI package
``liberty-parser``, which ``make deps`` and ``.ci/run`` install.

Liberty
-------

Each library has one operating condition, named after the corner, with the corner's
supply and temperature. The units are the customary ones:

=================  =====================
Quantity           Unit
=================  =====================
time               ns
voltage            V
current            uA
capacitance        pF
resistance         kOhm
leakage power      nW
internal energy    pJ (pF times V²)
=================  =====================

The voltage map holds VCC at the corner's ``vdd``, VEE at 0 V and VDD at the corner's
``vddl``. VDD serves the CMOS cells, and no CML cell uses it. Every distinct pair of
indices gets one ``lu_table_template`` and one ``power_lut_template``, named by size
(``delay_template_3x4``), and a second grid of the same size gets a numeral suffix. The
tables still repeat their own indices. Numbers are printed with six significant digits,
so two runs of the same model agree far within the 1 % that signoff allows.

The differential clock input carries ``complementary_pin``, and only CLK is marked as the
clock. Leakage is written per static state with its ``when`` condition, and every power
group is tied to the primary power pin.

The writer never fills in a value. It stops with an error on:

* a timing arc that lacks one of its four tables, or an output with a function that has
  no arc or no internal power for one of its arcs,
* a table whose shape differs from its indices, or an index that is empty or does not
  rise strictly,
* a second arc of the same type, or a second internal_power group, from the same pin of
  an output, since arcs carry no ``when``,
* a pin without a direction, or an input without a capacitance,
* a value that is not a finite number, a name that is not a pin of the cell, or a key the
  writer does not know.

Only delay arcs (``combinational``, ``rising_edge``, ``falling_edge``) are written so far.
Setup, hold and recovery arcs come with the first cell that has a data input.

Verilog
-------

The committed ``verilog/CELL.v`` is a generated file. The behavioural model without
timing is kept in ``verilog/src/CELL.v``, and the writer copies its module unchanged and
adds ``timescale 1ns/1ps`` and a ``specify`` block. An edge arc becomes
``(posedge CLK => (Q : 1'bx)) = (rise, fall);`` and a combinational arc becomes
``(A => Y) = (rise, fall);``. An output with arcs from several inputs, as in a gate, gets
one path from each.

Every delay is the ``cell_rise`` and ``cell_fall`` entry of the typical corner at one grid
point, given as positions in index_1 and index_2 counted from 0. ``make`` passes the
``reference`` point of the cell's description (``--point 1 1`` for jt_tff_1, the second
input transition and the second load). The header of the file names the
Liberty file and the transition and load of that point, and every arc of the cell must
have the same values there. The writer stops if a module output has no arc in Liberty, an
arc has no ``cell_rise`` or ``cell_fall``, an arc is conditional, or an input carries a
constraint arc.
