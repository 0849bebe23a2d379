* drive-plate switch pair
.subckt alr_drive plate vr vssa sel selb
xmr plate sel vr vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron about 0.5 kOhm at slow from VR 0.35 V, under 1.5 kOhm into 3.3 pF
xmg plate selb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmr so both edges settle alike
.ends
