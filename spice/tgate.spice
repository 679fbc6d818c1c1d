* ==============================================================================
* tgate.spice  hv transmission gate for the tuning switches
* ==============================================================================

.subckt tgate a b en enb vdda vss
xsn     a     en    b     vss   sg13_hv_nmos w=1u  l=0.45u         $ minimum length, small channel charge
xsp     a     enb   b     vdda  sg13_hv_pmos w=2u  l=0.45u         $ twice the NMOS width to balance injection
.ends tgate
