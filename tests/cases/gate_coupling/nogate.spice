* broken: the gate gref is missing
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
C1 strobe xpre_gin 10e-18
C2 xlat_xa vssa 1f
.ends alr_comparator
