DCO bench: operating point tolerance in the AC sweep
====================================================

Symptom
-------

At the slow corner and -40 °C the summed capacitance map missed the directly
simulated code 79 (every bank on) by 227 aF and code 40 by 65 aF
(``superposition_af``). The four thermometric PVT cells, which are identical,
differed from each other by 30 aF, about one tracking step.

Cause
-----

Each AC point solves its own operating point, and with the default
``reltol`` of 1e-3 the source stepping that the cold corner needs stops
while the floating bottom plates of the PVT cells are still some millivolts
apart from one code to the next. The small-signal capacitance of the large
PVT switches follows those voltages.

Fix
---

The AC sweep sets ``option reltol=1e-6`` and the transients that follow go
back to 1e-3. With the tighter tolerance the four PVT cells agree to 0.01 aF
and the sum of single cells matches the simulated combination to 0.1 aF,
for about 5% more Newton iterations.
