.subckt th_pair y x vshift vstart preset lclk sample trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss
xa y x vshift vstart preset trk_a sel_a lift_a sampling selfree_b selfree_a trkfree_a dvdd vss hold
xb y x vshift vstart preset trk_b sel_b lift_b sampling selfree_a selfree_b trkfree_b dvdd vss hold

* latch sampling
* the latch lets go of y once lclk is high and both holds' track switches are seen open, so
* it slices the value that the destination holds before any select closes and moves x. It
* stays open until lclk falls, since the new destination's track closes within the edge
xsg1 trkfree_a trkfree_b tracking dvdd vss hold_nand2
xsg2 tracking sample keep dvdd vss hold_nand2
xsg3 lclk keep release dvdd vss hold_nand2
xsg4 release releaseb dvdd vss hold_inv
xsg5 releaseb sample dvdd vss hold_inv
xsg6 sample sampled dvdd vss hold_seen
xsg7 sampled sampling dvdd vss hold_inv
.ends

.subckt hold y x vshift vstart preset trk sel lift sampling otherfree selfree trkfree dvdd vss

* every switch closes only once the switches that conflict with it are seen open at their
* gates, by hold_seen, whose output rises only once its input is near the nfet threshold;
* openings are not held back. selfree, trkfree and presetfree say that this hold's
* select, track and preset switches are open, low and high that its bottom plates are on
* vss or stacked

* track switches: preset and select open, plates on vss
xtk1 trk presetfree trkn1 dvdd vss hold_nand2
xtk2 lowd selfree idlen dvdd vss hold_nand2
xtk3 trkn1 idlen trkd dvdd vss hold_nor2
xtk4 trkd trkfree dvdd vss hold_seen

* preset switches: track and select open, plates on vss
xpr1 preset trkfree presetn1 dvdd vss hold_nand2
xpr2 presetn1 idlen presetd dvdd vss hold_nor2
xpr3 presetd presetfree dvdd vss hold_seen

* stack request
* the stack forms once the track and preset switches are open, and stays while the select
* conducts, so the old source unstacks only after its select has opened
xsk1 lift trkfree presetfree stackn1 dvdd vss hold_nand3
xsk2 stackn1 selfree stack dvdd vss hold_nand2
xsk3 stack stackb dvdd vss hold_inv

* bottom plates, break before make
* low puts u2's bottom plate and u1's bottom plate on vss, high stacks u2 on u1 and u1 on
* vshift. A cross-coupled nor pair keeps the two from ever conducting together, which would
* empty u1 into vss through the stacking switch
xbb1 stack highd low dvdd vss hold_nor2
xbb2 stackb lowd high dvdd vss hold_nor2
xbb3 low lowb dvdd vss hold_seen
xbb4 lowb lowd dvdd vss hold_inv
xbb5 high highb dvdd vss hold_seen
xbb6 highb highd dvdd vss hold_inv

* select: stacked, the other hold's select open, the latch's sampling switch open
* once closed the select no longer waits for the latch, which closes its sampling switch
* again half a clock later
xsl1 sel highd seln1 dvdd vss hold_nand2
xsl2 sampling selfree sampleok dvdd vss hold_nand2
xsl3 otherfree sampleok seln2 dvdd vss hold_nand2
xsl4 seln1 seln2 selon dvdd vss hold_nor2
xsl5 selon selb dvdd vss hold_inv
xsl6 selb seld dvdd vss hold_inv
xsl7 seld selfree dvdd vss hold_seen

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
xmtd1 top1 trkfree top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmtd2 top2 trkfree top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* preset switches
* minimum width, since vstart has the whole settle time to charge the units
xmp1 vstart presetd top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmp2 vstart presetd top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stack
* both switches sit on bottom2, whose capacitance sets the stack's gain error, so both
* are minimum width. The stacking switch's channel charge also depends on y and lands in
* the stack. Its source rises to y + vshift, at most 0.65 V at ss_cold, where it still
* conducts at about 45 kohm.
xmk bottom2 high top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmr bottom2 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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

.subckt hold_seen a z dvdd vss
* three narrow pfets in series against three nfets in parallel put the switching point near
* the nfet threshold and slow the rise, so z rises only once a switch gate on a is low enough
* that its channel no longer conducts; drawn as a nor3 with its inputs tied
xmpa mid1 a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpb mid2 a mid1 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpc z a mid2 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmna z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnb z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnc z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt hold_nand2 a b z dvdd vss
* series nfets doubled to match the inverter's falling edge
xmpa z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmpb z b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmna mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmnb z b mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt hold_nand3 a b c z dvdd vss
xmpa z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmpb z b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmpc z c dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmna mid1 a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmnb mid2 b mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmnc z c mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
.ends

.subckt hold_nor2 a b z dvdd vss
* every nor closes a switch, so its rise is left slow, which widens the gap after the
* conflicting switch opens; its fall opens a switch through the parallel nfets at once
xmpa mid a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmpb z b mid dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmna z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnb z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
