Schmitt hysteresis, DC sweeps of the input up and down
* ======================================================================
* hysteresis.sp             DC switching points of the Schmitt cells
* ======================================================================

* Under ngbehavior=hsa, which signoff sets, ngspice solves every point of a
* dc sweep from scratch, so a sweep never follows a hysteresis branch. Each
* cell is therefore placed twice on the one input, a copy held high and a
* copy held low by .nodeset, and each sweep reads the copy on its branch.

* supply for the control block
.csparam vdd={vdd}

* ---------------------------------------------------------------- supply and input
vpwr vpwr 0 {vdd}
vin  a    0 0

* ---------------------------------------------------------------- cells
* Keep the deck to a few copies. With ten, the first Newton attempt failed
* and gmin stepping dropped the nodesets, so both copies lost their branch.

* kisma__stinv_1
xstinv_1_high a 0 0 vpwr vpwr stinv_1_high kisma__stinv_1
xstinv_1_low  a 0 0 vpwr vpwr stinv_1_low  kisma__stinv_1
.nodeset v(stinv_1_high)={vdd} v(stinv_1_low)=0

* ---------------------------------------------------------------- sweeps
* Files land in the run folder, where signoff starts ngspice.
.control
set wr_singlescale
set wr_vecnames
set cells = ( stinv_1 )
let step = vdd / 2000
let back = -step

* up, read on the copy held high
dc vin 0 $&vdd $&step
foreach cell $cells
  wrdata {$cell}_up.txt v({$cell}_high)
end

* down, read on the copy held low
dc vin $&vdd 0 $&back
foreach cell $cells
  wrdata {$cell}_down.txt v({$cell}_low)
end
.endc

.end
