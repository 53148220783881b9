* Cindel charge pump
.subckt cp vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n vcp

* end the reference current
Xref_diode iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten down units carry the 20 uA reference
Xref_mirror up_bias iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units give 10 uA to the pfet diode
Xref_up_diode up_bias up_bias ref_up_source vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five up units set the 2 uA up unit
Xref_up_switch ref_up_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, copies the drop of the bit switches

* select the pump current
* Switch each bit in its sources, so that the gates stay on the bias lines and a code step
* does not recharge them.
* switch bit 4
Xbit4_inv_n icp4b icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbit4_inv_p icp4b icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xbit4_up_switch up_source4 icp4b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, matched to the reference switch
Xbit4_replica_up_switch replica_up_source4 icp4b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, matched to the reference switch
Xbit4_down_switch down_source4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 um a unit, same drop in main and replica
Xbit4_replica_down_switch replica_down_source4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 um a unit, same drop in main and replica
Xbit4_up up_out up_bias up_source4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units of 2 uA, 2x Lmin and more for matching
Xbit4_down down_in down_bias down_source4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units of 2 uA, 2x Lmin and more for matching
Xbit4_replica_up replica_up up_bias replica_up_source4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up bit
Xbit4_replica_down replica_down down_bias replica_down_source4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down bit

* switch bit 3
Xbit3_inv_n icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbit3_inv_p icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xbit3_up_switch up_source3 icp3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, matched to the reference switch
Xbit3_replica_up_switch replica_up_source3 icp3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, matched to the reference switch
Xbit3_down_switch down_source3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, same drop in main and replica
Xbit3_replica_down_switch replica_down_source3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, same drop in main and replica
Xbit3_up up_out up_bias up_source3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units of 2 uA, 2x Lmin and more for matching
Xbit3_down down_in down_bias down_source3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 2 uA, 2x Lmin and more for matching
Xbit3_replica_up replica_up up_bias replica_up_source3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up bit
Xbit3_replica_down replica_down down_bias replica_down_source3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down bit

* switch bit 2
Xbit2_inv_n icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbit2_inv_p icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xbit2_up_switch up_source2 icp2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, matched to the reference switch
Xbit2_replica_up_switch replica_up_source2 icp2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, matched to the reference switch
Xbit2_down_switch down_source2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, same drop in main and replica
Xbit2_replica_down_switch replica_down_source2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, same drop in main and replica
Xbit2_up up_out up_bias up_source2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units of 2 uA, 2x Lmin and more for matching
Xbit2_down down_in down_bias down_source2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units of 2 uA, 2x Lmin and more for matching
Xbit2_replica_up replica_up up_bias replica_up_source2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up bit
Xbit2_replica_down replica_down down_bias replica_down_source2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down bit

* switch bit 1
Xbit1_inv_n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbit1_inv_p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xbit1_up_switch up_source1 icp1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, matched to the reference switch
Xbit1_replica_up_switch replica_up_source1 icp1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, matched to the reference switch
Xbit1_down_switch down_source1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, same drop in main and replica
Xbit1_replica_down_switch replica_down_source1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, same drop in main and replica
Xbit1_up up_out up_bias up_source1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units of 2 uA, 2x Lmin and more for matching
Xbit1_down down_in down_bias down_source1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units of 2 uA, 2x Lmin and more for matching
Xbit1_replica_up replica_up up_bias replica_up_source1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up bit
Xbit1_replica_down replica_down down_bias replica_down_source1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down bit

* switch bit 0
Xbit0_inv_n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbit0_inv_p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xbit0_up_switch up_source0 icp0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, matched to the reference switch
Xbit0_replica_up_switch replica_up_source0 icp0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, matched to the reference switch
Xbit0_down_switch down_source0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, same drop in main and replica
Xbit0_replica_down_switch replica_down_source0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, same drop in main and replica
Xbit0_up up_out up_bias up_source0 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 units of 2 uA, 2x Lmin and more for matching
Xbit0_down down_in down_bias down_source0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 units of 2 uA, 2x Lmin and more for matching
Xbit0_replica_up replica_up up_bias replica_up_source0 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the up bit
Xbit0_replica_down replica_down down_bias replica_down_source0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the down bit

* steer the up current
Xsteer_up_out_n up_out up vcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half carries low vcp, twice the first width so that the pair's on-resistance mismatch steps the node less
Xsteer_up_out_p up_out upb vcp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet half carries high vcp, twice the first width so that the pair's on-resistance mismatch steps the node less
Xsteer_up_dummy_n up_out upb dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the output switch
Xsteer_up_dummy_p up_out up dummy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the output switch

