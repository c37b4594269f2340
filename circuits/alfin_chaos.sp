.subckt alfin_chaos vdda dvdd vss enable clk t0 t1 t2 t3
+ enable_logic clk_logic wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q

* input buffers
xbe1 enable enableb dvdd vss top_inv
xbe2 enableb enable_logic dvdd vss top_inv
xbc1 clk clkb dvdd vss top_inv
xbc2 clkb clk_logic dvdd vss top_inv

* blocks
xcore x y vc vshift vstart preset lclk sample vdda wake trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss chaos_core
xladder vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss vc_ladder
xslicer y vref lclk q qb dvdd vss latch

* wire loads
cwy y vss 10f
cwr vref vss 10f
cws vstart vss 10f
cwq q vss 5f
.ends

.subckt top_inv a z dvdd vss
xmp z a dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xmn z a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends
