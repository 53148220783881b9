* Three-stage starved ring with switched bands
.subckt ring vdd vss vbp vbn band3 band2 band1 band0 out_p out_n

* stage 1
Xstarve_p_p1 top_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_p1 ring_p1 out_p top_p1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_p1 ring_p1 ring_n1 top_p1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_p1 ring_p1 out_p bottom_p1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_p1 ring_p1 ring_n1 bottom_p1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_p1 bottom_p1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source
Xstarve_p_n1 top_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_n1 ring_n1 out_n top_n1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_n1 ring_n1 ring_p1 top_n1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_n1 ring_n1 out_n bottom_n1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_n1 ring_n1 ring_p1 bottom_n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_n1 bottom_n1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source

* stage 2
Xstarve_p_p2 top_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_p2 ring_p2 ring_p1 top_p2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_p2 ring_p2 ring_n2 top_p2 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_p2 ring_p2 ring_p1 bottom_p2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_p2 ring_p2 ring_n2 bottom_p2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_p2 bottom_p2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source
Xstarve_p_n2 top_n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_n2 ring_n2 ring_n1 top_n2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_n2 ring_n2 ring_p2 top_n2 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_n2 ring_n2 ring_n1 bottom_n2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_n2 ring_n2 ring_p2 bottom_n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_n2 bottom_n2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source

* stage 3
Xstarve_p_p3 top_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_p3 out_p ring_p2 top_p3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_p3 out_p out_n top_p3 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_p3 out_p ring_p2 bottom_p3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_p3 out_p out_n bottom_p3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_p3 bottom_p3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source
Xstarve_p_n3 top_n3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.3 m=16 mult=16 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 2x Lmin starving source, 16 units of 2.7x the vbp diode's unit, so the ring's current makes up the drawn ring's wiring
Xdrive_p_n3 out_n ring_n2 top_n3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Lmin, 2.5x the nfet for equal edges, 3x its first width so that band 0 still follows its current at the top of the control range
Xweak_p_n3 out_n out_p top_n3 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ weak latch, a quarter of the inverter
Xdrive_n_n3 out_n ring_n2 bottom_n3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Lmin, 3x its first width so that the starving sink and not the inverter sets the edge at the top of band 0
Xweak_n_n3 out_n out_p bottom_n3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak latch, a quarter of the inverter
Xstarve_n_n3 bottom_n3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.3 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 2x Lmin low-threshold starving sink for a third of the flicker, 16 units of 2.7x the vbn diode's unit, as the source

* band capacitors, binary weighted, switched to vss by band bits
* While a bit is off, a pfet gated by the same bit ties the capacitor's switched node to its ring node.
* The node then follows the ring node within the rails, with no junction forward-biased and no floating
* charge. The pfets' junctions slowed band 0 at ss by 3.3 %, which the ring's current makes up.
Xcap0_p1 switch0_p1 ring_p1 switch0_p1 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_p1 switch0_p1 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_p1 switch0_p1 band0 ring_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_p1 ring_p1 switch1_p1 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_p1 switch1_p1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_p1 switch1_p1 band1 ring_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_p1 ring_p1 switch2_p1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_p1 switch2_p1 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_p1 switch2_p1 band2 ring_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_p1 ring_p1 switch3_p1 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_p1 switch3_p1 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_p1 switch3_p1 band3 ring_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap0_n1 switch0_n1 ring_n1 switch0_n1 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_n1 switch0_n1 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_n1 switch0_n1 band0 ring_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_n1 ring_n1 switch1_n1 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_n1 switch1_n1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_n1 switch1_n1 band1 ring_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_n1 ring_n1 switch2_n1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_n1 switch2_n1 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_n1 switch2_n1 band2 ring_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_n1 ring_n1 switch3_n1 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_n1 switch3_n1 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_n1 switch3_n1 band3 ring_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap0_p2 switch0_p2 ring_p2 switch0_p2 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_p2 switch0_p2 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_p2 switch0_p2 band0 ring_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_p2 ring_p2 switch1_p2 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_p2 switch1_p2 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_p2 switch1_p2 band1 ring_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_p2 ring_p2 switch2_p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_p2 switch2_p2 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_p2 switch2_p2 band2 ring_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_p2 ring_p2 switch3_p2 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_p2 switch3_p2 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_p2 switch3_p2 band3 ring_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap0_n2 switch0_n2 ring_n2 switch0_n2 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_n2 switch0_n2 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_n2 switch0_n2 band0 ring_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_n2 ring_n2 switch1_n2 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_n2 switch1_n2 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_n2 switch1_n2 band1 ring_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_n2 ring_n2 switch2_n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_n2 switch2_n2 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_n2 switch2_n2 band2 ring_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_n2 ring_n2 switch3_n2 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_n2 switch3_n2 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_n2 switch3_n2 band3 ring_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap0_p3 switch0_p3 out_p switch0_p3 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_p3 switch0_p3 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_p3 switch0_p3 band0 out_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_p3 out_p switch1_p3 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_p3 switch1_p3 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_p3 switch1_p3 band1 out_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_p3 out_p switch2_p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_p3 switch2_p3 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_p3 switch2_p3 band2 out_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_p3 out_p switch3_p3 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_p3 switch3_p3 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_p3 switch3_p3 band3 out_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap0_n3 switch0_n3 out_n switch0_n3 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.8 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ gate capacitor, since half of the smallest MIM is needed
Xswitch0_n3 switch0_n3 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie0_n3 switch0_n3 band0 out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap1_n3 out_n switch1_n3 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 2 units of bit 0, the bank 2.85x its schematic size, since the drawn ring's fixed capacitance shrinks the bank's ratio and band 15 at ff must stay under 647.5 MHz
Xswitch1_n3 switch1_n3 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ Lmin switch, width follows its capacitor
Xtie1_n3 switch1_n3 band1 out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap2_n3 out_n switch2_n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 $ 4 units of bit 0
Xswitch2_n3 switch2_n3 band2 vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ Lmin switch, width follows its capacitor
Xtie2_n3 switch2_n3 band2 out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on
Xcap3_n3 out_n switch3_n3 sky130_fd_pr__cap_mim_m3_1 w=9.01 l=9.01 $ 8 units of bit 0
Xswitch3_n3 switch3_n3 band3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ Lmin switch, width follows its capacitor
Xtie3_n3 switch3_n3 band3 out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest pfet, on while its bit is off, shorts the off capacitor so that its node never floats, off while the bit is on

.ends ring
