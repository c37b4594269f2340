.subckt map_cell x y vc vdda wake vss

* load
* the 370 kohm pull-up sets the cliff's gain against the degeneration below, and m3, biased
* from the replica, adds the 0.1 to 0.3 uA that places the cliff on the selected tap
xm3 y vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrl1 vdda load1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrl2 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrl3 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrl4 load3 y vss sky130_fd_pr__res_high_po w=0.35 l=100

* cliff
* 21 kohm of degeneration holds the slope near 3 and caps the crowbar current at high x;
* 1.4 um keeps m1 and m2 to 8.5 fF on x with the hold switches, a twentieth of a hold
xm2 y x source2 vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrs source2 foot vss sky130_fd_pr__res_high_po w=0.35 l=20

* follower
xm1 vdda x y vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38

* footer
xmf foot wake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire loads
cwx x vss 2f
cwy y vss 3f
cwf foot vss 1f
.ends
