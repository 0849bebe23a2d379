* comparator
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
xpre vdda vssa in ref outp outn az azb ibias pd pdb alr_preamp
xlat vdda vssa outp outn strobe cmp pd alr_latch
.ends
