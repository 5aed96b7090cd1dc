DCO bench: slow operating point at -40 °C
=========================================

Symptom
-------

At -40 °C the AC sweep of the DCO bench took over five minutes at the
typical corner instead of about 20 seconds. Every AC point needed about
1,260 Newton iterations, and the log showed dynamic gmin stepping failing
before true gmin stepping completed. At the fast corner and -40 °C every
point needed gmin or source stepping.

Cause
-----

A bank switch that is on, with its drain and source both held near ``vss``,
keeps plain Newton iteration from converging in the cold. In
``dco_pvt_bank`` both ends of the switch reach ``vss`` only through the
100 kohm bias resistors, and one such switch between two 100 kohm resistors
to ground shows the fault alone at -40 °C. The acquisition switches show it
at the fast corner. Each AC analysis solves its operating point from the
start, so the cost was paid at every point.

Fix
---

The banks are swept from PVT code 0 and acquisition code 0, so that the
tracking sweep has no PVT or acquisition switch on, and each bank's steps
are added to the others. The sum is checked against the directly simulated
codes 0, 40 and 79 (``superposition_af``). The decks also set
``itl1=30 gminsteps=0``, so that a point which still fails goes to source
stepping after 30 plain iterations, about 200 iterations in all.

Printing the AC results into the log failed once the source stepping notes
appeared, because ngspice writes them to stderr, which can split a printed
line. The results are printed to a file of their own.
