* broken: no net of the latch
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
C1 strobe xpre_gin 10e-18
C2 xpre_gref strobe 0.06f
.ends alr_comparator
