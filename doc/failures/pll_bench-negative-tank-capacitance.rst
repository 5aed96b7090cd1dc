Model bench: negative tank capacitance
======================================

Symptom
-------

The first model bench at tt stopped after the DCO sweep at −40 °C with
``cap_map holds a capacitance that is not positive``, before any model figure
was computed.

Cause
-----

The dco bench reads the tank's capacitance from its differential admittance
at 2.56 GHz, and that admittance includes the coil's susceptance. Every value
of the map is therefore negative (−489 to −307 fF at tt, −40 °C). The dco
bench only takes differences of these values, and so does the frequency map,
which is written relative to its own reference capacitance. The parameter
maps of the model accept positive capacitances only.

Fix
---

Before the maps are handed to the model, every capacitance of the three bank
tables and the reference of the frequency map are raised by the same amount,
so that the lowest capacitance is 1 pF. The sum that the map evaluates is
unchanged, so every code keeps its frequency. The test
``test_raised_maps_keep_every_frequency_and_suit_the_model`` holds the
frequencies of four codes to the unraised map.
