Flow: adders mapped as ripple carries
=====================================

Symptom
-------

The first run of the stock flow on ``pucon_ctrl`` (``SYNTH_ARGS = -noabc``
and the platform's defaults) ended its floorplan with a setup slack of
−17.5 ns at the slow corner (ss, 100 °C, 1.60 V). The synthesised netlist,
timed at that corner on wire loads with the reset tree left out, had a worst
slack of −21.3 ns. Its longest paths ran through chains of
``sky130_fd_sc_hd__fa`` cells and of ``maj3`` gates, one a bit.

Cause
-----

sky130hd's ``ADDER_MAP_FILE`` maps every extracted full adder to the kit's
``fa`` cell, which takes about 1 ns a bit at the slow corner, and ABC's speed
script rebuilt the remaining adders as ripple carries. A lone 16-bit
subtraction kept its prefix tree under the area script and lost it under the
speed script.

Fix
---

``flow/config.mk`` empties ``ADDER_MAP_FILE`` and sets ``ABC_AREA = 1``. The
same RTL then synthesised to a worst slack of −4.6 ns on wire loads (−10.0 ns
with the map file emptied alone). The rest of the miss was in the
controller's logic (``doc/failures/ctrl-next-state-depth.rst``).
