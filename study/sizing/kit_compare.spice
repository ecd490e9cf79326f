* ======================================================================
* kit_compare.spice         inv_1 FO4 testbench, tt 25C
* ======================================================================
* @CELL@ is the cell under test. kit_compare.py fills in the @...@ fields.
.lib @MODELS@ tt
.include @KIT_CELLS@
.options gmin=1e-16 abstol=1e-16
.temp 25

* ---- kisma__inv_1 schematic ------------------------------------------------
.subckt kisma__inv_1 A VGND VNB VPB VPWR Y
xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=@WN@ l=0.15
xn1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=@WN@ l=0.15
xp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8     w=@WP@ l=0.15
.ends

* ---- supplies --------------------------------------------------------------
* The cell under test has its own supply so that its energy and leakage are
* read from vdut alone.
vpwr  vpwr  0 @VDD@
vdut  vdut  0 @VDD@
vprobe_supply vprobe 0 @VDD@

* ---- stimulus, driver, cell under test, FO4 load ---------------------------
vstim stim 0 dc 0 pulse(0 @VDD@ @HALF@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
xdrv   stim  0 0 vpwr vpwr a      @CELL@
xdut   a     0 0 vdut vdut y      @CELL@
vsense y     yload 0
xload0 yload 0 0 vpwr vpwr z0     @CELL@
xload1 yload 0 0 vpwr vpwr z1     @CELL@
xload2 yload 0 0 vpwr vpwr z2     @CELL@
xload3 yload 0 0 vpwr vpwr z3     @CELL@

* ---- pull-down current probe -----------------------------------------------
* A spare copy with its input high and its output held at VDD/2 gives the
* nFET current used in the hand estimate of the fall delay.
xprobe vprobe 0 0 vprobe vprobe yprobe @CELL@
vhalf  yprobe 0 @HALF_VDD@

* ---- analyses --------------------------------------------------------------
.control
alter vstim dc = 0
op
let leak_a_high = -i(vdut)
let i_pull_down = -i(vhalf)
print leak_a_high i_pull_down

alter vstim dc = @VDD@
op
let leak_a_low = -i(vdut)
print leak_a_low

* The transient starts from the dc value, so the stimulus goes back low.
alter vstim dc = 0

tran @STEP@ @STOP@
meas tran t_rise  trig v(a) val=@HALF_VDD@ fall=2 targ v(y) val=@HALF_VDD@ rise=2
meas tran t_fall  trig v(a) val=@HALF_VDD@ rise=2 targ v(y) val=@HALF_VDD@ fall=2
meas tran slew_a_fall trig v(a) val=@VDD_90@ fall=2 targ v(a) val=@VDD_10@ fall=2
meas tran slew_a_rise trig v(a) val=@VDD_10@ rise=2 targ v(a) val=@VDD_90@ rise=2
meas tran slew_y_rise trig v(y) val=@VDD_10@ rise=2 targ v(y) val=@VDD_90@ rise=2
meas tran slew_y_fall trig v(y) val=@VDD_90@ fall=2 targ v(y) val=@VDD_10@ fall=2
meas tran q_cycle integ i(vdut)   from=@CYCLE_START@ to=@CYCLE_END@
meas tran q_load  integ i(vsense) from=@FALL_START@  to=@CYCLE_END@
meas tran y_high  find v(y) at=@FALL_START@
meas tran y_low   find v(y) at=@CYCLE_END@
quit
.endc
.end
