* Pecsel sense amplifier: one column slice with its 64 cells, +-40 and +-20 mV

.include cells/colslice.sp

* supplies
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}

* access timing at 500 MHz, outputs one flop delay after each edge
.param t0=4n step=2n access=12n flop=0.3n edge=0.1n

* injection 2.0 ns after edge 0, about when a wordline rises at ss;
* the steps are set again in the control section after the calibration pass
.param tinj=2.0n a40p=0.47 a40m=0.56 a20p=0.24 a20m=0.28

* slice
XS BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE PREB PHI1 PHI2 SAEN WE WEB SEL0 SEL1 SEL2 SEL3
+ SELB0 SELB1 SELB2 SELB3 DIN LAT Q VDD VDDP 0 colslice

* cells, row r and column c
XC0_0 BL0 BLB0 WL0 VDD 0 bitcell
XC0_1 BL1 BLB1 WL0 VDD 0 bitcell
XC0_2 BL2 BLB2 WL0 VDD 0 bitcell
XC0_3 BL3 BLB3 WL0 VDD 0 bitcell
XC1_0 BL0 BLB0 WL1 VDD 0 bitcell
XC1_1 BL1 BLB1 WL1 VDD 0 bitcell
XC1_2 BL2 BLB2 WL1 VDD 0 bitcell
XC1_3 BL3 BLB3 WL1 VDD 0 bitcell
XC2_0 BL0 BLB0 WL2 VDD 0 bitcell
XC2_1 BL1 BLB1 WL2 VDD 0 bitcell
XC2_2 BL2 BLB2 WL2 VDD 0 bitcell
XC2_3 BL3 BLB3 WL2 VDD 0 bitcell
XC3_0 BL0 BLB0 WL3 VDD 0 bitcell
XC3_1 BL1 BLB1 WL3 VDD 0 bitcell
XC3_2 BL2 BLB2 WL3 VDD 0 bitcell
XC3_3 BL3 BLB3 WL3 VDD 0 bitcell
XC4_0 BL0 BLB0 WL4 VDD 0 bitcell
XC4_1 BL1 BLB1 WL4 VDD 0 bitcell
XC4_2 BL2 BLB2 WL4 VDD 0 bitcell
XC4_3 BL3 BLB3 WL4 VDD 0 bitcell
XC5_0 BL0 BLB0 WL5 VDD 0 bitcell
XC5_1 BL1 BLB1 WL5 VDD 0 bitcell
XC5_2 BL2 BLB2 WL5 VDD 0 bitcell
XC5_3 BL3 BLB3 WL5 VDD 0 bitcell
XC6_0 BL0 BLB0 WL6 VDD 0 bitcell
XC6_1 BL1 BLB1 WL6 VDD 0 bitcell
XC6_2 BL2 BLB2 WL6 VDD 0 bitcell
XC6_3 BL3 BLB3 WL6 VDD 0 bitcell
XC7_0 BL0 BLB0 WL7 VDD 0 bitcell
XC7_1 BL1 BLB1 WL7 VDD 0 bitcell
XC7_2 BL2 BLB2 WL7 VDD 0 bitcell
XC7_3 BL3 BLB3 WL7 VDD 0 bitcell
XC8_0 BL0 BLB0 WL8 VDD 0 bitcell
XC8_1 BL1 BLB1 WL8 VDD 0 bitcell
XC8_2 BL2 BLB2 WL8 VDD 0 bitcell
XC8_3 BL3 BLB3 WL8 VDD 0 bitcell
XC9_0 BL0 BLB0 WL9 VDD 0 bitcell
XC9_1 BL1 BLB1 WL9 VDD 0 bitcell
XC9_2 BL2 BLB2 WL9 VDD 0 bitcell
XC9_3 BL3 BLB3 WL9 VDD 0 bitcell
XC10_0 BL0 BLB0 WL10 VDD 0 bitcell
XC10_1 BL1 BLB1 WL10 VDD 0 bitcell
XC10_2 BL2 BLB2 WL10 VDD 0 bitcell
XC10_3 BL3 BLB3 WL10 VDD 0 bitcell
XC11_0 BL0 BLB0 WL11 VDD 0 bitcell
XC11_1 BL1 BLB1 WL11 VDD 0 bitcell
XC11_2 BL2 BLB2 WL11 VDD 0 bitcell
XC11_3 BL3 BLB3 WL11 VDD 0 bitcell
XC12_0 BL0 BLB0 WL12 VDD 0 bitcell
XC12_1 BL1 BLB1 WL12 VDD 0 bitcell
XC12_2 BL2 BLB2 WL12 VDD 0 bitcell
XC12_3 BL3 BLB3 WL12 VDD 0 bitcell
XC13_0 BL0 BLB0 WL13 VDD 0 bitcell
XC13_1 BL1 BLB1 WL13 VDD 0 bitcell
XC13_2 BL2 BLB2 WL13 VDD 0 bitcell
XC13_3 BL3 BLB3 WL13 VDD 0 bitcell
XC14_0 BL0 BLB0 WL14 VDD 0 bitcell
XC14_1 BL1 BLB1 WL14 VDD 0 bitcell
XC14_2 BL2 BLB2 WL14 VDD 0 bitcell
XC14_3 BL3 BLB3 WL14 VDD 0 bitcell
XC15_0 BL0 BLB0 WL15 VDD 0 bitcell
XC15_1 BL1 BLB1 WL15 VDD 0 bitcell
XC15_2 BL2 BLB2 WL15 VDD 0 bitcell
XC15_3 BL3 BLB3 WL15 VDD 0 bitcell

