.subckt vc_ladder vdda wake t0 t1 t2 t3 vc vshift vref dvdd vss

* string from vdda down to the diode, about 0.4 uA at tt
* the taps sit a fixed share of (vdda - vdiode) above the diode, so the cliff follows the
* follower's threshold over process and temperature as well as the supply
xrtop1 vdda top1 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrtop2 top1 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=99
xru15 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru8 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=19
xru1 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=19

* threshold reference
* an lvt diode at about 0.3 uA sits near the follower's gate-source drop and falls about
* 0.75 mV/K as it does, so vshift and the taps follow the follower over temperature
xmd tap0 tap0 foot vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 as=1.624 ad=1.624 ps=11.78 pd=11.78

* divider from tap4 to the footer, twenty units of 100 kohm
* vshift sits at 0.95 of tap4 and vref at 0.55, between the fixed point and the vertex of
* the map. Hanging the divider on tap4 rather than on the diode gives vshift a supply slope
* of about 0.15, which keeps the map at 0 C and 0.65 V out of its period-3 window
xrd1 tap4 vshift vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd2 vshift div2 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd5 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd6 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd7 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd8 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd9 div8 vref vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd10 vref div10 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd11 div10 div11 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd12 div11 div12 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd13 div12 div13 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd14 div13 div14 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd15 div14 div15 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd16 div15 div16 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd17 div16 div17 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd18 div17 div18 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd19 div18 div19 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd20 div19 foot vss sky130_fd_pr__res_high_po w=0.35 l=99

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

* tap tree, t0 picks within a pair
xm1a tap0 tap1 pick1a t0b t0d vss ladder_mux
xm1b tap2 tap3 pick1b t0b t0d vss ladder_mux
xm1c tap4 tap5 pick1c t0b t0d vss ladder_mux
xm1d tap6 tap7 pick1d t0b t0d vss ladder_mux
xm1e tap8 tap9 pick1e t0b t0d vss ladder_mux
xm1f tap10 tap11 pick1f t0b t0d vss ladder_mux
xm1g tap12 tap13 pick1g t0b t0d vss ladder_mux
xm1h tap14 tap15 pick1h t0b t0d vss ladder_mux
xm2a pick1a pick1b pick2a t1b t1d vss ladder_mux
xm2b pick1c pick1d pick2b t1b t1d vss ladder_mux
xm2c pick1e pick1f pick2c t1b t1d vss ladder_mux
xm2d pick1g pick1h pick2d t1b t1d vss ladder_mux
xm3a pick2a pick2b pick3a t2b t2d vss ladder_mux
xm3b pick2c pick2d pick3b t2b t2d vss ladder_mux
xm4 pick3a pick3b cliff t3b t3d vss ladder_mux

* vc replica
* half of m2 and its resistor, loaded by half of m3, so m3 in the map carries twice the
* replica's current at x = cliff
xm2r vc cliff source2r vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsr source2r foot vss sky130_fd_pr__res_high_po w=0.35 l=40
xm3r vc vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* decoupling
* vshift gives up about 8 fC to each lifted bottom plate, under 4 mV on 1.9 pF
xcs1 vshift vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs2 vshift vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads
cwc cliff vss 3f
cwvs vshift vss 20f
cwvr vref vss 10f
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
