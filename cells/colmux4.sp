* 4:1 transmission-gate column mux
.subckt colmux4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 DL DLB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS
* lvt on both sides so the precharge level still passes at ss, -40 C
* the pfet carries the precharge level, the nfet the write driver's 0 V
XN0 BL0 SEL0 DL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 BL0 SELB0 DL VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 BL1 SEL1 DL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 BL1 SELB1 DL VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 BL2 SEL2 DL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 BL2 SELB2 DL VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 BL3 SEL3 DL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 BL3 SELB3 DL VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

XNB0 BLB0 SEL0 DLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB0 BLB0 SELB0 DLB VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 BLB1 SEL1 DLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 BLB1 SELB1 DLB VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 BLB2 SEL2 DLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 BLB2 SELB2 DLB VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 BLB3 SEL3 DLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 BLB3 SELB3 DLB VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends colmux4
