.subckt vc_ladder vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss

* string
* 21 units of 25 kohm from vdda to an lvt diode, about 0.3 uA at tt. The taps sit a fixed
* share of (vdda - vdiode) above the diode, so the cliff follows the follower's threshold over
* process and temperature as well as the supply
xrs21 vdda tap20 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs20 tap20 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs19 tap19 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs18 tap18 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs17 tap17 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs16 tap16 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs15 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs8 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrs1 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=25

* threshold reference
* an lvt diode near the follower's gate-source drop, falling about 1.5 mV/K as it does
xmd tap0 tap0 foot vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 as=1.624 ad=1.624 ps=11.78 pd=11.78

* vref
* 0.6 of vdda, where the loop map's bits are balanced: the best slicing level follows the
* supply at about 0.6 and hardly moves with temperature, while 0.85 of the diode fell 40 to
* 60 mV below it at 70 C. 4 Mohm, 0.15 uA at tt
xrr1 vdda ref1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr2 ref1 ref2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr3 ref2 ref3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr4 ref3 vref vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr5 vref ref5 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr6 ref5 ref6 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr7 ref6 ref7 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr8 ref7 ref8 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr9 ref8 ref9 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrr10 ref9 foot vss sky130_fd_pr__res_high_po w=0.35 l=400

* vshift and vstart
* one divider of 20 units of 100 kohm from the diode, so that both follow the follower's
* threshold over temperature: vshift at 0.375, where the lift places the orbit on the cliff,
* and vstart at 0.65, whose stacked value lies near the fixed point. 2 Mohm keeps the diode's
* current within a third of the string's
xrv1 tap0 div1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv5 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv6 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv7 div6 vstart vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv8 vstart div8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv9 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv10 div9 div10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv11 div10 div11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv12 div11 div12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv13a div12 vshift vss sky130_fd_pr__res_high_po w=0.35 l=50
xrv13b vshift div13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrv14 div13 div14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv15 div14 div15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv16 div15 div16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv17 div16 div17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv18 div17 div18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv19 div18 div19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv20 div19 foot vss sky130_fd_pr__res_high_po w=0.35 l=100

* footer
xmf foot wake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim decode
xi0 t0 t0b dvdd vss ladder_inv
xj0 t0b t0d dvdd vss ladder_inv
xi1 t1 t1b dvdd vss ladder_inv
xj1 t1b t1d dvdd vss ladder_inv
xi2 t2 t2b dvdd vss ladder_inv
xj2 t2b t2d dvdd vss ladder_inv
xi3 t3 t3b dvdd vss ladder_inv
xj3 t3b t3d dvdd vss ladder_inv

* tap tree
* code 0 picks tap5 and code 15 tap20; t0 picks within a pair
xm1a tap5 tap6 pick1a t0b t0d vss ladder_mux
xm1b tap7 tap8 pick1b t0b t0d vss ladder_mux
xm1c tap9 tap10 pick1c t0b t0d vss ladder_mux
xm1d tap11 tap12 pick1d t0b t0d vss ladder_mux
xm1e tap13 tap14 pick1e t0b t0d vss ladder_mux
xm1f tap15 tap16 pick1f t0b t0d vss ladder_mux
xm1g tap17 tap18 pick1g t0b t0d vss ladder_mux
xm1h tap19 tap20 pick1h t0b t0d vss ladder_mux
xm2a pick1a pick1b pick2a t1b t1d vss ladder_mux
xm2b pick1c pick1d pick2b t1b t1d vss ladder_mux
xm2c pick1e pick1f pick2c t1b t1d vss ladder_mux
xm2d pick1g pick1h pick2d t1b t1d vss ladder_mux
xm3a pick2a pick2b pick3a t2b t2d vss ladder_mux
xm3b pick2c pick2d pick3b t2b t2d vss ladder_mux
xm4 pick3a pick3b cliff t3b t3d vss ladder_mux

* vc replica
* half of m2 (0.84 um, the replica at the minimum width) and twice its resistor, loaded by a
* diode half of m3, so m3 in the map carries what m2 carries at x = cliff. No limiter here:
* with one in series the replica has a second operating point with no current
xm2r vc cliff source2r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrsr source2r foot vss sky130_fd_pr__res_high_po w=0.35 l=40
xm3r vc vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* decoupling
* 11 um squares, about 0.25 pF, so that the taps come down from vdda within 1 mV in the 2 us
* from wake to the first role change at ss_cold; with 1 to 2 pF vshift was still 88 mV high
* there. Each lift draws up to 10 fC from vshift, a dip of up to 40 mV that the divider
* restores within about 0.1 us, well inside the clock that the stack drives x
xcs vshift vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp vstart vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* wire loads
cwc cliff vss 3f
cwvs vshift vss 20f
cwvr vref vss 10f
cwvp vstart vss 10f
cwvc vc vss 5f
.ends

.subckt ladder_mux low high out pickb pick vss
xml low pickb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmh high pick out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt ladder_inv a z dvdd vss
xmp z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmn z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
