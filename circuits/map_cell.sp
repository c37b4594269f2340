.subckt map_cell x y vc vdda wake vss

* load
* 200 kohm settles y within 5 mV of its DC value by the end of the 490 ns track at ss_cold,
* with the destination hold, the latch and the wiring on y (about 520 fF there); m3 carries
* what the ladder's replica of m2 carries at the trim tap, so the cliff starts at that tap
xm3 y vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrl1 vdda load1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrl2 load1 y vss sky130_fd_pr__res_high_po w=0.35 l=100

* cliff
* 20 kohm of degeneration sets the cliff near 3 in y against the load. The gate loads x, so
* m2 is as narrow as a half-size replica at the minimum width allows
xm2 y x source2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrs source2 source3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* limiter
* nine times m3's current past the vertex, so m1 alone lifts y there; the bias copies m3 at
* three quarters into three diodes. At ten times the orbit drew 6 uA at tt; at seven the
* extracted cliff at ss_cold, 0.55 V and 0 C fell to a slope of 1.05, and at 8.5 to 1.50. Each
* step of x kicks the limiter's gate through its overlap; with a quarter copy the gate took
* about 250 ns to recover at ss_cold and y missed its DC value by 15 mV at the vertex. The
* diodes are repeated at 1 um rather than widened, since a wider diode has a lower threshold
* and would move the ratio
xml source3 bias foot vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 as=10.44 ad=10.44 ps=72.58 pd=72.58
xmb1 bias vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 bias vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb3 bias vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd1 bias bias foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd2 bias bias foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd3 bias bias foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* follower
* body on its source in an isolated p-well, so its slope is not divided by the body factor.
* 0.84 um halves the gate on x; at 0.42 um the follower's slope fell from 1.17 to 1.03 on the
* curve, and the loop map's follower branch below 1
xm1 vdda x y y sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* footer
xmf foot wake vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
