* ==============================================================================
* lvl_shift.spice  Level shifter from vddd logic to vdda
* ==============================================================================

.subckt lvl_shift vdda vddd vss in out outb

* ---- Input inverter at vddd --------------------------------------------------
* Core devices, like the logic that drives it. An hv pair at 1.2 V is barely on,
* and its slow edge stopped the transient with "timestep too small".
xmpi   inb     in      vddd  vddd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the NMOS, even edges
xmni   inb     in      vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- Cross-coupled stage -----------------------------------------------------
* The pull-downs see only 0.25 V to 0.4 V of overdrive at the slow corner, so
* the loads are long and narrow. No current flows once a side has switched.
xmnh   inb_hv  in      vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=2   $ ten times the load current at ss_cold
xmnl   in_hv   inb     vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=2
xmph   inb_hv  in_hv   vdda  vdda  sg13_hv_pmos w=0.3u l=2u    ng=1   $ weak load, 15 uA at full drive
xmpl   in_hv   inb_hv  vdda  vdda  sg13_hv_pmos w=0.3u l=2u    ng=1

* ---- Output inverters --------------------------------------------------------
* out rises on the fast pull-down of inb_hv, which is the edge that times the
* ph1 window. Its falling edge waits for the weak load and is slow.
xmpo   out     inb_hv  vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1   $ drives one latch or buffer input
xmno   out     inb_hv  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xmpob  outb    in_hv   vdda  vdda  sg13_hv_pmos w=2u   l=0.45u ng=1
xmnob  outb    in_hv   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1

* ---- Estimated wiring --------------------------------------------------------
* out and outb include the short run to the gate that each drives.
cw_inb    inb     vss   2f                                      $ one gate
cw_inbhv  inb_hv  vss   3f                                      $ three gates
cw_inhv   in_hv   vss   3f                                      $ three gates
cw_out    out     vss   5f
cw_outb   outb    vss   5f

.ends lvl_shift