* bitline wires, 16 rows at 3.2 um and 0.1 fF/um
CWBL0 BL0 0 5.1f
CWBLB0 BLB0 0 5.1f
CWBL1 BL1 0 5.1f
CWBLB1 BLB1 0 5.1f
CWBL2 BL2 0 5.1f
CWBLB2 BLB2 0 5.1f
CWBL3 BL3 0 5.1f
CWBLB3 BLB3 0 5.1f

* wordline drivers and 64 um wordlines; only row 15 is read, the others are held low
XWL0 VDDP 0 0 VDDP VDDP WL0 sky130_fd_sc_hd__inv_1
XWL1 VDDP 0 0 VDDP VDDP WL1 sky130_fd_sc_hd__inv_1
XWL2 VDDP 0 0 VDDP VDDP WL2 sky130_fd_sc_hd__inv_1
XWL3 VDDP 0 0 VDDP VDDP WL3 sky130_fd_sc_hd__inv_1
XWL4 VDDP 0 0 VDDP VDDP WL4 sky130_fd_sc_hd__inv_1
XWL5 VDDP 0 0 VDDP VDDP WL5 sky130_fd_sc_hd__inv_1
XWL6 VDDP 0 0 VDDP VDDP WL6 sky130_fd_sc_hd__inv_1
XWL7 VDDP 0 0 VDDP VDDP WL7 sky130_fd_sc_hd__inv_1
XWL8 VDDP 0 0 VDDP VDDP WL8 sky130_fd_sc_hd__inv_1
XWL9 VDDP 0 0 VDDP VDDP WL9 sky130_fd_sc_hd__inv_1
XWL10 VDDP 0 0 VDDP VDDP WL10 sky130_fd_sc_hd__inv_1
XWL11 VDDP 0 0 VDDP VDDP WL11 sky130_fd_sc_hd__inv_1
XWL12 VDDP 0 0 VDDP VDDP WL12 sky130_fd_sc_hd__inv_1
XWL13 VDDP 0 0 VDDP VDDP WL13 sky130_fd_sc_hd__inv_1
XWL14 VDDP 0 0 VDDP VDDP WL14 sky130_fd_sc_hd__inv_1
XWL15 WLIN 0 0 VDDP VDDP WL15 sky130_fd_sc_hd__buf_2
CWL0 WL0 0 7.7f
CWL1 WL1 0 7.7f
CWL2 WL2 0 7.7f
CWL3 WL3 0 7.7f
CWL4 WL4 0 7.7f
CWL5 WL5 0 7.7f
CWL6 WL6 0 7.7f
CWL7 WL7 0 7.7f
CWL8 WL8 0 7.7f
CWL9 WL9 0 7.7f
CWL10 WL10 0 7.7f
CWL11 WL11 0 7.7f
CWL12 WL12 0 7.7f
CWL13 WL13 0 7.7f
CWL14 WL14 0 7.7f
CWL15 WL15 0 7.7f
VWL WLIN 0 PULSE(0 {vdd} {t0+1.6n} {edge} {edge} {5.7n-edge} {2*access})

* slice controls through kit buffers, 70 um of wire each at 0.12 fF/um
VPRE PRE_I 0 PULSE({vdd} 0 {t0+flop} {edge} {edge} {5*step-edge} {access})
XBPRE PRE_I 0 0 VDDP VDDP PRE sky130_fd_sc_hd__buf_2
CWPRE PRE 0 8.4f
XBPREB PRE_I 0 0 VDDP VDDP PREB sky130_fd_sc_hd__inv_2
CWPREB PREB 0 8.4f

VPHI1 PHI1_I 0 PULSE({vdd} 0 {t0+2*step+flop} {edge} {edge} {3*step-edge} {access})
XBPHI1 PHI1_I 0 0 VDDP VDDP PHI1 sky130_fd_sc_hd__buf_2
CWPHI1 PHI1 0 8.4f

VPHI2 PHI2_I 0 PULSE(0 {vdd} {t0+2*step+flop} {edge} {edge} {3*step-edge} {access})
XBPHI2 PHI2_I 0 0 VDDP VDDP PHI2 sky130_fd_sc_hd__buf_2
CWPHI2 PHI2 0 8.4f

* SAEN stands high while the macro is awake
VSAEN SAEN_I 0 PWL(0 0 1n 0 {1n+edge} {vdd})
XBSAEN SAEN_I 0 0 VDDP VDDP SAEN sky130_fd_sc_hd__buf_2
CWSAEN SAEN 0 8.4f

VWE WE_I 0 DC 0
XBWE WE_I 0 0 VDDP VDDP WE sky130_fd_sc_hd__buf_2
CWWE WE 0 8.4f
XBWEB WE_I 0 0 VDDP VDDP WEB sky130_fd_sc_hd__inv_2
CWWEB WEB 0 8.4f

VDIN DIN_I 0 DC 0
XBDIN DIN_I 0 0 VDDP VDDP DIN sky130_fd_sc_hd__buf_2
CWDIN DIN 0 8.4f

VSEL0 SEL0_I 0 PULSE(0 {vdd} {t0+0*access+flop} {edge} {edge} {access+5*step-edge} 1u)
XBSEL0 SEL0_I 0 0 VDDP VDDP SEL0 sky130_fd_sc_hd__buf_2
CWSEL0 SEL0 0 8.4f
XBSELB0 SEL0_I 0 0 VDDP VDDP SELB0 sky130_fd_sc_hd__inv_2
CWSELB0 SELB0 0 8.4f

VSEL1 SEL1_I 0 PULSE(0 {vdd} {t0+2*access+flop} {edge} {edge} {access+5*step-edge} 1u)
XBSEL1 SEL1_I 0 0 VDDP VDDP SEL1 sky130_fd_sc_hd__buf_2
CWSEL1 SEL1 0 8.4f
XBSELB1 SEL1_I 0 0 VDDP VDDP SELB1 sky130_fd_sc_hd__inv_2
CWSELB1 SELB1 0 8.4f

VSEL2 SEL2_I 0 PULSE(0 {vdd} {t0+4*access+flop} {edge} {edge} {access+5*step-edge} 1u)
XBSEL2 SEL2_I 0 0 VDDP VDDP SEL2 sky130_fd_sc_hd__buf_2
CWSEL2 SEL2 0 8.4f
XBSELB2 SEL2_I 0 0 VDDP VDDP SELB2 sky130_fd_sc_hd__inv_2
CWSELB2 SELB2 0 8.4f

VSEL3 SEL3_I 0 PULSE(0 {vdd} {t0+6*access+flop} {edge} {edge} {access+5*step-edge} 1u)
XBSEL3 SEL3_I 0 0 VDDP VDDP SEL3 sky130_fd_sc_hd__buf_2
CWSEL3 SEL3 0 8.4f
XBSELB3 SEL3_I 0 0 VDDP VDDP SELB3 sky130_fd_sc_hd__inv_2
CWSELB3 SELB3 0 8.4f

* the latch is on the always-on supply
VLAT LAT_I 0 PULSE(0 {vdd} {t0+3*step+flop} {edge} {edge} {step-edge} {access})
XBLAT LAT_I 0 0 VDD VDD LAT sky130_fd_sc_hd__buf_2
CWLAT LAT 0 8.4f

* output load
XQL Q 0 0 VDD VDD QL sky130_fd_sc_hd__buf_2

* differential injection: one line of each column steps down, the other
* line carries the same capacitor to ground so both lines are loaded alike
VINJ0 INJ0 0 PWL(0 0 {t0+1*access+tinj} 0 {t0+1*access+tinj+edge} {-a40p})
XCI0 BLB0 INJ0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCO0 BL0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
VINJ1 INJ1 0 PWL(0 0 {t0+3*access+tinj} 0 {t0+3*access+tinj+edge} {-a40m})
XCI1 BL1 INJ1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCO1 BLB1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
VINJ2 INJ2 0 PWL(0 0 {t0+5*access+tinj} 0 {t0+5*access+tinj+edge} {-a20p})
XCI2 BLB2 INJ2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCO2 BL2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
VINJ3 INJ3 0 PWL(0 0 {t0+7*access+tinj} 0 {t0+7*access+tinj+edge} {-a20m})
XCI3 BL3 INJ3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCO3 BLB3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* stored data: columns 0 and 2 hold 0, columns 1 and 3 hold 1, so the leakage
* of every cell opposes the small signal later read from its column
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd} v(xc0_1.q)={vdd} v(xc0_1.qb)=0 v(xc0_2.q)=0 v(xc0_2.qb)={vdd} v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vdd} v(xc2_1.q)={vdd} v(xc2_1.qb)=0 v(xc2_2.q)=0 v(xc2_2.qb)={vdd} v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vdd} v(xc3_1.q)={vdd} v(xc3_1.qb)=0 v(xc3_2.q)=0 v(xc3_2.qb)={vdd} v(xc3_3.q)={vdd} v(xc3_3.qb)=0
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd} v(xc4_1.q)={vdd} v(xc4_1.qb)=0 v(xc4_2.q)=0 v(xc4_2.qb)={vdd} v(xc4_3.q)={vdd} v(xc4_3.qb)=0
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd} v(xc5_1.q)={vdd} v(xc5_1.qb)=0 v(xc5_2.q)=0 v(xc5_2.qb)={vdd} v(xc5_3.q)={vdd} v(xc5_3.qb)=0
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vdd} v(xc6_1.q)={vdd} v(xc6_1.qb)=0 v(xc6_2.q)=0 v(xc6_2.qb)={vdd} v(xc6_3.q)={vdd} v(xc6_3.qb)=0
.ic v(xc7_0.q)=0 v(xc7_0.qb)={vdd} v(xc7_1.q)={vdd} v(xc7_1.qb)=0 v(xc7_2.q)=0 v(xc7_2.qb)={vdd} v(xc7_3.q)={vdd} v(xc7_3.qb)=0
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd} v(xc8_1.q)={vdd} v(xc8_1.qb)=0 v(xc8_2.q)=0 v(xc8_2.qb)={vdd} v(xc8_3.q)={vdd} v(xc8_3.qb)=0
.ic v(xc9_0.q)=0 v(xc9_0.qb)={vdd} v(xc9_1.q)={vdd} v(xc9_1.qb)=0 v(xc9_2.q)=0 v(xc9_2.qb)={vdd} v(xc9_3.q)={vdd} v(xc9_3.qb)=0
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd} v(xc10_1.q)={vdd} v(xc10_1.qb)=0 v(xc10_2.q)=0 v(xc10_2.qb)={vdd} v(xc10_3.q)={vdd} v(xc10_3.qb)=0
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vdd} v(xc11_1.q)={vdd} v(xc11_1.qb)=0 v(xc11_2.q)=0 v(xc11_2.qb)={vdd} v(xc11_3.q)={vdd} v(xc11_3.qb)=0
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vdd} v(xc12_1.q)={vdd} v(xc12_1.qb)=0 v(xc12_2.q)=0 v(xc12_2.qb)={vdd} v(xc12_3.q)={vdd} v(xc12_3.qb)=0
.ic v(xc13_0.q)=0 v(xc13_0.qb)={vdd} v(xc13_1.q)={vdd} v(xc13_1.qb)=0 v(xc13_2.q)=0 v(xc13_2.qb)={vdd} v(xc13_3.q)={vdd} v(xc13_3.qb)=0
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vdd} v(xc14_1.q)={vdd} v(xc14_1.qb)=0 v(xc14_2.q)=0 v(xc14_2.qb)={vdd} v(xc14_3.q)={vdd} v(xc14_3.qb)=0
.ic v(xc15_0.q)=0 v(xc15_0.qb)={vdd} v(xc15_1.q)={vdd} v(xc15_1.qb)=0 v(xc15_2.q)=0 v(xc15_2.qb)={vdd} v(xc15_3.q)={vdd} v(xc15_3.qb)=0

.control
set num_threads=1
save v(vdd) v(q) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
save v(xs.sao) v(xs.xsa.drain) v(xs.xsa.gate) v(xs.xsa.in2)
save @m.xs.xsa.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xs.xsa.xm2.msky130_fd_pr__pfet_01v8[gm]

* calibration pass at the nominal steps of the .param line, up to the last injection
let step_p40 = 0.47
let step_m40 = 0.56
let step_p20 = 0.24
let step_m20 = 0.28
tran 500p 91n 0 1n
let k = length(time) - mean(time ge 20.25e-9)*length(time)
let gm1 = @m.xs.xsa.xm1.msky130_fd_pr__nfet_01v8[gm][k]
let gm2 = @m.xs.xsa.xm2.msky130_fd_pr__pfet_01v8[gm][k]
let gm1_us = 1e6*gm1
let gm2_us = 1e6*gm2
echo gm1_us = $&gm1_us
echo gm2_us = $&gm2_us
let k = length(time) - mean(time ge 17.95e-9)*length(time)
let bl_a_p40 = v(bl0)[k]
let blb_a_p40 = v(blb0)[k]
let k = length(time) - mean(time ge 19.00e-9)*length(time)
let bl_b_p40 = v(bl0)[k]
let blb_b_p40 = v(blb0)[k]
let dv_p40 = abs((bl_b_p40 - blb_b_p40) - (bl_a_p40 - blb_a_p40))
let k = length(time) - mean(time ge 41.95e-9)*length(time)
let bl_a_m40 = v(bl1)[k]
let blb_a_m40 = v(blb1)[k]
let k = length(time) - mean(time ge 43.00e-9)*length(time)
let bl_b_m40 = v(bl1)[k]
let blb_b_m40 = v(blb1)[k]
let dv_m40 = abs((bl_b_m40 - blb_b_m40) - (bl_a_m40 - blb_a_m40))
let k = length(time) - mean(time ge 65.95e-9)*length(time)
let bl_a_p20 = v(bl2)[k]
let blb_a_p20 = v(blb2)[k]
let k = length(time) - mean(time ge 67.00e-9)*length(time)
let bl_b_p20 = v(bl2)[k]
let blb_b_p20 = v(blb2)[k]
let dv_p20 = abs((bl_b_p20 - blb_b_p20) - (bl_a_p20 - blb_a_p20))
let k = length(time) - mean(time ge 89.95e-9)*length(time)
let bl_a_m20 = v(bl3)[k]
let blb_a_m20 = v(blb3)[k]
let k = length(time) - mean(time ge 91.00e-9)*length(time)
let bl_b_m20 = v(bl3)[k]
let blb_b_m20 = v(blb3)[k]
let dv_m20 = abs((bl_b_m20 - blb_b_m20) - (bl_a_m20 - blb_a_m20))

