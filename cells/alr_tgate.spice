* summing-node transmission gate
.subckt alr_tgate a b on onb vdda vssa wn=3 wp=1
xmn a on b vssa sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
