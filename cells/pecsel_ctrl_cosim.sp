* pecsel_ctrl's RTL in Icarus through d_cosim, behind kit buffers, for benches that judge only data
.subckt pecsel_ctrl_cosim CLK RST_N PD CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PRE PHI1 PHI2 SAEN WEN
+ SEL0 SEL1 SEL2 SEL3 WLEN RA0 RA1 RA2 RA3 DIN0 DIN1 DIN2 DIN3 LAT SLEEP CLAMP BUSY VDDL VSS

* Icarus takes the ports in RTL order, inputs then outputs, and every vector MSB first. The digital
* nodes need names of their own, because SPICE names ignore case and clk would be CLK.
Ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(PD VSS) %vd(CE VSS) %vd(WE VSS)
+ %vd(A5 VSS) %vd(A4 VSS) %vd(A3 VSS) %vd(A2 VSS) %vd(A1 VSS) %vd(A0 VSS)
+ %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)]
+ [in_clk in_rst_n in_pd in_ce in_we in_a5 in_a4 in_a3 in_a2 in_a1 in_a0 in_d3 in_d2 in_d1 in_d0] pecsel_ctrl_in
.model pecsel_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The model's output delay stands for a flop's clock-to-Q. The path is given from the project's root.
Artl [in_clk in_rst_n in_pd in_ce in_we in_a5 in_a4 in_a3 in_a2 in_a1 in_a0 in_d3 in_d2 in_d1 in_d0]
+ [out_pre out_phi1 out_phi2 out_saen out_wen out_sel3 out_sel2 out_sel1 out_sel0 out_wlen out_ra3
+ out_ra2 out_ra1 out_ra0 out_din3 out_din2 out_din1 out_din0 out_lat out_sleep out_clamp out_busy] pecsel_ctrl_rtl
.model pecsel_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pecsel_ctrl.vvp"] delay=250p

Aoutputs [out_pre out_phi1 out_phi2 out_saen out_wen out_sel3 out_sel2 out_sel1 out_sel0 out_wlen out_ra3
+ out_ra2 out_ra1 out_ra0 out_din3 out_din2 out_din1 out_din0 out_lat out_sleep out_clamp out_busy]
+ [pre_a phi1_a phi2_a saen_a wen_a sel3_a sel2_a sel1_a sel0_a wlen_a ra3_a
+ ra2_a ra1_a ra0_a din3_a din2_a din1_a din0_a lat_a sleep_a clamp_a busy_a] pecsel_ctrl_out
.model pecsel_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

* real edges
Xpre pre_a VSS VSS VDDL VDDL PRE sky130_fd_sc_hd__buf_2
Xphi1 phi1_a VSS VSS VDDL VDDL PHI1 sky130_fd_sc_hd__buf_2
Xphi2 phi2_a VSS VSS VDDL VDDL PHI2 sky130_fd_sc_hd__buf_2
Xsaen saen_a VSS VSS VDDL VDDL SAEN sky130_fd_sc_hd__buf_2
Xwen wen_a VSS VSS VDDL VDDL WEN sky130_fd_sc_hd__buf_2
Xsel0 sel0_a VSS VSS VDDL VDDL SEL0 sky130_fd_sc_hd__buf_2
Xsel1 sel1_a VSS VSS VDDL VDDL SEL1 sky130_fd_sc_hd__buf_2
Xsel2 sel2_a VSS VSS VDDL VDDL SEL2 sky130_fd_sc_hd__buf_2
Xsel3 sel3_a VSS VSS VDDL VDDL SEL3 sky130_fd_sc_hd__buf_2
Xwlen wlen_a VSS VSS VDDL VDDL WLEN sky130_fd_sc_hd__buf_2
Xra0 ra0_a VSS VSS VDDL VDDL RA0 sky130_fd_sc_hd__buf_2
Xra1 ra1_a VSS VSS VDDL VDDL RA1 sky130_fd_sc_hd__buf_2
Xra2 ra2_a VSS VSS VDDL VDDL RA2 sky130_fd_sc_hd__buf_2
Xra3 ra3_a VSS VSS VDDL VDDL RA3 sky130_fd_sc_hd__buf_2
Xdin0 din0_a VSS VSS VDDL VDDL DIN0 sky130_fd_sc_hd__buf_2
Xdin1 din1_a VSS VSS VDDL VDDL DIN1 sky130_fd_sc_hd__buf_2
Xdin2 din2_a VSS VSS VDDL VDDL DIN2 sky130_fd_sc_hd__buf_2
Xdin3 din3_a VSS VSS VDDL VDDL DIN3 sky130_fd_sc_hd__buf_2
Xlat lat_a VSS VSS VDDL VDDL LAT sky130_fd_sc_hd__buf_2
Xsleep sleep_a VSS VSS VDDL VDDL SLEEP sky130_fd_sc_hd__buf_2
Xclamp clamp_a VSS VSS VDDL VDDL CLAMP sky130_fd_sc_hd__buf_2
Xbusy busy_a VSS VSS VDDL VDDL BUSY sky130_fd_sc_hd__buf_2
.ends pecsel_ctrl_cosim