* steer the down current
Xsteer_down_out_n down_in dn vcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half carries low vcp, twice the first width so that the pair's on-resistance mismatch steps the node less
Xsteer_down_out_p down_in dnb vcp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet half carries high vcp, twice the first width so that the pair's on-resistance mismatch steps the node less
Xsteer_down_dummy_n down_in dnb dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the output switch
Xsteer_down_dummy_p down_in dn dummy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the output switch

* copy the closed switches
Xreplica_up_n replica_up vdd replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the up output switch
Xreplica_up_p replica_up vss replica vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the up output switch
Xreplica_down_n replica_down vdd replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the down output switch
Xreplica_down_p replica_down vss replica vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the down output switch

* bias the amplifiers
Xamp_fold_ref amp_fold_bias ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit
Xamp_fold_diode amp_fold_bias amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the folding sources
Xamp_cascode_ref amp_cascode_bias ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit
Xamp_cascode_diode amp_cascode_bias amp_cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter width and 1.25 um leave at least 0.2 V across the folding sources at ss and -40 C, and the driver's cascode out of triode at ss and 125 C

* hold the dummy node at vcp
* The driver must supply the whole pump current while a long pulse steers one source to vcp. A
* folded-cascode first stage drives a class-AB output, whose floating pair sets a small quiescent
* current in the output devices and lets either of them carry many times that.
Xdummy_tail dummy_tail ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit
Xdummy_in1 dummy_fold1 dummy dummy_tail vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ native pair takes vcp down to 0.45 V, 16 units for offset; the output stage inverts, so the dummy node drives this side
Xdummy_in2 dummy_fold2 vcp dummy_tail vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the other input
Xdummy_fold1 dummy_fold1 amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 10 uA off the amplifiers' 10 uA folding line, sixteen times the area of w=8 l=2 for offset
Xdummy_fold2 dummy_fold2 amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the other folding source
Xdummy_cascode1 dummy_load amp_cascode_bias dummy_fold1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the folding source
Xdummy_cascode2 dummy_gate_p amp_cascode_bias dummy_fold2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the folding source
Xdummy_load1 dummy_load dummy_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror load, sixteen times the area of w=4 l=2 for offset
Xdummy_load2 dummy_gate_n dummy_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other load
Xdummy_float_p dummy_gate_n dummy_float_p_bias dummy_gate_p dummy_gate_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating pair, low threshold in its own well at its source, so its bias stack fits under 1.71 V at -40 C, and four times the first area for the rest current's spread
Xdummy_float_n dummy_gate_p dummy_float_n_bias dummy_gate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pair, low threshold for its bias stack's source, and four times the first area for the rest current's spread
Xdummy_out_p dummy dummy_gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, so the two output gates fit under 1.71 V at -40 C. Long and narrow keep its gate 0.6 V below vdd for the folding cascode. Twenty-six units, about 75 uA at rest at tt, since twenty left 51.21 mV of dummy_follow in one sample at slow_low_rc, where iref_cp runs 1.43 times its old value, and sixteen left 48.5 mV at ss and -40 C. The output's drive sets how long the node cap takes the steered current, and a larger cap gained less
Xdummy_out_n dummy dummy_gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 m=26 mult=26 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twenty-six units, matched to the pfet's quiescent current
Xdummy_cc_p dummy_gate_p dummy_zero_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF Miller cap; it also ties the gate to the node, so a load step turns the output on at once
Xdummy_rz_p dummy_zero_p dummy vss sky130_fd_pr__res_high_po w=0.69 l=16 $ about 7.6 kOhm moves the Miller zero into the left half plane
Xdummy_cc_n dummy_gate_n dummy_zero_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matched to the pfet's Miller cap
Xdummy_rz_n dummy_zero_n dummy vss sky130_fd_pr__res_high_po w=0.69 l=16 $ matched to the pfet's zero resistor

* bias the floating pair
* Each stack copies one output unit and one floating device, so the output devices carry
* twenty-six times the stack's current at rest. Both stacks keep at least 150 mV across their
* current source at ss, -40 C and 1.71 V (the design review, finding 27).
Xdummy_nbias_source dummy_float_n_bias amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the amplifiers' folding diode, about 2.5 uA off its 10 uA line
Xdummy_nbias_float dummy_float_n_bias dummy_float_n_bias dummy_nbias_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the floating nfet, twice its width since the pair shares one branch current
Xdummy_nbias_out dummy_nbias_mid dummy_nbias_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of one output nfet unit
Xdummy_pbias_sink dummy_float_p_bias ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the unit's length, about 2.5 uA
Xdummy_pbias_float dummy_float_p_bias dummy_float_p_bias dummy_pbias_mid dummy_pbias_mid sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the floating pfet in its own well, twice its width since the pair shares one branch current
Xdummy_pbias_out dummy_pbias_mid dummy_pbias_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one output pfet unit
Xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.5 pF takes the steered current while the output turns on; 4 pF left 39 to 41 mV at tt, ss and ff

