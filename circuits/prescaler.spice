* Dual-modulus 4/5 prescaler
.subckt prescaler vdd vss ck mc pout ph

* Gate the swallow stage with mc and q3
xp1 flop1_pull mc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the clocked pull-up
xp2 flop1_pull q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the clocked pull-up
xp3 flop1_first ck flop1_pull vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the data pull-up
xn1 flop1_first mc flop1_gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ merged AND, 2x minimum for the 2-high stack
xn2 flop1_gate q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ merged AND, 2x minimum for the 2-high stack
xp4 flop1_second ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, one pull-up gate of load
xn3 flop1_second flop1_first flop1_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xn4 flop1_foot ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xp5 q1b flop1_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up, 1.5x the logic pfet for the fan-out
xn5 q1b ck flop1_hold vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little
xn6 flop1_hold flop1_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little

* Gate the Johnson stage with q1b and q3b
xp6 flop2_pull q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the clocked pull-up
xp7 flop2_pull q3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the clocked pull-up
xp8 flop2_first ck flop2_pull vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the data pull-up
xn7 flop2_first q1b flop2_gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ merged AND, 2x minimum for the 2-high stack
xn8 flop2_gate q3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ merged AND, 2x minimum for the 2-high stack
xp9 flop2_second ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, one pull-up gate of load
xn9 flop2_second flop2_first flop2_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xn10 flop2_foot ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xp10 q2b flop2_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up, 1.5x the logic pfet for the fan-out
xn11 q2b ck flop2_hold vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little
xn12 flop2_hold flop2_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little

* Close the Johnson ring
xp11 flop3_pull q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the clocked pull-up
xp12 flop3_first ck flop3_pull vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the logic pfet, in series with the data pull-up
xn13 flop3_first q2b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ pull-down of the first node, 1.5x minimum
xp13 flop3_second ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, one pull-up gate of load
xn14 flop3_second flop3_first flop3_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xn15 flop3_foot ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xp14 q3 flop3_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up, 1.5x the logic pfet for the fan-out
xn16 q3 ck flop3_hold vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little
xn17 flop3_hold flop3_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little

* Invert q3 for the Johnson gate
xp15 q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small, sits in the loop from flop3 to flop2
xn18 q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, sits in the loop from flop3 to flop2

* Buffer the counter clock
* pout rises as q3 falls, three or four ring edges ahead of the edge that samples mc,
* which leaves the counters three ring periods to settle mc.
xp16 pout_first q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on q3
xn19 pout_first q3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small load on q3
xp17 pout_second pout_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper
xn20 pout_second pout_first vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper
xp18 pout pout_second vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the counters' clock pair and line
xn21 pout pout_second vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the counters' clock pair and line

* Decode state 010 as the retimer phase
* Drive ph straight from the gate, because ph has one ring period to reach the retimer.
xp19 ph_stack q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimer's select pair and line, 2-high stack
xp20 ph q3 ph_stack vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimer's select pair and line, 2-high stack
xn22 ph q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the retimer's select pair and line
xn23 ph q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the retimer's select pair and line
.ends
