* ==============================================================================
* gm_array.spice  Triode input devices of every transconductor unit
* ==============================================================================

* Every device is w=10u l=4u in two fingers: g_dev = 80 uA/V at vprog = 0.20 V
* and I_D = 55 uA at 1.5 V of gate, with W*L = 40 um2 for the replica's offset.
* The input units are 7% wider, which puts the DC gain near 10 dB, the middle
* of its window, after the loss to finite G/go.

.subckt gm_array gp1a gn1a dp1a dn1a gp1b gn1b dp1b dn1b gp1c gn1c dp1c dn1c
+ gp2 gn2 dp2 dn2 gp3 gn3 dp3 dn3 gp4a gn4a dp4a dn4a gp4b gn4b dp4b dn4b
+ gp5a gn5a dp5a dn5a gp5b gn5b dp5b dn5b gp6 gn6 dp6 dn6 gpr gnr dpr dnr vss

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
xp4a    dp4a  gp4a  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn4a    dn4a  gn4a  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp4b    dp4b  gp4b  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn4b    dn4b  gn4b  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp5a    dp5a  gp5a  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn5a    dn5a  gn5a  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp5b    dp5b  gp5b  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn5b    dn5b  gn5b  vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xp6     dp6   gp6   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xn6     dn6   gn6   vss   vss   sg13_hv_nmos w=10u l=4u ng=2

* ---- Replica ------------------------------------------------------------------
xpr     dpr   gpr   vss   vss   sg13_hv_nmos w=10u l=4u ng=2
xnr     dnr   gnr   vss   vss   sg13_hv_nmos w=10u l=4u ng=2

* ---- Dummies ------------------------------------------------------------------
* The drawn ring: a row of 24 fingers above and below the array and one finger
* at each end of both active rows, every finger w=5u.
xdumt   vss   vss   vss   vss   sg13_hv_nmos w=120u l=4u ng=24
xdumb   vss   vss   vss   vss   sg13_hv_nmos w=120u l=4u ng=24
xduml   vss   vss   vss   vss   sg13_hv_nmos w=10u  l=4u ng=2
xdumr   vss   vss   vss   vss   sg13_hv_nmos w=10u  l=4u ng=2

.ends gm_array
