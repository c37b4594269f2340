.subckt latch inp inn sample q qb dvdd vss

* clock buffer
* the tail fires 2 to 5 ns after sample falls, once the inputs are held: two long-channel
* inverters set the delay, 2.8 ns at tt
xd1p delay1 sample dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd1n delay1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd2p delay2 delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd3p delay3 delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd4p rst delay3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd4n rst delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input sampling
* both inputs are held on equal caps while sample is low, so the kickback is common mode and
* never reaches y. 25 fF, since they load y for half of every track
xsamplep inp sample samplep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsamplen inn sample samplen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcsamplep samplep vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcsamplen samplen vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* tail and input pair
* 5/1 um pfet_01v8 inputs, 5 um^2 a device, for about 6 mV of offset sigma
xtail tail rst dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xin1 midn samplep tail dvdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin2 midp samplen tail dvdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* regeneration
* l = 0.5 um for matching, since the regeneration pair adds to the offset
xcp1 outn outp midn dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcp2 outp outn midp dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcn1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset
xr1 midn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr2 midp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr3 outn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr4 outp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* set and reset
xsp setb outp dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn setb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp resetb outn dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrn resetb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sr latch
xlp1 state setb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlp2 state stateb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln1 state setb stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln2 stack1 stateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlp3 stateb resetb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlp4 stateb state dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln3 stateb resetb stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln4 stack2 state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* outputs
xop q stateb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xon q stateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xobp qb state dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xobn qb state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends
