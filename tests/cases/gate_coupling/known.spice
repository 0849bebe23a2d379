* known answer: strobe couples 0.010 fF to gin and 0.060 fF to gref (mismatch 0.050),
* az 0.030 and 0.010 (0.020), the latch's xa 0.020 to both (0); in's storage capacitor
* and the preamp's outputs are not switching nets
.subckt alr_comparator vdda vssa in ref cmp az azb strobe ibias pd pdb
X1 xpre_gin in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 xpre_gref ref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 strobe xpre_gin 10e-18
C2 xpre_gref strobe 0.06f
C3 az xpre_gin 0.03f
C4 xpre_gref az 1e-17
C5 xlat_xa xpre_gin 0.02f
C6 xlat_xa xpre_gref 20a
C7 in xpre_gin 3f
C8 xpre_outn xpre_gin 1.5f
C9 xlat_xb vssa 1f
.ends alr_comparator
