* ======================================================================
* flop.spice                flop netlist for the sizing tests
* ======================================================================

.subckt kisma__dfrlc_1 CLK D RESET_B VGND VNB VPB VPWR Q

* clock phases
XNC0 clkn CLK  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC0 clkn CLK  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XNC1 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15

* master input gate
XNT0 m1 clkn D VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT0 m1 clkp D VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* master forward NAND, m1 nearest the output
XNM0 m2 m1      nm   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM1 nm RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM0 m2 m1      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22
XPM1 m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* master feedback inverter and gate
XNF1 mf m2   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPF1 mf m2   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22
XNF0 m1 clkp mf   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPF0 m1 clkn mf   VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* slave input gate
XNT1 s1 clkp m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT1 s1 clkn m2 VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* slave forward inverter
XNS0 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS0 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* slave feedback NAND, s2 nearest the output, and gate
XNG1 sf s2      ng   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNG2 ng RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPG1 sf s2      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22
XPG2 sf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22
XNG0 s1 clkn    sf   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPG0 s1 clkp    sf   VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.22

* output
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
.ends kisma__dfrlc_1
