.subckt coil outp outn vss
lhalfp outp midp 1n
rloss midp midn 3.217 $ q of 10 at 2.56 ghz
lhalfn midn outn 1n
cshuntp outp vss 60f
cshuntn outn vss 60f
.ends