* hold the dummy node at vcp while the bias is off
* Without the bias the output pfet's gate discharges and the pfet pulls the dummy node to vdd, and
* the driver then slewed it down to vcp for 2.2 us after en at ss, -40 C and 1.71 V. Sense the
* bias on the unit line, hold both output devices off and tie the node to vcp until it runs.
Xidle_sense idle ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit pulls idle low once the bias runs
Xidle_load idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long weak pull-up, about 1 uA, as the bias block's start-up sense
Xidle_inv_n idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xidle_inv_p idleb idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xhold_gate_p dummy_gate_p idleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum switch, output pfet off
Xhold_gate_n dummy_gate_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, output nfet off
Xhold_tie_p dummy idleb vcp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 kOhm with its nfet, 85 ns on the dummy cap
Xhold_tie_n dummy idle vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the low end of the control range

* match the down current to the up current at vcp
Xreplica_tail replica_tail ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit
Xreplica_in1 replica_fold1 replica replica_tail vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ native pair takes vcp down to 0.45 V, wide and longest binned length for offset
Xreplica_in2 replica_fold2 vcp replica_tail vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the other input
Xreplica_fold1 replica_fold1 amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, 4x unit area for offset
Xreplica_fold2 replica_fold2 amp_fold_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, 4x unit area for offset
Xreplica_cascode1 replica_load amp_cascode_bias replica_fold1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the folding source
Xreplica_cascode2 down_bias amp_cascode_bias replica_fold2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the folding source
Xreplica_load1 replica_load replica_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror load for offset
Xreplica_load2 down_bias replica_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror load for offset
Xreplica_cc down_bias replica sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller cap around the replica stage

* wire
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_icp4 icp4 vss 2f
Cw_icp3 icp3 vss 2f
Cw_icp2 icp2 vss 2f
Cw_icp1 icp1 vss 2f
Cw_icp0 icp0 vss 2f
Cw_icp4b icp4b vss 1f
Cw_icp3b icp3b vss 1f
Cw_icp2b icp2b vss 1f
Cw_icp1b icp1b vss 1f
Cw_icp0b icp0b vss 1f
Cw_iref_cp iref_cp vss 5f
Cw_ibias_n ibias_n vss 5f
Cw_vcp vcp vss 5f
Cw_up_bias up_bias vss 10f
Cw_down_bias down_bias vss 10f
Cw_up_source4 up_source4 vss 2f
Cw_up_source3 up_source3 vss 2f
Cw_up_source2 up_source2 vss 1f
Cw_up_source1 up_source1 vss 1f
Cw_up_source0 up_source0 vss 1f
Cw_down_source4 down_source4 vss 2f
Cw_down_source3 down_source3 vss 2f
Cw_down_source2 down_source2 vss 1f
Cw_down_source1 down_source1 vss 1f
Cw_down_source0 down_source0 vss 1f
Cw_up_out up_out vss 3f
Cw_down_in down_in vss 3f
Cw_dummy dummy vss 3f
Cw_replica replica vss 2f
Cw_replica_up replica_up vss 3f
Cw_replica_down replica_down vss 3f
Cw_amp_fold_bias amp_fold_bias vss 2f
Cw_amp_cascode_bias amp_cascode_bias vss 2f
Cw_dummy_tail dummy_tail vss 3f
Cw_dummy_fold1 dummy_fold1 vss 1f
Cw_dummy_fold2 dummy_fold2 vss 1f
Cw_dummy_load dummy_load vss 1f
Cw_dummy_gate_p dummy_gate_p vss 2f
Cw_dummy_gate_n dummy_gate_n vss 2f
Cw_dummy_zero_p dummy_zero_p vss 1f
Cw_dummy_zero_n dummy_zero_n vss 1f
Cw_dummy_float_p_bias dummy_float_p_bias vss 1f
Cw_dummy_float_n_bias dummy_float_n_bias vss 1f
Cw_dummy_pbias_mid dummy_pbias_mid vss 1f
Cw_dummy_nbias_mid dummy_nbias_mid vss 1f
Cw_idle idle vss 1f
Cw_idleb idleb vss 1f
Cw_replica_tail replica_tail vss 1f
Cw_replica_fold1 replica_fold1 vss 1f
Cw_replica_fold2 replica_fold2 vss 1f
Cw_replica_load replica_load vss 1f
.ends cp
