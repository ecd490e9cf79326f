kisma__inv_1 operating points at two values of gmin
* ======================================================================
* ss_gmin.sp                inv_1 level and leakage at two gmin
* ======================================================================

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.options @OPTIONS@
.temp @TEMP@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vin a 0 0
xinv a vgnd vgnd vpwr vpwr y kisma__inv_1

* Each op starts a plot of its own, so every value is printed in the plot
* that holds it.
.control
let half = @VDD@ / 2

* configured options
alter vin dc = $&half
op
let level_configured = v(y)
print level_configured
alter vin dc = 0
op
let supply_a0_configured = -i(vpwr)
print supply_a0_configured
alter vin dc = @VDD@
op
let supply_a1_configured = -i(vpwr)
print supply_a1_configured

* configured options with the finer gmin
option @FINE_OPTIONS@
alter vin dc = $&half
op
let level_fine = v(y)
print level_fine
alter vin dc = 0
op
let supply_a0_fine = -i(vpwr)
print supply_a0_fine
alter vin dc = @VDD@
op
let supply_a1_fine = -i(vpwr)
print supply_a1_fine

echo KISMA CHECK END
.endc
.end
