* broken: the strobe port is missing
.subckt alr_comparator vdda vssa in ref cmp az azb ibias pd pdb
C1 cmp xpre_gin 10e-18
C2 xpre_gref cmp 0.06f
C3 xlat_xa vssa 1f
.ends alr_comparator
