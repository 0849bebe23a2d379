* garbled value
* S_x's own gate 0.3 fF to sum and 0.1 fF to y
.subckt alr_integrator vdda vssa vcm vr sum y out cx cr ibo sfb sfbb sx sxb shold sholdb
+ dcx dcxb dcr dcrb dea deab deb debb pd pdb
X1 sum e1a sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X2 sum e1b sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
C1 dcx sum 20e-18
C2 sum dcx 0.01f
C3 y dcx 1.2q-17
C4 pd sum 2e-17
C5 e1a sum 0.5f
C6 sum e1b 2.5e-16
C7 out sum 5f
C8 sx sum 0.3f
C9 y sx 0.1f

.ends alr_integrator
