* C1 unit array
.subckt alr_c1 sum e1a e1b vssa
* active units, common centroid in a 2 x 2 core
* 5.44 um square gives 62.5 fF with the nominal 0.15 um edge term, so four units make C1 = 250 fF
xu11 sum e1a sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half step, first of two
xu22 sum e1a sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half step, second of two
xu12 sum e1b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xu21 sum e1b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* dummy ring, plates tied to VSSA
* Same size as the active units so the edge units etch alike.
xd01 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd02 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd03 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd04 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd05 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd06 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd07 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd08 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd09 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xd12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
.ends
