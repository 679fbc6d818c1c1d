* ==============================================================================
* tune_master.spice  Master of the Gm-C tuning loop
* ==============================================================================

* The loop holds the replica at g_dev = Ib1*C_T/(2*Ib2*T1), about 80 uA/V, with
* Ib1/Ib2 = 12, C_T = 11 unit capacitors per side and T1 = 500 ns.

.subckt tune_master vdda vss vcm vbn vbp vtune0 ph1 ph1b ph2 ph2b ph3 ph3b
+ pre preb gpr gnr dpr dnr vtune vprog

* ---- Local current reference --------------------------------------------------
* Every NMOS copy of nref is built of the same 2u/32u finger, and the PMOS copies
* of pref of the same 8u/32u finger, so each ratio is set by finger count alone.
xrefs   nref  vbp   vdda  vdda  sg13_hv_pmos w=6u   l=2u           $ one PMOS unit, 10 uA
xrefd   nref  nref  vss   vss   sg13_hv_nmos w=24u  l=32u ng=12    $ 0.83 uA a finger
xib1    x     nref  vss   vss   sg13_hv_nmos w=96u  l=32u ng=48    $ Ib1 = 40 uA
xib2n   in2   nref  vss   vss   sg13_hv_nmos w=8u   l=32u ng=4     $ Ib2 = 3.33 uA, 256 um2 for 0.3% matching
xib2r   pref  nref  vss   vss   sg13_hv_nmos w=8u   l=32u ng=4
xpref   pref  pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
xib2p   ip2   pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4     $ Ib2 = 3.33 uA, source side

* ---- Timing capacitor pair ----------------------------------------------------
* Ib2 is parked on vcm outside ph1, so its sources stay saturated and their
* drains start each ph1 at the level of the reset.
xstp1   ip2   ta    ph1   ph1b  vdda  vss   tgate
xstp0   ip2   vcm   ph1b  ph1   vdda  vss   tgate
xstn1   in2   tb    ph1   ph1b  vdda  vss   tgate
xstn0   in2   vcm   ph1b  ph1   vdda  vss   tgate
xrsta   ta    vcm   ph3   ph3b  vdda  vss   tgate
xrstb   tb    vcm   ph3   ph3b  vdda  vss   tgate

xcta1   ta    vss   cap_cmim w=20u l=20u
xcta2   ta    vss   cap_cmim w=20u l=20u
xcta3   ta    vss   cap_cmim w=20u l=20u
xcta4   ta    vss   cap_cmim w=20u l=20u
xcta5   ta    vss   cap_cmim w=20u l=20u
xcta6   ta    vss   cap_cmim w=20u l=20u
xcta7   ta    vss   cap_cmim w=20u l=20u
xcta8   ta    vss   cap_cmim w=20u l=20u
xcta9   ta    vss   cap_cmim w=20u l=20u
xcta10  ta    vss   cap_cmim w=20u l=20u
xcta11  ta    vss   cap_cmim w=20u l=20u
xctb1   tb    vss   cap_cmim w=20u l=20u
xctb2   tb    vss   cap_cmim w=20u l=20u
xctb3   tb    vss   cap_cmim w=20u l=20u
xctb4   tb    vss   cap_cmim w=20u l=20u
xctb5   tb    vss   cap_cmim w=20u l=20u
xctb6   tb    vss   cap_cmim w=20u l=20u
xctb7   tb    vss   cap_cmim w=20u l=20u
xctb8   tb    vss   cap_cmim w=20u l=20u
xctb9   tb    vss   cap_cmim w=20u l=20u
xctb10  tb    vss   cap_cmim w=20u l=20u
xctb11  tb    vss   cap_cmim w=20u l=20u

* ---- Hold capacitor pair ------------------------------------------------------
* The hold pair is small against C_T, so each share leaves 17% of its error.
* It has no reset. The four shares under pre bring it within 0.1% of its level
* from any start, so the loop is released with the replica already at its
* drive. A reset to vcm under pre would leave it one share away, and the
* current error at the release drove vprog past the top of its span.
xshp    ta    gpr   ph2   ph2b  vdda  vss   tgate
xshn    tb    gnr   ph2   ph2b  vdda  vss   tgate

