* slice control line buffers

* two-stage buffer with complement, final stage for about 30 fF of gates and wire
.subckt ctrlbuf_drv IN OUT OUTB VDDP VSS
XP1 OUTB IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT OUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XN2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ctrlbuf_drv

.subckt ctrlbuf PRE_I PHI1_I PHI2_I SAEN_I WE_I SEL0_I SEL1_I SEL2_I SEL3_I PRE PREB PHI1 PHI2 SAEN WE WEB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDDP VSS
* precharge and equaliser
XPRE PRE_I PRE PREB VDDP VSS ctrlbuf_drv

* sense and write controls
XPH1 PHI1_I PHI1 PHI1B VDDP VSS ctrlbuf_drv
XPH2 PHI2_I PHI2 PHI2B VDDP VSS ctrlbuf_drv
XSAE SAEN_I SAEN SAENB VDDP VSS ctrlbuf_drv
XWE WE_I WE WEB VDDP VSS ctrlbuf_drv

* column selects
XS0 SEL0_I SEL0 SELB0 VDDP VSS ctrlbuf_drv
XS1 SEL1_I SEL1 SELB1 VDDP VSS ctrlbuf_drv
XS2 SEL2_I SEL2 SELB2 VDDP VSS ctrlbuf_drv
XS3 SEL3_I SEL3 SELB3 VDDP VSS ctrlbuf_drv
.ends ctrlbuf
