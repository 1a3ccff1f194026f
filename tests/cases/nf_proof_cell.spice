* stand-in lna of the schematic's shape: two units a side but three on M4's, ideal passives
.subckt pair_p da db ga gb sa sb b
XA1 da ga sa b sg13_lv_pmos w=30u l=0.13u ng=4 m=1
XA2 da ga sa b sg13_lv_pmos w=30u l=0.13u ng=4 m=1
XB1 db gb sb b sg13_lv_pmos w=30u l=0.13u ng=4 m=1
XB2 db gb sb b sg13_lv_pmos w=30u l=0.13u ng=4 m=1
.ends pair_p
.subckt pair_n da db ga gb s b
XA1 da ga s b sg13_lv_nmos w=15u l=0.13u ng=2 m=1
XA2 da ga s b sg13_lv_nmos w=15u l=0.13u ng=2 m=1
XB1 db gb s b sg13_lv_nmos w=15u l=0.13u ng=2 m=1
XB2 db gb s b sg13_lv_nmos w=15u l=0.13u ng=2 m=1
XB3 db gb s b sg13_lv_nmos w=15u l=0.13u ng=2 m=1
.ends pair_n
.subckt load a r b
R1 a r 500
.ends load
.subckt gate a r b
R1 a r 100k
.ends gate
.subckt coupling top bot
C1 top bot 1.2p
.ends coupling
.subckt lna vdd vss inp inn outp outn
XM12 outp outn g1 g2 inp inn vdd pair_p
XM34 outp outn g3 g4 vss vss pair_n
XR5 outp vss vss load
XR6 outn vss vss load
XC3 g1 inn coupling
XC4 g2 inp coupling
XC1 g3 inn coupling
XC2 g4 inp coupling
XR1 g1 vbp vss gate
XR2 g2 vbp vss gate
XR3 g3 vbn vss gate
XR4 g4 vbn
+ vss gate
.ends lna
