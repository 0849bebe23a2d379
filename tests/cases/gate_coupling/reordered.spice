* both orders: gin heavier on cmp (0.080 against 0.010), gref heavier on pdb (0.030 against 0.070)
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
C1 xpre_gref pdb 0.07f
C2 pdb xpre_gin 0.03f
C3 xpre_gin cmp 0.08f
C4 cmp xpre_gref 0.01f
C5 xlat_xa vssa 1f
C6 xpre_gin vssa 1f
C7 xpre_gref vssa 1f
.ends alr_comparator
