* broken: the subcircuit never ends
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
C1 strobe xpre_gin 10e-18
C2 xpre_gref strobe 0.06f
C3 xlat_xa vssa 1f
