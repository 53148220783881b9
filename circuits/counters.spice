* Swallow and program counters
.subckt counters vdd vss pout n4 n3 n2 n1 n0 mc tc

* Buffer the local clock pair
xp1 clockb pout vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 28 gate loads and the line in about 80 ps
xn1 clockb pout vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives 28 gate loads and the line in about 80 ps
xp2 clock clockb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 28 gate loads and the line in about 80 ps
xn2 clock clockb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives 28 gate loads and the line in about 80 ps

* Decode the terminal count a = 1
xp3 terminal_upper a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slow logic at the prescaler rate, 1.5x the logic pfet for the 3-high stack
xp4 terminal_lower a1 terminal_upper vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slow logic at the prescaler rate, 1.5x the logic pfet for the 3-high stack
xp5 terminal a0b terminal_lower vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slow logic at the prescaler rate, 1.5x the logic pfet for the 3-high stack
xn3 terminal a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn4 terminal a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn5 terminal a0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp6 terminalb terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, fans out to six gates
xn6 terminalb terminal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fans out to six gates

* Decrement a
xp7 down1b_pull a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp8 down1b_pull a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp9 down1b a1b down1b_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp10 down1b a0b down1b_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xn7 down1b a1 down1b_left vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn8 down1b_left a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn9 down1b a1b down1b_right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn10 down1b_right a0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp11 low_zero_stack a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp12 low_zero a0 low_zero_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xn11 low_zero a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn12 low_zero a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp13 low_any low_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum
xn13 low_any low_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp14 down2b_pull a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp15 down2b_pull low_any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp16 down2b a2b down2b_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp17 down2b low_zero down2b_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xn14 down2b a2 down2b_left vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn15 down2b_left low_any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn16 down2b a2b down2b_right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn17 down2b_right low_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack

* Select load or count for a
xp18 load_a0 terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp19 load_a0 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn18 load_a0 terminal load_a0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn19 load_a0_stack n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp20 count_a0 terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp21 count_a0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn20 count_a0 terminalb count_a0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn21 count_a0_stack a0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp22 next_a0 load_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp23 next_a0 count_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn22 next_a0 load_a0 next_a0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn23 next_a0_stack count_a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp24 load_a1 terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp25 load_a1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn24 load_a1 terminal load_a1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn25 load_a1_stack n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp26 down1 down1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum
xn26 down1 down1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp27 count_a1 terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp28 count_a1 down1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn27 count_a1 terminalb count_a1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn28 count_a1_stack down1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp29 next_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp30 next_a1 count_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn29 next_a1 load_a1 next_a1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn30 next_a1_stack count_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp31 load_a2 terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp32 load_a2 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn31 load_a2 terminal load_a2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn32 load_a2_stack n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp33 down2 down2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum
xn33 down2 down2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp34 count_a2 terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp35 count_a2 down2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn34 count_a2 terminalb count_a2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn35 count_a2_stack down2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp36 next_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp37 next_a2 count_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn36 next_a2 load_a2 next_a2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn37 next_a2_stack count_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack

* Select load or saturating count for b
xp38 load_b0 terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp39 load_b0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn38 load_b0 terminal load_b0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn39 load_b0_stack n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp40 count_b0 terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp41 count_b0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp42 count_b0 b0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn40 count_b0 terminalb count_b0_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xn41 count_b0_upper b1 count_b0_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xn42 count_b0_lower b0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xp43 next_b0 load_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp44 next_b0 count_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn43 next_b0 load_b0 next_b0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn44 next_b0_stack count_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp45 load_b1 terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp46 load_b1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn45 load_b1 terminal load_b1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn46 load_b1_stack n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp47 count_b1 terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp48 count_b1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp49 count_b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn47 count_b1 terminalb count_b1_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xn48 count_b1_upper b1 count_b1_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xn49 count_b1_lower b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 3-high stack
xp50 next_b1 load_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp51 next_b1 count_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn50 next_b1 load_b1 next_b1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn51 next_b1_stack count_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack

