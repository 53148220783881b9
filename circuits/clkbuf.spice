* Ring to tile clock buffer
.subckt clkbuf vdd vss in_p in_n clk_out

* receive both ring outputs alike
Xfirst_p_n first_p in_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring load shared with divbuf
Xfirst_p_p first_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring load shared with divbuf
Xfirst_n_n first_n in_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on out_n
Xfirst_n_p first_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same load on out_n

* load the unused side like the used one
Xdummy_n dummy first_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the second stage
Xdummy_p dummy first_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the second stage

* taper toward the clock tree, three inversions from in_n
Xsecond_n second first_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 4, pfet 2x centres the duty cycle
Xsecond_p second first_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4, pfet 2x centres the duty cycle
Xlast_n clk_out second vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ drives 250 fF of clock tree within 100 ps
Xlast_p clk_out second vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 ad=7.975 as=7.975 pd=55.58 ps=55.58 $ drives 250 fF of clock tree within 100 ps

* wire loads
Cw_in_p in_p vss 3f $ wire
Cw_in_n in_n vss 3f $ wire
Cw_first_p first_p vss 2f $ wire
Cw_first_n first_n vss 2f $ wire
Cw_dummy dummy vss 1f $ wire
Cw_second second vss 3f $ wire
Cw_clk_out clk_out vss 10f $ wire, to the clock tree root
Cw_vdd vdd vss 10f $ wire
.ends clkbuf
