line_load bench: the filter's capacitance on its shared lines
* ==============================================================================
* line_load.sp  Filter's capacitance on vbn, vbp, vcm and vprog
* ==============================================================================

.include ../spice/filter.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn_b vbp_b vcm_b vtune0      bias

* ---- Lines -------------------------------------------------------------------
* Each line is the bias block's voltage through an ideal buffer, with a 1 V
* .ac source in series, so that its current is the filter's load alone.
ebn     bn    0     vbn_b 0     1
ebp     bp    0     vbp_b 0     1
ecm     cm    0     vcm_b 0     1
vbn     bn    vbn   dc 0  ac 0
vbp     bp    vbp   dc 0  ac 0
vcm     cm    vcm   dc 0  ac 0
vprog   vprog 0     dc 0.2  ac 0

* ---- Filter at rest ------------------------------------------------------------
rinp    vcm   inp   1k
rinn    vcm   inn   1k
xfilter vdda  0     inp   inn   outp  outn  vprog vcm   vbn   vbp
+       cmfb1 cmfb1 cmfb2 cmfb2 cmfb3 cmfb3 gpr   gnr   dpr   dnr   filter
vgpr    gpr   vcm   0
vgnr    gnr   vcm   0
rdpr    dpr   0     1g
rdnr    dnr   0     1g

.control
op
foreach line vbn vbp vcm vprog
  alter $line ac = 1
  ac lin 1 1meg 1meg
  let c_pf = 1e12 * abs(imag(i($line))) / (2 * pi * 1e6)
  echo "c_{$line}_pf = $&c_pf"
  alter $line ac = 0
end
.endc

.end
