# kisma__inv_1 DC check as drawn

## 1. Device sizes

The cell as drawn has two parallel sky130_fd_pr__nfet_01v8_lvt fingers of W = 0.785 um and one sky130_fd_pr__pfet_01v8 of W = 1.28 um, all with L = 0.15 um. The nFET fingers are the widest the layout can hold, and the sizing sweep behind the choice is given in `inv_1_dc.md`. The extracted netlist from `signoff extract` holds the same devices with their drain and source areas and perimeters, which the schematic leaves at zero, and adds wiring capacitors. The capacitors have no effect on DC, so the areas account for any difference between the two netlists. The largest difference in MEC is 2.0 mV, at ss.

## 2. Switching point and noise margin

The table gives the switching point (VM) and the MEC static noise margin of two identical inverters back to back, for the schematic and for the extracted netlist. MEC / VDD is the smaller of the two, and the limit is MEC of at least 0.15 VDD at every 0.40 V corner. The 0.30 V row is a stretch figure with no limit.

| Corner | Temp (C) | VDD (V) | VM sch. (mV) | VM ext. (mV) | MEC sch. (mV) | MEC ext. (mV) | MEC / VDD | Limit |
|--------|---------:|--------:|-------------:|-------------:|--------------:|--------------:|----------:|-------|
| tt     |       25 |    0.40 |        226.0 |        226.0 |         141.6 |         141.6 |     0.354 | pass  |
| ss     |      -40 |    0.40 |        195.6 |        196.8 |         157.9 |         159.9 |     0.395 | pass  |
| ff     |      125 |    0.40 |        254.4 |        254.4 |         111.4 |         111.4 |     0.278 | pass  |
| sf     |       25 |    0.40 |        144.6 |        144.6 |         122.1 |         122.1 |     0.305 | pass  |
| fs     |       25 |    0.40 |        307.2 |        307.2 |          76.4 |          76.4 |     0.191 | pass  |
| tt     |       25 |    0.30 |        178.4 |        178.4 |          95.4 |          95.4 |     0.318 | n/a   |

## 3. Method

Each corner is one ngspice session holding both netlists on a common input, swept from 0 to VDD in VDD/2000 steps with VNB at VGND and VPB at VPWR. The six sessions run side by side with one thread each and took at most 4.2 s of wall time. The MEC is computed by `mec.py` as in the sizing sweep, and the run stops if a direct square search differs from it by more than 0.5 mV.
