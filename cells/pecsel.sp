* Pecsel macro top: sequencer and array
.subckt pecsel CLK RST_N PD CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 BUSY VDD VDDL VSS
XCTRL CLK RST_N PD CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PRE PHI1 PHI2 SAEN WEN SEL0 SEL1 SEL2 SEL3
+ WLEN RA0 RA1 RA2 RA3 DIN0 DIN1 DIN2 DIN3 LAT SLEEP CLAMP BUSY VDDL VSS pecsel_ctrl
XARR PRE PHI1 PHI2 SAEN WEN SEL0 SEL1 SEL2 SEL3 WLEN RA0 RA1 RA2 RA3 DIN0 DIN1 DIN2 DIN3 LAT SLEEP CLAMP
+ Q0 Q1 Q2 Q3 VDD VSS pecsel_array

* estimated wires from the sequencer to the array, 50 um at 0.12 fF/um
CW1 PRE VSS 6f
CW2 PHI1 VSS 6f
CW3 PHI2 VSS 6f
CW4 SAEN VSS 6f
CW5 WEN VSS 6f
CW6 SEL0 VSS 6f
CW7 SEL1 VSS 6f
CW8 SEL2 VSS 6f
CW9 SEL3 VSS 6f
CW10 WLEN VSS 6f
CW11 RA0 VSS 6f
CW12 RA1 VSS 6f
CW13 RA2 VSS 6f
CW14 RA3 VSS 6f
CW15 DIN0 VSS 6f
CW16 DIN1 VSS 6f
CW17 DIN2 VSS 6f
CW18 DIN3 VSS 6f
CW19 LAT VSS 6f
CW20 SLEEP VSS 6f
CW21 CLAMP VSS 6f
.ends pecsel
