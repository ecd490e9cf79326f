* ======================================================================
* kit_compare.spice         FO4 testbench of one extracted cell
* ======================================================================
* @CELL@ at @CORNER@, written by compare/kit_compare.py from this template
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.options @OPTIONS@
.temp @TEMP@

* ---- supplies --------------------------------------------------------------
* The cell under test has its own supply so that its energy and leakage are
* read from vdut alone. The probes share vprobe.
vpwr   vpwr   0 @VDD@
vdut   vdut   0 @VDD@
vprobe vprobe 0 @VDD@

* ---- stimulus and side inputs of the cell under test -----------------------
* The pulse is replaced before every transient.
vstim stim 0 dc 0 pulse(0 @VDD@ 1 1m 1m 1 2)
@SIDES@

* ---- driver, cell under test, FO4 load -------------------------------------
@CHAIN@

* ---- probes ----------------------------------------------------------------
* Pull-down and pull-up copies with their switched input and output held by
* sources. Their currents are read in their own ground and supply pins, so
* that the other network does not count when both conduct. Then two copies
* for the small-signal capacitance of an output and of a switched input.
vdown_gnd  down_gnd  0 0
vup_vdd    up_vdd    0 @VDD@
vdown_in   down_in   0 @VDD@
vdown_out  down_out  0 @HALF_VDD@
vup_in     up_in     0 0
vup_out    up_out    0 @HALF_VDD@
vself_in   self_in   0 0
vself_out  self_out  0 @VDD@ ac 1
vload_in   load_in   0 0 ac 1
@PROBES@

* ---- off devices alone -----------------------------------------------------
* Copies of the devices that are off in the leakage check state, each on
* its own rails, for the second leakage simulation.
vsolo      solo_vdd  0 @VDD@
vsolo_gate solo_gate 0 @SOLO_GATE@
@SOLO@
.end
