* ==============================================================================
* kd1s_comp.spice  Clocked comparator of the KD1S slice
* ==============================================================================
* Written by `cotilo netlist` from build/kd1s/sizing.toml. Edit the design file, not this one.

.subckt kd1s_comp CK VINT VCM D VDD VSS

* clock inverter
XCKN_0    ckb CK VSS VSS       sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XCKN_1    ckb CK VSS VSS       sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XCKP      ckb CK VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35

* integrating input stage
XTAIL_0   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_1   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_2   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XTAIL_3   tail ckb VDD VDD     sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XINP_0    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_1    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_2    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_3    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_4    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_5    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_6    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINP_7    di1 VINT tail VDD    sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_0    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_1    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_2    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_3    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_4    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_5    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_6    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XINN_7    di2 VCM tail VDD     sky130_fd_pr__pfet_01v8_lvt W=15.92 L=0.35
XRST1     di1 ckb VSS VSS      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XRST2     di2 ckb VSS VSS      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15

* regenerative latch
XLTAIL    ltail CK VSS VSS     sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XLN1_0    on op ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=0.7
XLN1_1    on op ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=0.7
XLN2_0    op on ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=0.7
XLN2_1    op on ltail VSS      sky130_fd_pr__nfet_01v8_lvt W=2 L=0.7
XLP1      on op VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XLP2      op on VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_0    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_1    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_2    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_3    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW1_4    on di1 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_0    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_1    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_2    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_3    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XSW2_4    op di2 VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35

* nand set-reset latch
XNA1P_0   D op VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA1P_1   D op VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA2P_0   D db VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA2P_1   D db VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA1N     n1 op VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XNA2N     D db n1 VSS          sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XNA3P_0   db on VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA3P_1   db on VDD VDD        sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA4P_0   db D VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA4P_1   db D VDD VDD         sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XNA3N     n2 on VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XNA4N     db D n2 VSS          sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15

.ends kd1s_comp
