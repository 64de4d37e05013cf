* Pecsel bench harness: supplies, kit input buffers and output loads around instance XM

* supplies; VDDL apart so the sequencer's current can be told from the macro's
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VIO vio 0 {vdd}

* every input through a kit buffer, for a real edge and source impedance
XBCLK clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_4
XBRST rst_src 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vio vio pd sky130_fd_sc_hd__buf_2
XBCE ce_src 0 0 vio vio ce sky130_fd_sc_hd__buf_2
XBWE we_src 0 0 vio vio we sky130_fd_sc_hd__buf_2
XBA0 a0_src 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
XBA1 a1_src 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
XBA2 a2_src 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
XBA3 a3_src 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
XBA4 a4_src 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
XBA5 a5_src 0 0 vio vio a5 sky130_fd_sc_hd__buf_2
XBD0 d0_src 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
XBD2 d2_src 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
XBD3 d3_src 0 0 vio vio d3 sky130_fd_sc_hd__buf_2

* outputs into 5 fF each
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
