.subckt map_cell x y vc vdda wake vss

* load
* 200 kohm settles y within 5 mV in the 250 ns window at ss_cold with the
* tracking hold on it; m3 carries what the ladder's replica of m2 carries at the trim tap,
* so the cliff starts at that tap
xm3 y vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrl1 vdda load1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrl2 load1 y vss sky130_fd_pr__res_high_po w=0.35 l=100

* cliff
* 20 kohm of degeneration sets the cliff near 3 in y against the load
xm2 y x source2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrs source2 source3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* limiter
* ten times m3's current past the vertex, so m1 alone lifts y there; the bias copies m3 at a
* quarter into a diode a fortieth of the limiter
xml source3 bias foot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmb bias vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd bias bias foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* follower
* body on its source in an isolated p-well, so its slope is not divided by the body factor
xm1 vdda x y y sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* footer
xmf foot wake vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
