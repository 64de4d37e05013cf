* static NAND row decoder with wordline drivers and sleep clamps

* gates of the decoder
.subckt rowdec_inv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rowdec_inv

.subckt rowdec_nand2 A B Y VDDP VSS
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.13 pd=2.26 ps=1.15
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.244 pd=1.15 ps=2.26
.ends rowdec_nand2

.subckt rowdec_nand3 A B C Y VDDP VSS
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.19 pd=3.1 ps=1.57
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.57 ps=1.57
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.365 pd=1.57 ps=3.1
.ends rowdec_nand3

* one row: NAND of the two predecodes, inverter driver, clamp
.subckt rowdec_row PLO PHI WL CLAMP VDDP VSS
XN PLO PHI WLB VDDP VSS rowdec_nand2
* driver for 32 access gates and 64 um of wire, about 15 fF
XDP WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
* clamp, stronger than the driver's pfet so a wordline stays low while VDDP ramps up
XCL WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rowdec_row

.subckt rowdec RA0 RA1 RA2 RA3 WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS
* address complement and true
XI0 RA0 N0 VDDP VSS rowdec_inv
XT0 N0 T0 VDDP VSS rowdec_inv
XI1 RA1 N1 VDDP VSS rowdec_inv
XT1 N1 T1 VDDP VSS rowdec_inv
XI2 RA2 N2 VDDP VSS rowdec_inv
XT2 N2 T2 VDDP VSS rowdec_inv
XI3 RA3 N3 VDDP VSS rowdec_inv
XT3 N3 T3 VDDP VSS rowdec_inv

* WLEN delay: the two address inverters plus two more gates, so the enable
* never reaches a row before its address has settled
XD1 WLEN E1 VDDP VSS rowdec_inv
XD2 E1 E2 VDDP VSS rowdec_inv
XD3 E2 E3 VDDP VSS rowdec_inv
XD4 E3 EN VDDP VSS rowdec_inv

* low predecode, gated by the delayed enable
XL0 N1 N0 EN LB0 VDDP VSS rowdec_nand3
XL1 N1 T0 EN LB1 VDDP VSS rowdec_nand3
XL2 T1 N0 EN LB2 VDDP VSS rowdec_nand3
XL3 T1 T0 EN LB3 VDDP VSS rowdec_nand3
XLI0 LB0 L0 VDDP VSS rowdec_inv
XLI1 LB1 L1 VDDP VSS rowdec_inv
XLI2 LB2 L2 VDDP VSS rowdec_inv
XLI3 LB3 L3 VDDP VSS rowdec_inv

* high predecode
XH0 N3 N2 HB0 VDDP VSS rowdec_nand2
XH1 N3 T2 HB1 VDDP VSS rowdec_nand2
XH2 T3 N2 HB2 VDDP VSS rowdec_nand2
XH3 T3 T2 HB3 VDDP VSS rowdec_nand2
XHI0 HB0 H0 VDDP VSS rowdec_inv
XHI1 HB1 H1 VDDP VSS rowdec_inv
XHI2 HB2 H2 VDDP VSS rowdec_inv
XHI3 HB3 H3 VDDP VSS rowdec_inv

* rows, row = 4 * high + low
XR0 L0 H0 WL0 CLAMP VDDP VSS rowdec_row
XR1 L1 H0 WL1 CLAMP VDDP VSS rowdec_row
XR2 L2 H0 WL2 CLAMP VDDP VSS rowdec_row
XR3 L3 H0 WL3 CLAMP VDDP VSS rowdec_row
XR4 L0 H1 WL4 CLAMP VDDP VSS rowdec_row
XR5 L1 H1 WL5 CLAMP VDDP VSS rowdec_row
XR6 L2 H1 WL6 CLAMP VDDP VSS rowdec_row
XR7 L3 H1 WL7 CLAMP VDDP VSS rowdec_row
XR8 L0 H2 WL8 CLAMP VDDP VSS rowdec_row
XR9 L1 H2 WL9 CLAMP VDDP VSS rowdec_row
XR10 L2 H2 WL10 CLAMP VDDP VSS rowdec_row
XR11 L3 H2 WL11 CLAMP VDDP VSS rowdec_row
XR12 L0 H3 WL12 CLAMP VDDP VSS rowdec_row
XR13 L1 H3 WL13 CLAMP VDDP VSS rowdec_row
XR14 L2 H3 WL14 CLAMP VDDP VSS rowdec_row
XR15 L3 H3 WL15 CLAMP VDDP VSS rowdec_row
.ends rowdec
