DCO noise: the sign injections timed out on the extracted core
==============================================================

Symptom
-------

The first whole sign-off with the extracted core failed the model bench at
ff: ngspice timed out after 900 s on the DCO noise estimate's injection
deck. At tt the same deck took 9 minutes.

Cause
-----

The injection deck runs one AC analysis for each device whose noise matters
at 1 MHz, at each of the 32 bias points. On the schematic a pair device was
one instance with ``m``, but the extraction lists every drawn finger as its
own device: 16 for the NMOS pair, 36 for the PMOS pair and 40 for the tail.
The deck grew from a handful of injections to 97, and 3,104 AC analyses.
The names of the fingers also no longer told the pair from the tail, so every
core device fell into the banks' share.

Fix
---

Devices across the same two nodes share one injection, since the transfer
depends only on where the current enters and leaves, so the fingers of one
drawn device cost one injection. In the next whole run the deck took
76 s at tt. Inside ``dco_core`` a device's source now follows from its model
and its gate net (the tail is the ``nfet_01v8`` on ``tail_gate``), which
holds for the schematic and the extraction alike.
