* ======================================================================
* kisma__dfrlc_1.spice      master-slave flop with active-low clear
* ======================================================================

* CLK drives only the first clock inverter (clkn), and the second gives
* clkp. The master is open while CLK is low and the slave while CLK is
* high. Each latch closes its loop through a transmission gate that is
* off while its input gate is on. RESET_B enters the master's forward NAND
* and the slave's feedback NAND, so both loops clear at either clock
* level. No pFET is 0.15 um long: at fs an off 0.15 um pFET leaks about a
* third of what a minimum nFET carries, and mismatch then leaves a clock
* phase or Q off its rail. Every latch pFET and the output pFET are
* 0.20 um. The clock pFETs are 0.18 um, because a 0.20 um pFET in the
* second inverter raises clkp so late at fs that the master can lose a 1
* on the rising edge under mismatch.
.subckt kisma__dfrlc_1 CLK D RESET_B VGND VNB VPB VPWR Q

* clock phases
XNC0 clkn CLK  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC0 clkn CLK  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.18
XNC1 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.18

* master input gate
XNT0 m1 clkn D VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT0 m1 clkp D VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* master forward NAND, m1 nearest the output
XNM0 m2 m1      nm   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM1 nm RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM0 m2 m1      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20
XPM1 m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* master feedback inverter and gate
XNF1 mf m2   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPF1 mf m2   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20
XNF0 m1 clkp mf   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPF0 m1 clkn mf   VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* slave input gate
XNT1 s1 clkp m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT1 s1 clkn m2 VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* slave forward inverter
XNS0 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS0 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* slave feedback NAND, s2 nearest the output, and gate
XNG1 sf s2      ng   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNG2 ng RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPG1 sf s2      VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20
XPG2 sf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20
XNG0 s1 clkn    sf   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPG0 s1 clkp    sf   VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20

* output
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.20
.ends kisma__dfrlc_1
