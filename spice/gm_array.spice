* ==============================================================================
* gm_array.spice  Triode input devices of every transconductor unit
* ==============================================================================

* Every device is w=10u l=4u in two fingers: g_dev = 80 uA/V at vprog = 0.20 V
* and I_D = 55 uA at 1.5 V of gate, with W*L = 40 um2 for the replica's offset.
* The input units are 7% wider, which puts the DC gain near 10 dB, the middle
* of its window, after the loss to finite G/go.

.subckt gm_array gp1a gn1a dp1a dn1a gp1b gn1b dp1b dn1b gp1c gn1c dp1c dn1c
+ gp2 gn2 dp2 dn2 gp3 gn3 dp3 dn3 gp4 gn4 dp4 dn4 gp5 gn5 dp5 dn5 gp6 gn6 dp6 dn6
+ gpr gnr dpr dnr vss

* ---- Input units --------------------------------------------------------------
xp1a    dp1a  gp1a  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2
xn1a    dn1a  gn1a  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2
xp1b    dp1b  gp1b  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2
xn1b    dn1b  gn1b  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2
xp1c    dp1c  gp1c  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2
xn1c    dn1c  gn1c  vss   vss   sg13_hv_nmos w=10.7u l=4u ng=2

* ---- Ladder units -------------------------------------------------------------
xp2     dp2   gp2   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn2     dn2   gn2   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp3     dp3   gp3   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn3     dn3   gn3   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp4     dp4   gp4   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn4     dn4   gn4   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp5     dp5   gp5   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn5     dn5   gn5   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp6     dp6   gp6   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn6     dn6   gn6   vss   vss   sg13_hv_nmos w=10u l=4u ng=2

* ---- Replica ------------------------------------------------------------------
xpr     dpr   gpr   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xnr     dnr   gnr   vss   vss   sg13_hv_nmos w=10u l=4u ng=2

* ---- Dummies ------------------------------------------------------------------
* The drawn ring: a row of 20 fingers above and below the array and one finger
* at each end of both active rows, every finger w=5u.
xdumt   vss   vss   vss   vss   sg13_hv_nmos w=100u l=4u ng=20
xdumb   vss   vss   vss   vss   sg13_hv_nmos w=100u l=4u ng=20
xduml   vss   vss   vss   vss   sg13_hv_nmos w=10u  l=4u ng=2
xdumr   vss   vss   vss   vss   sg13_hv_nmos w=10u  l=4u ng=2

.ends gm_array
