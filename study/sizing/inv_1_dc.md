# kisma__inv_1 DC sizing

## 1. Size

The sweep picks two parallel sky130_fd_pr__nfet_01v8_lvt fingers of W = 0.80 um and a sky130_fd_pr__pfet_01v8 of W = 1.28 um, all with L = 0.15 um. Among 1375 sizings (nFET finger steps of 0.04 um, pFET finger steps of 0.02 um, pFET as one or two fingers), the largest worst-corner MEC at 0.40 V is 77.9 mV, at 0.80 um nFET fingers and a 1.78 um pFET. The chosen size is the smallest pFET within 1 mV of that and reaches 77.0 mV.

The layout holds nFET fingers of at most 0.785 um, so the cell as drawn has two nFET fingers of W = 0.785 um and a pFET of W = 1.28 um (`cells/kisma__inv_1/kisma__inv_1.spice`). The switching point and MEC of the drawn size, for both the schematic and the extracted netlist, are given in `inv_1_check.md`.

The fs corner limits the margin. In this model library the fs section leaves the sky130_fd_pr__nfet_01v8_lvt as the weaker device, so VM rises to 307 mV there. The margin at fs grows with nFET width, so the nFET fingers sit at their upper bound, while the pFET width matters little (every pFET from 1.28 to 2.20 um is within 1 mV of the best). Two pFET fingers are worse at best 63.3 mV, because the split pFET is stronger at that corner.

## 2. Switching point and noise margin

The table gives the switching point (VM, where Vout = Vin) and the MEC static noise margin of two identical inverters back to back for the size the sweep picks (0.80 um nFET fingers). The required MEC is at least 0.15 VDD at every 0.40 V corner.

| Corner | Temp (C) | VDD (V) | VM (mV) | MEC (mV) | MEC / VDD | Limit |
|--------|---------:|--------:|--------:|---------:|----------:|-------|
| tt     |       25 |    0.40 |   225.6 |    141.7 |     0.354 | pass  |
| ss     |      -40 |    0.40 |   195.1 |    157.9 |     0.395 | pass  |
| ff     |      125 |    0.40 |   254.0 |    111.6 |     0.279 | pass  |
| sf     |       25 |    0.40 |   144.5 |    122.0 |     0.305 | pass  |
| fs     |       25 |    0.40 |   306.5 |     77.0 |     0.193 | pass  |
| tt     |       25 |    0.30 |   178.0 |     95.6 |     0.319 | n/a   |

## 3. Method

Each corner is one ngspice session holding every candidate inverter on a common input, swept from 0 to VDD in VDD/400 steps. The nFET body is tied to VGND and the pFET body to VPWR, and drain and source areas are left at zero. The MEC is the side of the largest square in the smaller butterfly wing, found along 45 degree lines between the transfer curve and its mirror (`mec.py`, which checks itself against hand-worked step and ramp pairs in both orders). For the chosen size the runner repeats the MEC with a direct square search at every corner and stops if the two differ by more than 0.5 mV. A separate check with VDD/4000 steps on the chosen and the best sizes moved no MEC by more than 0.05 mV.

The full table of every sizing at every corner is written to `inv_1_dc_full.csv` in the work folder and is not kept. `inv_1_dc.csv` holds one row for each nFET finger width and pFET finger count, giving the pFET width with the largest worst-corner MEC (best_wp), the one the choice rule picks within that group (pick_wp), and VM and MEC of the pick at each corner. The wp values are total pFET width over wp_fingers fingers, tt_0v30 is tt at 25 C and 0.30 V, and chosen marks the size picked over the whole sweep. The ngspice wall times per corner, with the six corners run side by side, were as follows.

| Corner  | Wall time (s) |
|---------|--------------:|
| tt      |           146 |
| ss      |           232 |
| ff      |           105 |
| sf      |           141 |
| fs      |           150 |
| tt_0v30 |           144 |
