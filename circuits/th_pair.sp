.subckt th_pair y x vshift vstart preset trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss
xa y x vshift vstart preset trk_a sel_a lift_a dvdd vss hold
xb y x vshift vstart preset trk_b sel_b lift_b dvdd vss hold
.ends

.subckt hold y x vshift vstart preset trk sel lift dvdd vss

* switch drivers
xdt1 trk trkb dvdd vss hold_inv
xdt2 trkb trkd dvdd vss hold_inv
xds1 sel selb dvdd vss hold_inv
xds2 selb seld dvdd vss hold_inv
xdp1 preset presetb dvdd vss hold_inv
xdp2 presetb presetd dvdd vss hold_inv

* u2 bottom plate drive
* u2 leaves vss as its tracking ends on the rising edge, half a clock before the stack
* closes, so u2 never meets x with its plate still on vss whatever the order at the
* falling edge
xdr1 trk preset restb dvdd vss hold_nor
xdr2 restb restd dvdd vss hold_inv

* u1 bottom plate drive, break before make
* a cross-coupled nor pair keeps the vss and vshift switches from ever conducting
* together, which would short the vshift tap for the overlap
xdl1 lift liftb dvdd vss hold_inv
xng lift highd low dvdd vss hold_nor
xns liftb lowd high dvdd vss hold_nor
xdg1 low lowb dvdd vss hold_inv
xdg2 lowb lowd dvdd vss hold_inv
xdh1 high highb dvdd vss hold_inv
xdh2 highb highd dvdd vss hold_inv

* hold units
* both track y in parallel; once selected u2 sits on u1 and u1 on vshift, so x = 2 y + vshift
* less the share of x's own capacitance. 11 um squares, about 240 fF each and 217 fF at cap low,
* keep the loop's gain on y at 1.8 or more with 10 fF on x; at 10 um ff_hot fell to 1.77 on the
* schematic with the layout's wire loads
xu1 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu2 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* track switches and their half-size dummies
* 0.84 um so that the dummy can be drawn at the minimum width; the map's output
* resistance, not this switch, sets the tracking time
xmt1 y trkd top1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmt2 y trkd top2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmtd1 top1 trkb top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmtd2 top2 trkb top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* preset switches
* minimum width, since vstart has the whole settle time to charge the units
xmp1 vstart presetd top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmp2 vstart presetd top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stack
* both switches sit on bottom2, whose capacitance sets the stack's gain error, so both
* are minimum width. The stacking switch's channel charge also depends on y and lands in
* the stack. Its source rises to y + vshift, at most 0.65 V at ss_cold, where it still
* conducts at about 45 kohm.
xmk bottom2 seld top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmr bottom2 restd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* select gate
* x spans 0 to 2 vdda + vshift, about 1.4 V. The nfet carries the lower part and the pfet the
* upper part, both at the minimum width, since their junctions on x and on u2's top plate cost
* loop gain. Near 0.8 V at ss_cold they conduct at about 1 Mohm, which still settles x (about
* 12 fF) within 20 ns
xmsn top2 seld x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsp top2 selb x dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* u1 bottom-plate switches
* minimum width: they carry only u1's tracking current and the stack's charge into x,
* which settle in under a nanosecond against the vshift decoupling
xmbl bottom1 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmbh bottom1 high vshift vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt hold_inv a z dvdd vss
* pfet twice the nfet for even edges into a few fF of switch gates
xmp z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmn z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt hold_nor a b z dvdd vss
* series pfets doubled again to match the inverter's rising edge
xmpa mid a dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmpb z b mid dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmna z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnb z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
