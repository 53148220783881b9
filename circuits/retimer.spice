* Feedback retiming flip-flop
.subckt retimer vdd vss ck ph tc fb

* Hold fb unless ph selects this edge
xp1 ph_bar ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one select load
xn1 ph_bar ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one select load
xp2 data_bar_pull ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xp3 data_bar_pull tc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xp4 data_bar ph_bar data_bar_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xp5 data_bar fb data_bar_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xn2 data_bar ph data_bar_left vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xn3 data_bar_left tc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xn4 data_bar ph_bar data_bar_right vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate ahead of the flip-flop, wide for setup, 2-high stack
xn5 data_bar_right fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate ahead of the flip-flop, wide for setup, 2-high stack

* Sample on the ring edge
xp6 flop_pull data_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the logic pfet, in series with the clocked pull-up
xp7 flop_first ck flop_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the logic pfet, in series with the data pull-up
xn6 flop_first data_bar vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ pull-down of the first node, 1.5x minimum
xp8 flop_second ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, one pull-up gate of load
xn7 flop_second flop_first flop_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xn8 flop_foot ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, wide so the second node falls early
xp9 sample flop_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up, 1.5x the logic pfet for the fan-out
xn9 sample ck flop_hold vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little
xn10 flop_hold flop_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-down, weak so a held high dips little

* Drive fb
xp10 sample_bar sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the dynamic output
xn11 sample_bar sample vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small load on the dynamic output
xp11 fb sample_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the detector input and line
xn12 fb sample_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the detector input and line
.ends
