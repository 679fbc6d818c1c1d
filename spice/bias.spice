* ==============================================================================
* bias.spice  Bias lines, common-mode reference and tuning preset
* ==============================================================================

.subckt bias vdda vss iref vbn vbp vcm vtune0

* ---- NMOS and PMOS lines ------------------------------------------------------
xdn     iref  iref  vss   vss   sg13_hv_nmos w=2u  l=2u            $ the NMOS bias unit itself
xrbn    iref  vbn   vss         rppd         w=1u  l=20u           $ separates the pin from the gate line
xcbn1   vbn   vss               cap_cmim     w=20u l=20u           $ filters pin noise off the gate line

xsn     vbp   vbn   vss   vss   sg13_hv_nmos w=2u  l=2u            $ one NMOS unit
xdp     vbp   vbp   vdda  vdda  sg13_hv_pmos w=6u  l=2u            $ the PMOS bias unit itself
xcbp1   vbp   vdda              cap_cmim     w=20u l=20u

* ---- Common-mode reference ----------------------------------------------------
* vref is the V_GS of a narrow diode in strong inversion plus a drop of 10 uA on
* rppd, so vcm follows the hv NMOS threshold. The diode's overdrive grows as its
* mobility falls with temperature, so vcm sits about 1.0 V above the triode
* devices' threshold at tt, 0.9 V at ss_cold and 1.1 V at ff_hot. The hot
* corner gains the overdrive that its triode devices need for linearity, where
* the supply leaves room, and ss_cold keeps its headroom at 3.0 V.
xsref   vref  vbp   vdda  vdda  sg13_hv_pmos w=6u  l=2u            $ one PMOS unit
xrsh    vref  vth   vss         rppd         w=1u  l=126u          $ 0.33 V at 10 uA
xdth    vth   vth   vss   vss   sg13_hv_nmos w=2u  l=4u            $ narrow, about 0.6 V of overdrive at 10 uA
xcref   vref  vss               cap_cmim     w=20u l=20u

* ---- Common-mode buffer -------------------------------------------------------
* A single stage, so the decoupling on vcm is its dominant pole.
xbtl    btail vbn   vss   vss   sg13_hv_nmos w=4u  l=2u ng=2       $ two NMOS units, 20 uA
xbin1   bm    vref  btail vss   sg13_hv_nmos w=8u  l=2u
xbin2   vcm   vcm   btail vss   sg13_hv_nmos w=8u  l=2u
xbld1   bm    bm    vdda  vdda  sg13_hv_pmos w=12u l=2u
xbld2   vcm   bm    vdda  vdda  sg13_hv_pmos w=12u l=2u

* ---- vcm decoupling, 5.4 pF -----------------------------------------------------
xcm1    vcm   vss               cap_cmim     w=20u l=20u
xcm2    vcm   vss               cap_cmim     w=20u l=20u
xcm3    vcm   vss               cap_cmim     w=20u l=20u
xcm4    vcm   vss               cap_cmim     w=20u l=20u
xcm5    vcm   vss               cap_cmim     w=20u l=20u
xcm6    vcm   vss               cap_cmim     w=20u l=20u
xcm7    vcm   vss               cap_cmim     w=20u l=20u
xcm8    vcm   vss               cap_cmim     w=20u l=20u
xcm9    vcm   vss               cap_cmim     w=20u l=20u

* ---- Tuning preset --------------------------------------------------------------
* The diode copies the vprog follower of the tuning master (size and current),
* and its source sits on 0.2 V of rppd, so vtune0 gives vprog near 0.2 V.
xst0    vtune0 vbp  vdda  vdda  sg13_hv_pmos w=6u  l=2u            $ one PMOS unit
xdt0    vtune0 vtune0 st0 vss   sg13_hv_nmos w=20u l=1u            $ same as the follower
xrt0    st0   vss   vss         rppd         w=1u  l=75u           $ 0.2 V at 10 uA

* ---- Estimated wiring --------------------------------------------------------
cw_vref   vref   vss   3f                                         $ source, resistor, buffer gate
cw_vth    vth    vss   2f                                         $ diode and resistor
cw_btail  btail  vss   3f                                         $ three sources
cw_bm     bm     vss   3f                                         $ three gates, two drains
cw_st0    st0    vss   2f                                         $ source and resistor

.ends bias
