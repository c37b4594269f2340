.subckt th_pair y x vshift trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss
xa y x vshift trk_a sel_a lift_a dvdd vss hold
xb y x vshift trk_b sel_b lift_b dvdd vss hold
.ends

.subckt hold y x vshift trk sel lift dvdd vss

* switch drivers
xdt1 trk trkb dvdd vss hold_inv
xdt2 trkb trkd dvdd vss hold_inv
xds1 sel selb dvdd vss hold_inv
xds2 selb seld dvdd vss hold_inv

* bottom-plate drive, break before make
* a cross-coupled nor pair keeps the vss and vshift switches from ever conducting
* together, which would short the vshift tap for the overlap
xdl1 lift liftb dvdd vss hold_inv
xng lift highd low dvdd vss hold_nor
xns liftb lowd high dvdd vss hold_nor
xdg1 low lowb dvdd vss hold_inv
xdg2 lowb lowd dvdd vss hold_inv
xdh1 high highb dvdd vss hold_inv
xdh2 highb highd dvdd vss hold_inv

* hold capacitor
* two 7 um units, about 200 fF, 23 times the 8.5 fF that the map cell and switches put on x
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* track switch and its half-size dummy
xmt y trkd top vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmtd top trkb top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* select gate
* the top plate reaches vdda + vshift, up to 1.1 V, where the nfet alone has under 0.5 V of
* drive at 1.62 V, so a pfet carries the upper half
xmsn top seld x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsp top selb x dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bottom-plate switches
xmbl bottom low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmbh bottom high vshift vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* wire loads
cwt top vss 3f
cwb bottom vss 6f
.ends

.subckt hold_inv a z dvdd vss
xmp z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmn z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt hold_nor a b z dvdd vss
xmpa mid a dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmpb z b mid dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmna z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnb z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
