DCO core layout: driver pmos read as a substrate tap
====================================================

Symptom
-------

The first drawing of the bank failed Magic's DRC on every driver pmos with
"P-tap spacing to N-well" and "poly spacing to diffusion tap", and on the
leg capacitors with "MiM cap must surround MiM cap contact", although the
shapes were legal once flattened.

Cause
-----

The well, the tap rows and the shared vss sheet were drawn in the top cell
across all columns, while the devices sat in the tracking unit. Magic
builds its device layers cell by cell when it reads a GDS, so inside the
unit the p diffusion had no n-well over it and was taken for a p tap, and
the leg capacitor's capm had no metal3 under it. The tap rows' contacts in
the top cell also landed on the unit's contacts, which Magic refuses across
cells.

Fix
---

Each unit now carries its own piece of every row (rails, taps and their
contacts, well, vss sheet, tap bus) from one column edge to the other, so
the pieces abut in the array. The top cell fills only the gap across the
axis, without contacts, and the ends of the rows at the straps.
