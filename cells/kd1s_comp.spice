* ==============================================================================
* kd1s_comp.spice  Clocked comparator of the KD1S slice
* ==============================================================================
* Written by `cotilo netlist` from build/kd1s/sizing.toml. Edit the design file, not this one.

.subckt kd1s_comp CK VINT VCM D VDD VSS

* clock inverter
XCKN      ckb CK VSS VSS       sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XCKP      ckb CK VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35

* integrating input stage
XTAIL_0   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_1   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_2   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_3   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XINP_0    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_1    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_2    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_3    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_4    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_5    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_6    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINP_7    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_0    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_1    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_2    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_3    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_4    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_5    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_6    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XINN_7    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=4.89 L=0.35
XRST1     di1 ckb VSS VSS      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XRST2     di2 ckb VSS VSS      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15

* regenerative latch
XLTAIL    ltail CK VSS VSS     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XLN1      on op ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XLN2      op on ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XLP1      on op VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XLP2      op on VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_0    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_1    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_2    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_3    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_0    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_1    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_2    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_3    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35

* latch output inverters
XIV1N     sp op VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XIV1P     sp op VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XIV2N     rp on VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XIV2P     rp on VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35

* nor set-reset latch
XNR1P     p1 rp VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNR2P     q qb p1 VDD          sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNR1N     q rp VSS VSS         sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XNR2N     q qb VSS VSS         sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XNR3P     p2 sp VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNR4P     qb q p2 VDD          sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNR3N     qb sp VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XNR4N     qb q VSS VSS         sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15

* output buffers
XBF1N     D qb VSS VSS         sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XBF1P_0   D qb VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XBF1P_1   D qb VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XBF2N     db q VSS VSS         sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XBF2P_0   db q VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XBF2P_1   db q VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35

.ends kd1s_comp
