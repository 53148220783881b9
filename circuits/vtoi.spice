* Tuning voltage to ring current
.subckt vtoi vdd vss vtune vmid ibias_n vbp vbn

* force vmid across the reference resistor
Xamp_tail amp_tail ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve 10 uA units of ibias_n, one a copy
Xamp_in_ref amp_mirror ref_top amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native pair keeps its tail in saturation at 0.85 V, twelve copies for a twelfth of the offset noise power
Xamp_in_mid amp_out vmid amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to amp_in_ref
Xamp_load_a amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror load for gain
Xamp_load_b amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to amp_load_a
Xamp_comp amp_out vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=12 mult=12 $ dominant pole of the reference loop, one a copy so the loop keeps its bandwidth
Xref_source ref_top amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units a copy carry vmid/Rref
Xref_resistor ref_top vss vss sky130_fd_pr__res_high_po w=0.5 l=51.5 m=12 mult=12 $ Rref, sets the band centres with the ring capacitors, 15 % more current than l=59 puts band 0 at ss near 1100 MHz

* copy the reference into the sum and the pair tails
Xsum_source vbn amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=1 m=12 mult=12 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ centre current plus one tail
Xtail_source tail_bias amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 m=12 mult=12 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three quarters of the centre current keeps the pair linear over the wider law
Xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Lmin and more for tail matching
Xtail_tune follow_tune tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail of the vtune side
Xtail_mid follow_mid tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail of the vmid side
Xlimit_source limit amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=1 m=12 mult=12 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ caps the vtune side near 1.5x the centre current, just beyond the control range, so the top clamp is sharp

* steer (vtune - vmid)/Rt between the pair
Xpair_tune limit vtune follow_tune vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, wide for weak inversion down to 0.45 V
Xpair_mid pair_drain vmid follow_mid vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to pair_tune
Xtune_resistor follow_tune follow_mid vss sky130_fd_pr__res_high_po w=0.5 l=16 m=12 mult=12 $ Rt, sets the fine range, Rref/Rt at 3.2 so that band 0 of the drawn ring reaches 1.2x its centre at ss
Xpair_diode pair_drain pair_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors the vmid side current
Xpair_copy pair_return pair_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to pair_diode
Xreturn_diode pair_return pair_return vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the tails
Xreturn_sink vbn pair_return vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the vmid side current out of the sum

* make the ring's gate voltages
Xout_n_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve units of the ring's low-threshold sink length, so its flicker falls by the square root of 12, each sink unit 2.7x wider
Xout_n_copy vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to out_n_diode
Xout_p_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twelve units of the ring's source length, each source unit 2.7x wider

* hold vmid against the twelve pairs' gate charge
Xmid_hold vss vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=7 m=3 mult=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1.3 pF gate capacitor, since a vtune step kicked the 10 kOhm vmid through the pairs and the ring's current overshot 5 % of the step for 10 ns; more slowed vmid at power-up

* wire loads from a floorplan sketch, twelve copies of a 40 um square in three rows of four,
* 160 um by 120 um, with each copy's compensation cap over its devices
Cw_amp_tail amp_tail vss 4f $ 40 um met1 at 0.09 fF/um joining the copies' tails
Cw_amp_mirror amp_mirror vss 4f $ 40 um met1 at 0.09 fF/um to the copies' mirror gates
Cw_amp_out amp_out vss 16f $ 180 um met1 at 0.09 fF/um to the compensation caps and the pfet gates of every row
Cw_ref_top ref_top vss 6f $ 60 um met1 at 0.09 fF/um from the resistor heads
Cw_tail_bias tail_bias vss 4f $ 40 um met1 at 0.09 fF/um to the copies' tail gates
Cw_follow_tune follow_tune vss 4f $ 40 um met1 at 0.09 fF/um to the folded Rt copies
Cw_follow_mid follow_mid vss 4f $ 40 um met1 at 0.09 fF/um to the folded Rt copies
Cw_pair_drain pair_drain vss 4f $ 40 um met1 at 0.09 fF/um to the copies' mirror gates
Cw_pair_return pair_return vss 4f $ 40 um met1 at 0.09 fF/um to the copies' mirror gates
Cw_limit limit vss 3f $ 30 um met1 at 0.09 fF/um
Cw_vbp vbp vss 3f $ 30 um met1 at 0.09 fF/um to the pfet diodes, the run to the ring is the assembly's
Cw_vtune vtune vss 11f $ 120 um met1 at 0.09 fF/um to the twelve pairs' gates
Cw_vmid vmid vss 12f $ 130 um met1 at 0.09 fF/um to the amplifier and pair gates
Cw_ibias_n ibias_n vss 3f $ 30 um met1 at 0.09 fF/um to the tails' gates
Cw_vdd vdd vss 10f $ supply rail
Cw_vbn vbn vss 6f $ 60 um met1 at 0.09 fF/um joining the diodes, copies and return sinks
.ends vtoi
