Characterisation
================

Every Liberty figure is simulated on ``build/extracted/CELL.spice``, the netlist that
``signoff extract`` writes, with the kit's corner libraries as the configuration's corners
name them (process, res, cap and hbt sections, temperature, ``vdd``, ``vddl`` and ``vcs``).
The characteriser is ``python/jatrace/characterise.py``. It reads the corners, ports,
``levels``, ``legal`` and ``start`` of each cell from ``signoff/jatrace.toml`` and the rest
from the cell's own description, ``cells/CELL.toml``: the kind of cell, its arcs, the
functions of its outputs and the table indices.

Each ngspice run is its own process with one thread, in its own folder under
``build/char/CELL/CORNER/``, and the runs of a corner are spread over all cores. Seeds
are fixed, every transient has a 2 ps maximum step, and a search takes at most six steps.
A run that fails, does not parse or leaves a table entry without a value stops the
characterisation with the run's name, so no table ever holds a default.

Measurement
-----------

================  ==========================================================================
Figure            Definition
================  ==========================================================================
Input edge        straight ramp between the pin's own ``levels``, 20 to 80 % in the index
                  time; a differential partner moves the opposite way
Delay             input crossing at 50 % of its levels to output crossing at 50 % of the
                  output's own swing, from its value before the edge to its value at the
                  end of the clock phase
Transition        20 to 80 % of the same output swing
Capacitance       charge into the pin over a clock edge, less the current it settles to,
                  over the pin's swing, the mean of the rising and falling edge
Pulse width       least high or low clock pulse, at its 50 % points, after which the cell
                  still toggles, from six bisection steps
Leakage           VCC power after 10 ns in each static state of clock and output
Internal energy   VCC energy from 0.1 ns before the edge to 1.9 ns after it, less the
                  current at the end of that window, shared equally by the two outputs
================  ==========================================================================

Reduced-swing outputs (LCML, 300 mV under VCC) are therefore measured on the levels they
really reach, which differ a little between a holding and a transparent latch.

The internal energy of a CML cell is a few femtojoules, because its supply current hardly
changes when it switches. The supply current also drifts by about 0.3 % for nanoseconds
after an edge, as the transistors that took over the current warm up, and over a 2 ns
window that drift is worth more than the switching energy. The figure therefore depends on
the window, and ``[models] differs`` in the configuration tells signoff that ours is taken
over a fixed window. ``tests/test_characterise.py`` checks the energy integral on a
capacitor charged through a switch (C V² from the supply).

jt_tff_1
--------

jt_tff_1 is of kind ``toggle``. Each table point is one run with two rising clock edges, so
that Q and QN rise once and fall once. The grid covers the edges that jt_vtb_1 can give and
the loads of one or two LCML inputs with their wire:

=======================  =======================================
Index                    Values
=======================  =======================================
input transition (ps)    5, 15, 30, 60, 120, 240
output load (fF)         1, 3, 6, 10, 18, 30
=======================  =======================================

Capacitance and pulse width are taken at the second transition (15 ps), and the Verilog
delays at the second transition and the second load.

A corner takes 53 runs: 36 table points, one capacitance run, six steps for each pulse
width and four static states. On the 8-core machine a corner took about 25 s of wall time
and 110 s of processor time (``time make liberty``), so about a minute per corner is to be
expected on two cores.

========  ===========  ==============  ================  ===========  ========
Corner    CLK, CLKN    Pulse high/low  Clock to Q        Clock to QN  Leakage
========  ===========  ==============  ================  ===========  ========
tt        18 fF        66 / 60 ps      73 / 86 ps        76 / 92 ps   404 uW
ss        20 fF        78 / 72 ps      94 / 113 ps       96 / 119 ps  333 uW
ff        16 fF        54 / 48 ps      57 / 68 ps        61 / 72 ps   474 uW
========  ===========  ==============  ================  ===========  ========

The delays are rise and fall at 15 ps and 3 fF, read from ``lib/jatrace_CORNER.lib``.
