* Written for the extraction tests: matched.spice with dummies on the rails and devices that match nothing
.subckt ota inp inn outp outn cmc cmb ibias vdd vss
X0 fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X1 tail inp fold_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X2 fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X3 tail inn fold_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0.8058 ps=5.08 w=4.74 l=0.35
X4 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X5 vdd vbp fold_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X6 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X7 vdd vbp fold_p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
X8 outn vbpc fold_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.8245 pd=5.19 as=0.8245 ps=5.19 w=4.85 l=0.7
X9 fold_p vbpc outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.8245 pd=5.19 as=0.8245 ps=5.19 w=4.85 l=0.7
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0 ps=0 w=4.55 l=1.5
X11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0 ps=0 w=4.74 l=0.35
X12 fold_n fold_n fold_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.8245 pd=5.19 as=0 ps=0 w=4.85 l=0.7
X13 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0 ps=0 w=4.55 l=1.5
X14 fold_p vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0 ps=0 w=4.55 l=1.5
X15 vdd vdd vdd vdd sky130_fd_pr__nfet_01v8_lvt ad=0.8058 pd=5.08 as=0 ps=0 w=4.74 l=0.35
X16 a_120_88# vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7735 pd=4.89 as=0.7735 ps=4.89 w=4.55 l=1.5
Cw0 fold_n fold_p 1e-14
Cw1 fold_n outn 6e-15
Cw2 fold_p outp 4e-15
Cw3 fold_n outp 1e-15
Cw4 fold_p outn 3e-15
Cw5 fold_n vss 2e-14
Cw6 fold_p vss 1.5e-14
Cw7 outn vss 8e-15
Cw8 outp vss 7e-15
Cw9 inp vss 2e-15
Cw10 inn vss 2.5e-15
Cw11 inn inp 5e-16
Cw12 vdd vss 5e-14
Cw13 a_120_88# vdd 1e-15
.ends ota