* rescale each step so that its line pair moves by 42 or 21 mV;
* the times repeat those of the PWL sources above
let step_p40 = -step_p40*0.042/dv_p40
alter @vinj0[pwl] = [ 0 0 18.0e-9 0 18.1e-9 $&step_p40 ]
let step_m40 = -step_m40*0.042/dv_m40
alter @vinj1[pwl] = [ 0 0 42.0e-9 0 42.1e-9 $&step_m40 ]
let step_p20 = -step_p20*0.021/dv_p20
alter @vinj2[pwl] = [ 0 0 66.0e-9 0 66.1e-9 $&step_p20 ]
let step_m20 = -step_m20*0.021/dv_m20
alter @vinj3[pwl] = [ 0 0 90.0e-9 0 90.1e-9 $&step_m20 ]

* measured pass
tran 500p 98n 0 1n
let k = length(time) - mean(time ge 1.00e-9)*length(time)
let vdd_level = v(vdd)[k]
let half = 0.5*vdd_level

* full-swing reads of the inverse data
let wrong_full = 0
let k = length(time) - mean(time ge 13.50e-9)*length(time)
let q_full0 = v(q)[k]
if q_full0 gt half
  let wrong_full = wrong_full + 1
end
let k = length(time) - mean(time ge 37.50e-9)*length(time)
let q_full2 = v(q)[k]
if q_full2 lt half
  let wrong_full = wrong_full + 1
end
let k = length(time) - mean(time ge 61.50e-9)*length(time)
let q_full4 = v(q)[k]
if q_full4 gt half
  let wrong_full = wrong_full + 1
end
let k = length(time) - mean(time ge 85.50e-9)*length(time)
let q_full6 = v(q)[k]
if q_full6 lt half
  let wrong_full = wrong_full + 1
end

* small-signal reads
let wrong40 = 0
let wrong20 = 0
* p40, column 0
let k = length(time) - mean(time ge 17.95e-9)*length(time)
let bl_a_p40 = v(bl0)[k]
let blb_a_p40 = v(blb0)[k]
let k = length(time) - mean(time ge 19.00e-9)*length(time)
let bl_b_p40 = v(bl0)[k]
let blb_b_p40 = v(blb0)[k]
let dv_p40 = abs((bl_b_p40 - blb_b_p40) - (bl_a_p40 - blb_a_p40))
let k = length(time) - mean(time ge 20.25e-9)*length(time)
let drain_a_p40 = v(xs.xsa.drain)[k]
let in2_a_p40 = v(xs.xsa.in2)[k]
let gate_a_p40 = v(xs.xsa.gate)[k]
let k = length(time) - mean(time ge 22.40e-9)*length(time)
let drain_b_p40 = v(xs.xsa.drain)[k]
let in2_b_p40 = v(xs.xsa.in2)[k]
let gate_b_p40 = v(xs.xsa.gate)[k]
let sao_p40 = v(xs.sao)[k]
let k = length(time) - mean(time ge 25.50e-9)*length(time)
let q_p40 = v(q)[k]
if q_p40 lt half
  let wrong40 = wrong40 + 1
end
* m40, column 1
let k = length(time) - mean(time ge 41.95e-9)*length(time)
let bl_a_m40 = v(bl1)[k]
let blb_a_m40 = v(blb1)[k]
let k = length(time) - mean(time ge 43.00e-9)*length(time)
let bl_b_m40 = v(bl1)[k]
let blb_b_m40 = v(blb1)[k]
let dv_m40 = abs((bl_b_m40 - blb_b_m40) - (bl_a_m40 - blb_a_m40))
let k = length(time) - mean(time ge 44.25e-9)*length(time)
let drain_a_m40 = v(xs.xsa.drain)[k]
let in2_a_m40 = v(xs.xsa.in2)[k]
let gate_a_m40 = v(xs.xsa.gate)[k]
let k = length(time) - mean(time ge 46.40e-9)*length(time)
let drain_b_m40 = v(xs.xsa.drain)[k]
let in2_b_m40 = v(xs.xsa.in2)[k]
let gate_b_m40 = v(xs.xsa.gate)[k]
let sao_m40 = v(xs.sao)[k]
let k = length(time) - mean(time ge 49.50e-9)*length(time)
let q_m40 = v(q)[k]
if q_m40 gt half
  let wrong40 = wrong40 + 1