* Keep mc high while the next b is not zero
xp52 word_b_zero_stack n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xp53 word_b_zero n0 word_b_zero_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum, 2-high stack
xn52 word_b_zero n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn53 word_b_zero n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp54 load_mc terminal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp55 load_mc word_b_any vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn54 load_mc terminal load_mc_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn55 load_mc_stack word_b_any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp56 word_b_any word_b_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow logic at the prescaler rate, minimum
xn56 word_b_any word_b_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp57 count_mc terminalb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp58 count_mc b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn57 count_mc terminalb count_mc_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn58 count_mc_stack b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xp59 next_mc load_mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xp60 next_mc count_mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum
xn59 next_mc load_mc next_mc_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack
xn60 next_mc_stack count_mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic at the prescaler rate, minimum, 2-high stack

* Register the state
xn61 next_a2 clockb flop_a2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp61 next_a2 clock flop_a2_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp62 flop_a2_masterb flop_a2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn62 flop_a2_masterb flop_a2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp63 flop_a2_master_back flop_a2_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn63 flop_a2_master_back flop_a2_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn64 flop_a2_master_back clock flop_a2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp64 flop_a2_master_back clockb flop_a2_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn65 flop_a2_masterb clock flop_a2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp65 flop_a2_masterb clockb flop_a2_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp66 a2 flop_a2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn66 a2 flop_a2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp67 a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn67 a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn68 a2b clockb flop_a2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp68 a2b clock flop_a2_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn69 next_a1 clockb flop_a1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp69 next_a1 clock flop_a1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp70 flop_a1_masterb flop_a1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn70 flop_a1_masterb flop_a1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp71 flop_a1_master_back flop_a1_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn71 flop_a1_master_back flop_a1_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn72 flop_a1_master_back clock flop_a1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp72 flop_a1_master_back clockb flop_a1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn73 flop_a1_masterb clock flop_a1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp73 flop_a1_masterb clockb flop_a1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp74 a1 flop_a1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn74 a1 flop_a1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp75 a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn75 a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn76 a1b clockb flop_a1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp76 a1b clock flop_a1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn77 next_a0 clockb flop_a0_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp77 next_a0 clock flop_a0_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp78 flop_a0_masterb flop_a0_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn78 flop_a0_masterb flop_a0_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp79 flop_a0_master_back flop_a0_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn79 flop_a0_master_back flop_a0_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn80 flop_a0_master_back clock flop_a0_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp80 flop_a0_master_back clockb flop_a0_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn81 flop_a0_masterb clock flop_a0_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp81 flop_a0_masterb clockb flop_a0_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp82 a0 flop_a0_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn82 a0 flop_a0_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp83 a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn83 a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn84 a0b clockb flop_a0_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp84 a0b clock flop_a0_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn85 next_b1 clockb flop_b1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp85 next_b1 clock flop_b1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp86 flop_b1_masterb flop_b1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn86 flop_b1_masterb flop_b1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp87 flop_b1_master_back flop_b1_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn87 flop_b1_master_back flop_b1_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn88 flop_b1_master_back clock flop_b1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp88 flop_b1_master_back clockb flop_b1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn89 flop_b1_masterb clock flop_b1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp89 flop_b1_masterb clockb flop_b1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp90 b1 flop_b1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn90 b1 flop_b1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp91 b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn91 b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn92 b1b clockb flop_b1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp92 b1b clock flop_b1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn93 next_b0 clockb flop_b0_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp93 next_b0 clock flop_b0_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp94 flop_b0_masterb flop_b0_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn94 flop_b0_masterb flop_b0_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp95 flop_b0_master_back flop_b0_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn95 flop_b0_master_back flop_b0_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn96 flop_b0_master_back clock flop_b0_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp96 flop_b0_master_back clockb flop_b0_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn97 flop_b0_masterb clock flop_b0_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp97 flop_b0_masterb clockb flop_b0_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp98 b0 flop_b0_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn98 b0 flop_b0_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp99 b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn99 b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn100 b0b clockb flop_b0_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp100 b0b clock flop_b0_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn101 next_mc clockb flop_mc_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp101 next_mc clock flop_mc_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp102 flop_mc_masterb flop_mc_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn102 flop_mc_masterb flop_mc_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp103 flop_mc_master_back flop_mc_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn103 flop_mc_master_back flop_mc_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn104 flop_mc_master_back clock flop_mc_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp104 flop_mc_master_back clockb flop_mc_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn105 flop_mc_masterb clock flop_mc_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp105 flop_mc_masterb clockb flop_mc_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp106 mc_q flop_mc_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn106 mc_q flop_mc_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp107 mc_qb mc_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn107 mc_qb mc_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn108 mc_qb clockb flop_mc_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp108 mc_qb clock flop_mc_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* Delay the terminal count by one prescaler cycle
* The retimer then fires in the first prescaler cycle of the new word, so each output
* period holds the swallow cycles of one word only, also for N = 15 where NB equals NA.
xn109 terminal clockb flop_tc_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp109 terminal clock flop_tc_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp110 flop_tc_masterb flop_tc_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, runs at a fifth of the ring rate
xn110 flop_tc_masterb flop_tc_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp111 flop_tc_master_back flop_tc_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn111 flop_tc_master_back flop_tc_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, weaker than the input gate
xn112 flop_tc_master_back clock flop_tc_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp112 flop_tc_master_back clockb flop_tc_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xn113 flop_tc_masterb clock flop_tc_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp113 flop_tc_masterb clockb flop_tc_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, runs at a fifth of the ring rate
xp114 tc_q flop_tc_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the next-state logic
xn114 tc_q flop_tc_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next-state logic
xp115 tc_qb tc_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeper and complement output
xn115 tc_qb tc_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and complement output
xn116 tc_qb clockb flop_tc_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xp116 tc_qb clock flop_tc_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* Drive mc and tc from the slave nodes
* Tap the slave node rather than the flip-flop output, to save two gate delays on the
* two ring periods that tc has to reach the retimer.
xp117 mc flop_mc_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the prescaler's merged gate and line
xn117 mc flop_mc_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the prescaler's merged gate and line
xp118 tc flop_tc_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the retimer's select gate and line
xn118 tc flop_tc_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the retimer's select gate and line

