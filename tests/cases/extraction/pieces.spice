* Written for the extraction tests: matched.spice as an rc extraction, its nets split into pieces
.subckt ota inp inn outp outn cmc cmb ibias vdd vss
X0 fold_n__fold_nn1 inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X1 tail inp fold_n__fold_nn2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X2 fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X3 tail inn fold_p__fold_pn4 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X4 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X5 vdd vbp fold_n__fold_nn2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X6 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X7 vdd vbp fold_p__fold_pn4 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X8 outn__outnt3 vbpc fold_n__fold_nn1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.8245 pd=5.19 as=0.8245 ps=5.19 w=4.85 l=0.7
X9 fold_p vbpc outp__outpt2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.8245 pd=5.19 as=0.8245 ps=5.19 w=4.85 l=0.7
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0 ps=0 w=4.55 l=1.5
X11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0 ps=0 w=4.74 l=0.35
Rw0 fold_n fold_n__fold_nn1 12.5
Rw1 fold_n__fold_nn1 fold_n__fold_nn2 30.1
Rw2 fold_p fold_p__fold_pn4 41.7
Rw3 outn outn__outnt3 8.2
Rw4 outp outp__outpt2 9.9
Cw0 fold_n fold_p 4e-15
Cw1 fold_n__fold_nn1 fold_p__fold_pn4 6e-15
Cw2 fold_n__fold_nn1 fold_n__fold_nn2 5e-15
Cw3 fold_n fold_n__fold_nn2 2e-15
Cw4 fold_n__fold_nn2 outn 2.5e-15
Cw5 fold_n outn__outnt3 3.5e-15
Cw6 fold_p__fold_pn4 outp__outpt2 4e-15
Cw7 fold_n__fold_nn2 outp 1e-15
Cw8 fold_p outn__outnt3 3e-15
Cw9 fold_n vss 1.2e-14
Cw10 fold_n__fold_nn1 vss 8e-15
Cw11 fold_p vss 1.5e-14
Cw12 outn vss 4e-15
Cw13 outn__outnt3 vss 4e-15
Cw14 outp__outpt2 vss 7e-15
Cw15 inp vss 2e-15
Cw16 inn vss 2.5e-15
Cw17 inn inp 5e-16
Cw18 vdd vss 5e-14
Cw19 a_120_88# vss 3e-15
Rfloat0 a_120_88# 0 1e15
.ends ota