end
* p20, column 2
let k = length(time) - mean(time ge 65.95e-9)*length(time)
let bl_a_p20 = v(bl2)[k]
let blb_a_p20 = v(blb2)[k]
let k = length(time) - mean(time ge 67.00e-9)*length(time)
let bl_b_p20 = v(bl2)[k]
let blb_b_p20 = v(blb2)[k]
let dv_p20 = abs((bl_b_p20 - blb_b_p20) - (bl_a_p20 - blb_a_p20))
let k = length(time) - mean(time ge 68.25e-9)*length(time)
let drain_a_p20 = v(xs.xsa.drain)[k]
let in2_a_p20 = v(xs.xsa.in2)[k]
let gate_a_p20 = v(xs.xsa.gate)[k]
let k = length(time) - mean(time ge 70.40e-9)*length(time)
let drain_b_p20 = v(xs.xsa.drain)[k]
let in2_b_p20 = v(xs.xsa.in2)[k]
let gate_b_p20 = v(xs.xsa.gate)[k]
let sao_p20 = v(xs.sao)[k]
let k = length(time) - mean(time ge 73.50e-9)*length(time)
let q_p20 = v(q)[k]
if q_p20 lt half
  let wrong20 = wrong20 + 1
end
* m20, column 3
let k = length(time) - mean(time ge 89.95e-9)*length(time)
let bl_a_m20 = v(bl3)[k]
let blb_a_m20 = v(blb3)[k]
let k = length(time) - mean(time ge 91.00e-9)*length(time)
let bl_b_m20 = v(bl3)[k]
let blb_b_m20 = v(blb3)[k]
let dv_m20 = abs((bl_b_m20 - blb_b_m20) - (bl_a_m20 - blb_a_m20))
let k = length(time) - mean(time ge 92.25e-9)*length(time)
let drain_a_m20 = v(xs.xsa.drain)[k]
let in2_a_m20 = v(xs.xsa.in2)[k]
let gate_a_m20 = v(xs.xsa.gate)[k]
let k = length(time) - mean(time ge 94.40e-9)*length(time)
let drain_b_m20 = v(xs.xsa.drain)[k]
let in2_b_m20 = v(xs.xsa.in2)[k]
let gate_b_m20 = v(xs.xsa.gate)[k]
let sao_m20 = v(xs.sao)[k]
let k = length(time) - mean(time ge 97.50e-9)*length(time)
let q_m20 = v(q)[k]
if q_m20 gt half
  let wrong20 = wrong20 + 1
end

* figures
echo wrong40 = $&wrong40
let dv40_mv = 1000*dv_p40
echo dv40_mv = $&dv40_mv
let dv40_mv = 1000*dv_m40
echo dv40_mv = $&dv40_mv
echo wrong20 = $&wrong20
let dv20_mv = 1000*dv_p20
echo dv20_mv = $&dv20_mv
let dv20_mv = 1000*dv_m20
echo dv20_mv = $&dv20_mv
echo wrong_full = $&wrong_full
echo drain_ph1_v = $&drain_a_p40
echo trip_ph1_v = $&in2_a_p40
let stage_gain = (drain_b_p40 - drain_a_p40)/(gate_a_p40 - gate_b_p40)
echo stage_gain = $&stage_gain
let stage_gain = (drain_b_m40 - drain_a_m40)/(gate_a_m40 - gate_b_m40)
echo stage_gain = $&stage_gain
let i1_move_p40_mv = 1000*(in2_b_p40 - in2_a_p40)
echo i1_move_p40_mv = $&i1_move_p40_mv
let i1_move_m40_mv = 1000*(in2_b_m40 - in2_a_m40)
echo i1_move_m40_mv = $&i1_move_m40_mv
let i1_move_p20_mv = 1000*(in2_b_p20 - in2_a_p20)
echo i1_move_p20_mv = $&i1_move_p20_mv
let i1_move_m20_mv = 1000*(in2_b_m20 - in2_a_m20)
echo i1_move_m20_mv = $&i1_move_m20_mv
echo sao_lat_p40_v = $&sao_p40
echo sao_lat_m40_v = $&sao_m40
echo sao_lat_p20_v = $&sao_p20
echo sao_lat_m20_v = $&sao_m20
rusage time
.endc
.end