xchp1   gpr   vss   cap_cmim w=20u l=20u
xchp2   gpr   vss   cap_cmim w=20u l=20u
xchn1   gnr   vss   cap_cmim w=20u l=20u
xchn2   gnr   vss   cap_cmim w=20u l=20u

* ---- Replica and side mirror --------------------------------------------------
* Side p's current is copied into side n's output, node X, by a cascoded
* mirror, and Ib1 is taken from X. A replica short of g_dev lets X fall, which
* raises vtune.
xrep    vdda  vss   dpr   dnr   rp    x     vprog vdda  vdda  vbn   vbp   gm_unit
xmm1    cm1   rp    vdda  vdda  sg13_hv_pmos w=160u l=3u  ng=16    $ long and wide, side match well under 0.1%
xmm2    cm2   rp    vdda  vdda  sg13_hv_pmos w=160u l=3u  ng=16
xmc1    rp    vcasm cm1   vdda  sg13_hv_pmos w=40u  l=1u  ng=4     $ holds both mirror drains at one V_SD
xmc2    x     vcasm cm2   vdda  sg13_hv_pmos w=40u  l=1u  ng=4
xcasd   vcasm vcasm vdda  vdda  sg13_hv_pmos w=2u   l=4u           $ narrow diode, about 0.35 V above the mirror's V_SG
xcass   vcasm nref  vss   vss   sg13_hv_nmos w=8u   l=32u ng=4

* ---- Integrator ---------------------------------------------------------------
* xrz and the switches in series with C_I exceed 1/gm of the amplifier (10 kOhm),
* which moves the integrator's right-half-plane zero into the left half plane
* and gives the tuning loop its phase margin. xcvt sets the dominant pole of
* the amplifier's own loop through C_I. The reference input takes vcm through
* a 270 kHz lowpass, because the ph3 reset of C_T kicks vcm and the kick would
* reach vtune as ripple.
xrvf    vcm   vcmf  vss         rhigh        w=0.5u l=340u         $ 1.0 MOhm on the effective width of 0.46 um
xcvf    vcmf  vss   cap_cmim w=20u l=20u
xota    vdda  vss   vcmf  x     oo    vbn   vbp   ota_fc
xout1   oo    vtune preb  pre   vdda  vss   tgate
xout2   oo    vtune preb  pre   vdda  vss   tgate
xcix    ci    x     preb  pre   vdda  vss   tgate
xrz     ci    cz    vss         rppd         w=1u   l=31u         $ 8 kOhm

xci1    cz    vtune cap_cmim w=20u l=20u
xci2    cz    vtune cap_cmim w=20u l=20u
xci3    cz    vtune cap_cmim w=20u l=20u
xci4    cz    vtune cap_cmim w=20u l=20u
xci5    cz    vtune cap_cmim w=20u l=20u
xci6    cz    vtune cap_cmim w=20u l=20u
xci7    cz    vtune cap_cmim w=20u l=20u
xci8    cz    vtune cap_cmim w=20u l=20u
xci9    cz    vtune cap_cmim w=20u l=20u
xci10   cz    vtune cap_cmim w=20u l=20u
xcvt    vtune vss   cap_cmim w=20u l=20u

* ---- Preset -------------------------------------------------------------------
* While pre is high, C_I is charged to vtune0 - vcm and the amplifier follows X
* in unity gain, so the loop closes with vtune at vtune0 and X at vcm.
xpciv   ci    vcm   pre   preb  vdda  vss   tgate
xpvt    vtune vtune0 pre  preb  vdda  vss   tgate
xpoo    oo    x     pre   preb  vdda  vss   tgate
xplz    lz    vtune0 pre  preb  vdda  vss   tgate

* ---- vprog follower and lag ---------------------------------------------------
* The lag network on the follower's gate cuts the tuning loop's gain by five
* above 25 kHz. Without it the loop crosses near 4 MHz, among the poles of the
* replica and the integrator. Its zero sits at 130 kHz, a fifth of the lowest
* crossover (ff_hot), so that the lag costs little phase there. It sits on the
* gate, not on vprog, because the gate load of vprog would add a pole near
* 1 MHz behind the resistors.
xlag1   vtune fg    vss         rhigh        w=0.5u l=259u         $ 840 kOhm
xlag2   fg    lz    vss         rhigh        w=0.5u l=64u          $ 210 kOhm, zero at 130 kHz
xcl1    lz    vss   cap_cmim w=20u l=20u
xcl2    lz    vss   cap_cmim w=20u l=20u
xcl3    lz    vss   cap_cmim w=20u l=20u
xcl4    lz    vss   cap_cmim w=20u l=20u
xcl5    lz    vss   cap_cmim w=20u l=20u
xcl6    lz    vss   cap_cmim w=20u l=20u
xcl7    lz    vss   cap_cmim w=20u l=20u
xcl8    lz    vss   cap_cmim w=20u l=20u
xcl9    lz    vss   cap_cmim w=20u l=20u
xcl10   lz    vss   cap_cmim w=20u l=20u

