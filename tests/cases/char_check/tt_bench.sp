kisma__inv_1 FO4 delay and input charge, second measurement
* ======================================================================
* tt_bench.sp               FO4 delay and input charge of kisma__inv_1
* ======================================================================

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.options @OPTIONS@
.temp @TEMP@
.param vdd=@VDD@ slew=@SLEW@ load=@LOAD@ current=@CURRENT@
.param ramp={slew/0.6}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* delay bench, input rises at 1 us and falls at 11 us
vdrive ad 0 pwl(0 0 1u 0 {1u+ramp} {vdd} 11u {vdd} {11u+ramp} 0)
xdelay ad vgnd vgnd vpwr vpwr yd kisma__inv_1
cdelay yd 0 {load}

* input charge bench
* The .ic holds A at 0 V for the operating point only, so Y starts settled
* at VDD and A floats from time zero. The current stops at 9 us, about 3 us
* after A reaches VDD: driven on towards twice VDD, A makes the transient
* fail for want of a time step at the next breakpoint.
icharge 0 ac pwl(0 0 1u 0 1.001u {current} 9u {current} 9.001u 0)
xcharge ac vgnd vgnd vpwr vpwr yc kisma__inv_1
ccharge yc 0 {load}
.ic v(ac)=0

.control
tran 1n 21u 0 2n

* delays and settling
let half = @VDD@ / 2
meas tran fall_delay trig v(ad) val=$&half rise=1 targ v(yd) val=$&half fall=1
meas tran rise_delay trig v(ad) val=$&half fall=1 targ v(yd) val=$&half rise=1
meas tran y_before_rise find v(yd) at=1u
meas tran y_before_fall find v(yd) at=11u
meas tran y_end find v(yd) at=21u

* charge time, from halfway up the current's 1 ns step
meas tran charge_time trig at=1.0005u targ v(ac) val=@VDD@ rise=1
meas tran a_before_charge find v(ac) at=1u
meas tran y_before_charge find v(yc) at=1u
meas tran y_at_full find v(yc) when v(ac)=@VDD@ rise=1

echo KISMA CHECK END
.endc
.end
