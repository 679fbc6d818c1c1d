* ==============================================================================
* phase_drv.spice  Tuning phase drivers and ph1 window latch at vdda
* ==============================================================================

.subckt phase_drv vdda vddd vss ph1_start ph1_end ph2_logic ph3_logic pre_logic
+ ph1 ph1b ph2 ph2b ph3 ph3b pre preb

* ---- Level shifters ----------------------------------------------------------
* xstart and xend must stay twins with equal loads. Their rising outputs set
* and clear the ph1 latch, so their delays cancel in the window.
xstart  vdda vddd vss ph1_start  set      set_nc   lvl_shift
xend    vdda vddd vss ph1_end    clear    clear_nc lvl_shift
xsh2    vdda vddd vss ph2_logic  ph2_hv   ph2_nc   lvl_shift
xsh3    vdda vddd vss ph3_logic  ph3_hv   ph3_nc   lvl_shift
xshpre  vdda vddd vss pre_logic  pre_hv   pre_nc   lvl_shift

* ---- ph1 window latch --------------------------------------------------------
* NOR latch. set and clear enter on the same pin position of twin gates. Both
* are high while rst_n is low, which holds ph1 low, and clear is always the
* last to fall.
xlsp1   held     set      vdda  vdda  sg13_hv_pmos w=4u   l=0.45u ng=1   $ two in series, twice the inverter width
xlsp2   hold_b   window   held  vdda  sg13_hv_pmos w=4u   l=0.45u ng=1
xlsn1   hold_b   set      vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xlsn2   hold_b   window   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xlcp1   cleared  clear    vdda  vdda  sg13_hv_pmos w=4u   l=0.45u ng=1
xlcp2   window   hold_b   cleared vdda sg13_hv_pmos w=4u  l=0.45u ng=1
xlcn1   window   clear    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xlcn2   window   hold_b   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1

* ---- ph1 drivers -------------------------------------------------------------
* ph1b is one stage later than ph1 at both edges, so its window has the same
* width.
xw1p    window_b window   vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1   $ light load on the latch node
xw1n    window_b window   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xw2p    window_d window_b vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xw2n    window_d window_b vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xph1p   ph1      window_b vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2   $ 100 fF in about 0.5 ns
xph1n   ph1      window_b vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xph1bp  ph1b     window_d vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xph1bn  ph1b     window_d vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1

* ---- ph2 drivers -------------------------------------------------------------
xp2ap   ph2_a    ph2_hv   vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xp2an   ph2_a    ph2_hv   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xp2bp   ph2_b    ph2_a    vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xp2bn   ph2_b    ph2_a    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xph2p   ph2      ph2_a    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xph2n   ph2      ph2_a    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xph2bp  ph2b     ph2_b    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xph2bn  ph2b     ph2_b    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1

* ---- ph3 drivers -------------------------------------------------------------
xp3ap   ph3_a    ph3_hv   vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xp3an   ph3_a    ph3_hv   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xp3bp   ph3_b    ph3_a    vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xp3bn   ph3_b    ph3_a    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xph3p   ph3      ph3_a    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xph3n   ph3      ph3_a    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xph3bp  ph3b     ph3_b    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xph3bn  ph3b     ph3_b    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1

* ---- pre drivers -------------------------------------------------------------
xprap   pre_a    pre_hv   vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xpran   pre_a    pre_hv   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xprbp   pre_b    pre_a    vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xprbn   pre_b    pre_a    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xprep   pre      pre_a    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xpren   pre      pre_a    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xprebp  preb     pre_b    vdda  vdda  sg13_hv_pmos w=5u   l=0.45u ng=2
xprebn  preb     pre_b    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1

* ---- Estimated wiring --------------------------------------------------------
* The shifter inputs include the run from the logic block. The twins' inputs
* and latch nets are loaded alike so that the window stays symmetric.
cw_start    ph1_start  vss   5f                                 $ route from the logic, three gates
cw_end      ph1_end    vss   5f
cw_ph2l     ph2_logic  vss   5f
cw_ph3l     ph3_logic  vss   5f
cw_prel     pre_logic  vss   5f
cw_held     held       vss   1f                                 $ series diffusion
cw_cleared  cleared    vss   1f
cw_holdb    hold_b     vss   3f                                 $ two gates
cw_window   window     vss   4f                                 $ four gates
cw_windowb  window_b   vss   4f
cw_windowd  window_d   vss   3f
cw_ph2a     ph2_a      vss   4f
cw_ph2b     ph2_b      vss   3f
cw_ph3a     ph3_a      vss   4f
cw_ph3b     ph3_b      vss   3f
cw_prea     pre_a      vss   4f
cw_preb     pre_b      vss   3f

.ends phase_drv
