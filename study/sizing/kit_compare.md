# inv_1 comparison with the kit at 0.40 V

## 1. Conditions

Both inverters are simulated as schematics at tt, 25 C and VDD = 0.40 V. The kisma__inv_1 schematic is sized as drawn, with two sky130_fd_pr__nfet_01v8_lvt fingers of W = 0.785 um and one sky130_fd_pr__pfet_01v8 of W = 1.28 um (L = 0.15 um). The kit cell is sky130_fd_sc_hd__inv_1 as included from the PDK (nfet_01v8 0.65 um, pfet_01v8_hvt 1.00 um). Each cell under test is driven by a copy of itself from an ideal pulse and loaded by four copies of itself (FO4). Neither netlist carries diffusion areas or wiring, so junction and routing capacitance are absent from both.

## 2. Results

The delays and energy are taken from the second input cycle. The energy is the whole charge drawn from the supply of the cell under test over one full input cycle, times VDD, with nothing subtracted. It contains the charging of the output node and the FO4 inputs, crowbar current and the leakage of that cell for the whole period, and the leakage share is estimated from the two static currents. Leakage is the static supply current of the cell under test with its input held low or high.

| Quantity | Unit | kisma__inv_1 | sky130_fd_sc_hd__inv_1 |
|----------|------|-------------:|-----------------------:|
| Input fall time, 90% to 10% | ns | 86 | 984 |
| Input rise time, 10% to 90% | ns | 145 | 7019 |
| Rise delay, 50% to 50% | ns | 287 | 11392 |
| Fall delay, 50% to 50% | ns | 251 | 6132 |
| Output rise time, 10% to 90% | ns | 602 | 25725 |
| Output fall time, 90% to 10% | ns | 369 | 4478 |
| Input period | us | 10 | 400 |
| Energy from VPWR per cycle | fJ | 1.977 | 1.034 |
| of which leakage (estimate) | fJ | 0.014 | 0.003 |
| Leakage, input low | pA | 0.741 | 0.030 |
| Leakage, input high | pA | 6.014 | 0.011 |
| Cell area | um2 | 7.51 | 3.75 |

## 3. Hand check of the fall delay

The fall delay is estimated as C x VDD/2 / I. C is the charge that leaves the four load inputs during the output fall, divided by VDD (the drain capacitance of the cell under test itself is left out). I is the pull-down current of a spare copy with its input at VDD and its output held at VDD/2.

| Cell | C (fF) | I (nA) | Estimate (ns) | Simulated (ns) | Simulated / estimate |
|------|-------:|-------:|--------------:|---------------:|---------------------:|
| kisma__inv_1 | 10.67 | 12.43 | 171.6 | 251.4 | 1.46 |
| sky130_fd_sc_hd__inv_1 | 5.56 | 0.64 | 1733.0 | 6132.4 | 3.54 |

The simulated delay is longer than the estimate mainly because the input is a ramp, not a step, so the pull-down device reaches full drive only part-way through the transition while the pull-up still conducts. The gap is wider for the kit cell, whose input takes 7.0 us to rise against a fall delay of 6.1 us.
