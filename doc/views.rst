Integration views
=================

The SoC places PUCON from four files in ``build/views``. One command writes
them from a clone, after it has drawn ``dco_core`` into ``build/dco_core.gds``
(the ``layout`` target)::

   make views

It needs Magic, OpenROAD, Verilator, Icarus Verilog, ngspice and the SKY130
PDK under ``$PDK_ROOT``. Each view is written under its own name in a scratch
folder, checked there and only then moved into ``build/views``, so a view that
fails its check is never left behind.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - File
     - Contents
     - Made by
   * - ``pucon_ctrl.sdc``
     - timing constraints of ``pucon_ctrl``, with ``early`` launched from the
       falling edge of ``clk_ref`` at the clock's root, 0.05 to 0.4 ns after it
     - copied unchanged from ``flow/pucon_ctrl.sdc``, the constraints of the
       logic's OpenROAD flow
   * - ``pucon_analog.spice``
     - every subcircuit that ``pucon_analog`` uses, leaves first, in one
       include file, with ``dco_core`` as its schematic
     - ``layout/views.py spice`` from ``spice/*.spice``, then read back and
       loaded into ngspice under one ``pucon_analog`` with the PDK's tt section
   * - ``pucon_ctrl.sv``
     - the five files of ``rtl/`` in dependency order, the clock gate as its
       simulation model unless ``PUCON_CLOCK_GATE_CELL`` is defined
     - ``layout/views.py sv``, then ``verilator --lint-only -Wall`` from
       ``pucon_ctrl`` and from ``pucon_pvt_map`` and ``iverilog -g2012`` on the
       file alone
   * - ``dco_core.lef``
     - abstract of the drawn core
     - Magic (``layout/dco_core_lef.tcl``) from ``build/dco_core.gds``, then
       read back into OpenROAD by ``layout/views.py lef``

No Liberty view is written. The analog part is judged by its SPICE benches,
and its only digital neighbour is ``pucon_ctrl``, which the SDC constrains.

Analog netlist
--------------

The file holds no ``.include`` and no ``.lib``. Its devices are the PDK's
subcircuits by name, so the user's deck selects the models, for example::

   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include build/views/pucon_analog.spice

The library's ``ss`` and ``ff`` sections keep resistors and capacitors
nominal, whereas the sign-off's ss and ff corners also take them high and low.
The file sets ``wire``, the scale of every estimated wire load, to 1. The
sign-off uses 1.1 at ss and 0.9 at ff.

``dco_core`` is the only drawn block. The file holds its schematic, the
netlist that LVS compares the drawing against. The benches simulate Magic's
capacitance-only extraction instead, which
``signoff extract signoff/dco_core.toml dco_core`` writes into
``build/extracted/dco_core.spice``. It has the same name and the same 69 ports
in the same order, so its definition can replace the schematic's.

The read-back fails on a subcircuit that is used but not defined, on a device
that the PDK's combined library does not define, on an instance whose node
count differs from its subcircuit's ports, on a parameter without a value and
on any ``.include`` or ``.lib`` line.

Abstract of dco_core
--------------------

The macro is ``CLASS BLOCK``, 184.1 × 180.0 µm, the extent of the drawing.
The drawing's origin lies on the cell's axis, so the LEF keeps the drawing's
coordinates and places the lower-left corner with ``ORIGIN 92.300 117.400``.
Coordinates below are from the lower-left corner, as placed.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 10 48

   * - Pin
     - Direction
     - Use
     - Layer
     - Shape
   * - ``outp``, ``outn``
     - INOUT
     - ANALOG
     - met4
     - 1.8 µm wires at x = 89.7 and 93.1 µm, from y = 140.25 and 141.55 µm up
       to the top edge, where the coil connects
   * - ``tail_gate``
     - INPUT
     - ANALOG
     - met2
     - 0.55 µm wire from the left edge to x = 77.1 µm, at y = 145.4 µm
   * - ``trk0`` to ``trk63``
     - INPUT
     - SIGNAL
     - met2
     - 0.3 µm wires from the bottom edge up to y = 112.2 µm on a 2.6 µm
       pitch, even codes left of the axis and odd codes right, the lowest
       codes next to it
   * - ``vdd``
     - INOUT
     - POWER
     - met3
     - 2 µm strap at x = 0.5 µm, full height
   * - ``vss``
     - INOUT
     - GROUND
     - met3
     - 2 µm strap at x = 3.0 µm, full height

Each pin is the drawn rectangle under its label in the GDS. The straps at the
right-hand edge carry the same ``vdd`` and ``vss`` but have no labels, so they
lie inside the obstruction. ``lef write -hide`` obstructs li1 to met3 over the
whole cell apart from the pins, and met4 up to y = 142.55 µm, over the
capacitors and the banks. Above that line the drawing has no met4 other than
``outp`` and ``outn``, so met4 over the pairs and met5 everywhere are open to
the SoC's router. A routing blockage there keeps the SoC's nets away from the
tank wires.

The read-back fails unless the macro is a block of the drawing's size and
origin, every port of ``spice/dco_core.spice`` is a pin and no other pin
exists, every pin has a ``DIRECTION``, ``vdd`` is ``USE POWER`` and ``vss``
``USE GROUND`` and no other pin is a supply, every pin lies on its label's
layer, covers the label and is at least the layer's minimum width, and every
metal of the drawing is obstructed.
The figures above are those of the LEF that ``make views`` wrote from the
drawing of commit 9ddf7a8 on a clean clone.