xfol    vdda  fg    vprog vss   sg13_hv_nmos w=40u  l=1u  ng=2     $ two vtune0 diodes of bias, 20 uA against the booster gates on vprog
xfsk    vprog vfb   vss   vss   sg13_hv_nmos w=40u  l=1u  ng=2     $ low V_DSsat, vprog can be 0.11 V
xfsd    vfb   vfb   vss   vss   sg13_hv_nmos w=40u  l=1u  ng=2
xfss    vfb   vbp   vdda  vdda  sg13_hv_pmos w=12u  l=2u  ng=2     $ two PMOS units, 20 uA

* ---- vprog clamp --------------------------------------------------------------
* Past vcl (0.70 V) the pair steers its tail into a mirror that pulls vtune down
* harder than the amplifier can pull it up. xclk sinks half the tail ahead of
* the mirror diode, so the mirror stays dead until vprog reaches vcl. Without
* it the subthreshold share of xclb, times 16, loads vtune in normal operation
* and costs the amplifier nearly 60 dB of gain at ff_hot.
xclr    vcl   pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4     $ 3.33 uA
xclrr   vcl   vss   vss         rppd         w=0.5u l=404u         $ 210 kOhm, 0.70 V, clear of the 0.47 V that ff_hot needs
xclt    ctl   pref  vdda  vdda  sg13_hv_pmos w=64u  l=32u ng=8     $ 6.67 uA
xcla    vss   vprog ctl   ctl   sg13_hv_pmos w=10u  l=1u
xclb    cmr   vcl   ctl   ctl   sg13_hv_pmos w=10u  l=1u
xclk    cmr   nref  vss   vss   sg13_hv_nmos w=8u   l=32u ng=4     $ 3.33 uA dead zone
xcld    cmr   cmr   vss   vss   sg13_hv_nmos w=2u   l=2u
xclm    vtune cmr   vss   vss   sg13_hv_nmos w=32u  l=2u  ng=16    $ 16 fingers of xcld, 53 uA against the amplifier's 30 uA

* ---- Estimated wiring --------------------------------------------------------
cw_nref   nref   vss   10f                                        $ long gate line to every NMOS copy
cw_pref   pref   vss   5f                                         $ five gates, two drains
cw_in2    in2    vss   3f                                         $ source drain and two switches
cw_ip2    ip2    vss   3f
cw_ta     ta     vss   10f                                        $ eleven capacitors and three switches
cw_tb     tb     vss   10f
cw_rp     rp     vss   5f                                         $ replica output, mirror gates
cw_cm1    cm1    vss   2f                                         $ one drain, one source
cw_cm2    cm2    vss   2f
cw_vcasm  vcasm  vss   3f                                         $ three gates, two drains
cw_x      x      vss   5f                                         $ replica, Ib1, mirror, amplifier, two switches
cw_vcmf   vcmf   vss   2f                                         $ resistor, capacitor, one gate
cw_oo     oo     vss   3f                                         $ amplifier output, three switches
cw_ci     ci     vss   3f                                         $ three switches and resistor
cw_cz     cz     vss   10f                                        $ resistor and ten capacitors
cw_lz     lz     vss   10f                                        $ ten capacitors, resistor, switch
cw_fg     fg     vss   2f                                         $ resistor and follower gate
cw_vfb    vfb    vss   3f                                         $ two gates, two drains
cw_vcl    vcl    vss   3f                                         $ source, resistor, gate
cw_ctl    ctl    vss   3f                                         $ pair sources and bodies
cw_cmr    cmr    vss   5f                                         $ diode, dead-zone sink, 16 mirror gates

.ends tune_master
