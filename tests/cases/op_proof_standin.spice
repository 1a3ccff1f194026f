* a stand-in LNA of ideal elements with figures known by hand
.subckt lna vdd vss inp inn outp outn
I1p inp outp 3.4m
I1n inn outn 3.4m
I3p outp vss 2.5m
I3n outn vss 2.5m
R5 outp vss 500
R6 outn vss 500
* input resistance behind a DC block
Rinp inp xp 40
Cxp xp vss 1
Rinn inn xn 40
Cxn xn vss 1
Eg1 g1 vss inn vss 0.5
Eg3 g3 vss inn vss 0.7
Gp vss outp inp inn 0.02
Gn vss outn inn inp 0.02
.ends lna
