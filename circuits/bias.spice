* Cindel bias reference
.subckt bias vdd vss en vmid ibias_n ibias_p iref_cp

* invert enable
Xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
Xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* beta multiplier core
Xcore_n1 ibias_n ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 10 uA unit diode that consumers mirror
Xcore_n2 ibias_p ibias_n source vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units give the multiplier its Vgs difference
Xcore_p1 ibias_n ibias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pfet unit feeds the nfet diode
Xcore_p2 ibias_p ibias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 10 uA unit diode that consumers mirror
Xcore_r source vss vss sky130_fd_pr__res_high_po w=0.69 l=18.5 $ sets 10 uA at tt from the multiplier's Vgs difference

* start the core
Xstart_p start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long so the sense node costs about 1 uA
Xstart_n start ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a full unit overpowers the weak pull-up once the core runs
Xstart_kick ibias_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the pfet gates low only while the core is dead

* disable the core
Xoff_p ibias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum switch, holds the pfet gates at vdd
Xoff_n ibias_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, holds the nfet gates at vss
Xoff_start start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, keeps the kick device off

* divide vdd for vmid
Xdiv_p top enb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide so its 0.2 kOhm matches the nfet switch
Xdiv_rt top vmid vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kOhm half of the divider
Xdiv_rb vmid bottom vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kOhm half of the divider
Xdiv_n bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so its 0.2 kOhm matches the pfet switch

* hold vmid across a resistor
Xamp_tail tail ibias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 10 uA unit
Xamp_in1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold and four times the width keep the tail out of triode at ss and 125 C
Xamp_in2 gate vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the other input
Xamp_p1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Lmin load for offset
Xamp_p2 gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the other load
Xamp_cc gate zero sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Miller cap splits the two poles
Xamp_rz zero sense vss sky130_fd_pr__res_high_po w=0.69 l=20 $ cancels the right-half-plane zero of the Miller cap
Xamp_off gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, turns the reference off

* set 10 uA as vmid over R
Xref_p sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units lift the gate, so the amplifier's input keeps its drain headroom at -40 C
Xref_r sense vss vss sky130_fd_pr__res_high_po w=0.69 l=190 $ 90 kOhm, ratioed to the filter's R1, so this share of iref_cp holds Icp R1 flat

* sum the pump reference
* Take 0.875 of iref_cp at tt and 27 C from the core, whose current rises with temperature, so that Icp R1
* rises as the ring's gain falls and the loop gain holds when the die leaves its calibration temperature.
Xref_out iref_cp gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of the reference's units gives 2.5 uA, flat in Icp R1
Xref_core iref_cp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ the core's length, as wide as gives the other 17.5 uA at tt and 27 C, so iref_cp stays 20 uA

* wire
Cw_en en vss 2f
Cw_enb enb vss 2f
Cw_ibias_n ibias_n vss 5f
Cw_ibias_p ibias_p vss 5f
Cw_source source vss 1f
Cw_start start vss 1f
Cw_top top vss 1f
Cw_vmid vmid vss 10f
Cw_bottom bottom vss 1f
Cw_tail tail vss 1f
Cw_mirror mirror vss 1f
Cw_gate gate vss 2f
Cw_zero zero vss 1f
Cw_sense sense vss 2f
Cw_iref_cp iref_cp vss 5f
.ends bias