* Add wire loads
Cw_a0 a0 vss 1f $ wire, local
Cw_a0b a0b vss 1f $ wire, local
Cw_a1 a1 vss 1f $ wire, local
Cw_a1b a1b vss 1f $ wire, local
Cw_a2 a2 vss 1f $ wire, local
Cw_a2b a2b vss 1f $ wire, local
Cw_b0 b0 vss 1f $ wire, local
Cw_b0b b0b vss 1f $ wire, local
Cw_b1 b1 vss 1f $ wire, local
Cw_b1b b1b vss 1f $ wire, local
Cw_clock clock vss 8f $ wire, clock across seven flip-flops
Cw_clockb clockb vss 8f $ wire, clock across seven flip-flops
Cw_count_a0 count_a0 vss 1f $ wire, local
Cw_count_a0_stack count_a0_stack vss 1f $ wire, local
Cw_count_a1 count_a1 vss 1f $ wire, local
Cw_count_a1_stack count_a1_stack vss 1f $ wire, local
Cw_count_a2 count_a2 vss 1f $ wire, local
Cw_count_a2_stack count_a2_stack vss 1f $ wire, local
Cw_count_b0 count_b0 vss 1f $ wire, local
Cw_count_b0_lower count_b0_lower vss 1f $ wire, local
Cw_count_b0_upper count_b0_upper vss 1f $ wire, local
Cw_count_b1 count_b1 vss 1f $ wire, local
Cw_count_b1_lower count_b1_lower vss 1f $ wire, local
Cw_count_b1_upper count_b1_upper vss 1f $ wire, local
Cw_count_mc count_mc vss 1f $ wire, local
Cw_count_mc_stack count_mc_stack vss 1f $ wire, local
Cw_down1 down1 vss 1f $ wire, local
Cw_down1b down1b vss 1f $ wire, local
Cw_down1b_left down1b_left vss 1f $ wire, local
Cw_down1b_pull down1b_pull vss 1f $ wire, local
Cw_down1b_right down1b_right vss 1f $ wire, local
Cw_down2 down2 vss 1f $ wire, local
Cw_down2b down2b vss 1f $ wire, local
Cw_down2b_left down2b_left vss 1f $ wire, local
Cw_down2b_pull down2b_pull vss 1f $ wire, local
Cw_down2b_right down2b_right vss 1f $ wire, local
Cw_flop_a0_master flop_a0_master vss 1f $ wire, local
Cw_flop_a0_master_back flop_a0_master_back vss 1f $ wire, local
Cw_flop_a0_masterb flop_a0_masterb vss 1f $ wire, local
Cw_flop_a0_slave flop_a0_slave vss 1f $ wire, local
Cw_flop_a1_master flop_a1_master vss 1f $ wire, local
Cw_flop_a1_master_back flop_a1_master_back vss 1f $ wire, local
Cw_flop_a1_masterb flop_a1_masterb vss 1f $ wire, local
Cw_flop_a1_slave flop_a1_slave vss 1f $ wire, local
Cw_flop_a2_master flop_a2_master vss 1f $ wire, local
Cw_flop_a2_master_back flop_a2_master_back vss 1f $ wire, local
Cw_flop_a2_masterb flop_a2_masterb vss 1f $ wire, local
Cw_flop_a2_slave flop_a2_slave vss 1f $ wire, local
Cw_flop_b0_master flop_b0_master vss 1f $ wire, local
Cw_flop_b0_master_back flop_b0_master_back vss 1f $ wire, local
Cw_flop_b0_masterb flop_b0_masterb vss 1f $ wire, local
Cw_flop_b0_slave flop_b0_slave vss 1f $ wire, local
Cw_flop_b1_master flop_b1_master vss 1f $ wire, local
Cw_flop_b1_master_back flop_b1_master_back vss 1f $ wire, local
Cw_flop_b1_masterb flop_b1_masterb vss 1f $ wire, local
Cw_flop_b1_slave flop_b1_slave vss 1f $ wire, local
Cw_flop_mc_master flop_mc_master vss 1f $ wire, local
Cw_flop_mc_master_back flop_mc_master_back vss 1f $ wire, local
Cw_flop_mc_masterb flop_mc_masterb vss 1f $ wire, local
Cw_flop_mc_slave flop_mc_slave vss 1f $ wire, local
Cw_flop_tc_master flop_tc_master vss 1f $ wire, local
Cw_flop_tc_master_back flop_tc_master_back vss 1f $ wire, local
Cw_flop_tc_masterb flop_tc_masterb vss 1f $ wire, local
Cw_flop_tc_slave flop_tc_slave vss 1f $ wire, local
Cw_load_a0 load_a0 vss 1f $ wire, local
Cw_load_a0_stack load_a0_stack vss 1f $ wire, local
Cw_load_a1 load_a1 vss 1f $ wire, local
Cw_load_a1_stack load_a1_stack vss 1f $ wire, local
Cw_load_a2 load_a2 vss 1f $ wire, local
Cw_load_a2_stack load_a2_stack vss 1f $ wire, local
Cw_load_b0 load_b0 vss 1f $ wire, local
Cw_load_b0_stack load_b0_stack vss 1f $ wire, local
Cw_load_b1 load_b1 vss 1f $ wire, local
Cw_load_b1_stack load_b1_stack vss 1f $ wire, local
Cw_load_mc load_mc vss 1f $ wire, local
Cw_load_mc_stack load_mc_stack vss 1f $ wire, local
Cw_low_any low_any vss 1f $ wire, local
Cw_low_zero low_zero vss 1f $ wire, local
Cw_low_zero_stack low_zero_stack vss 1f $ wire, local
Cw_mc_q mc_q vss 1f $ wire, local
Cw_mc_qb mc_qb vss 1f $ wire, local
Cw_next_a0 next_a0 vss 1f $ wire, local
Cw_next_a0_stack next_a0_stack vss 1f $ wire, local
Cw_next_a1 next_a1 vss 1f $ wire, local
Cw_next_a1_stack next_a1_stack vss 1f $ wire, local
Cw_next_a2 next_a2 vss 1f $ wire, local
Cw_next_a2_stack next_a2_stack vss 1f $ wire, local
Cw_next_b0 next_b0 vss 1f $ wire, local
Cw_next_b0_stack next_b0_stack vss 1f $ wire, local
Cw_next_b1 next_b1 vss 1f $ wire, local
Cw_next_b1_stack next_b1_stack vss 1f $ wire, local
Cw_next_mc next_mc vss 1f $ wire, local
Cw_next_mc_stack next_mc_stack vss 1f $ wire, local
Cw_tc_q tc_q vss 1f $ wire, local
Cw_tc_qb tc_qb vss 1f $ wire, local
Cw_terminal terminal vss 4f $ wire, select line across the muxes
Cw_terminal_lower terminal_lower vss 1f $ wire, local
Cw_terminal_upper terminal_upper vss 1f $ wire, local
Cw_terminalb terminalb vss 4f $ wire, select line across the muxes
Cw_word_b_any word_b_any vss 1f $ wire, local
Cw_word_b_zero word_b_zero vss 1f $ wire, local
Cw_word_b_zero_stack word_b_zero_stack vss 1f $ wire, local
.ends
