* Ring to tile clock buffer with gate
.subckt clkbuf vdd vss en in_p in_n enable clk_out

* receive both ring outputs alike
Xfirst_p_n first_p in_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring load shared with divbuf
Xfirst_p_p first_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring load shared with divbuf
Xfirst_n_n first_n in_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on out_n
Xfirst_n_p first_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same load on out_n

* derive the gate clock from the unused side
Xclock_n clock first_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on first_p keeps the buffer's power
Xclock_p clock first_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on first_p keeps the buffer's power
Xclock_bar_n clock_bar clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the first, so both phases switch alike
Xclock_bar_p clock_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the first, so both phases switch alike

* buffer the bias enable into clear
Xclear_n clear en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
Xclear_p clear en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
Xclear_bar_n clear_bar clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three gate inputs
Xclear_bar_p clear_bar clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives three gate inputs

* count ring cycles after en rises
* The ring starts with a reduced swing and an uneven duty cycle. Each cycle moves the charge
* of pump_cap into count_cap, so count crosses the inverter's threshold after about ten
* cycles, and enable passes only then.
Xpump_charge_p pump clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, fills pump_cap while the clock is low
Xpump_dump_p count clock_bar pump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, empties pump_cap into count_cap while the clock is high
Xpump_cap pump vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one share of charge a cycle
Xcount_cap count vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ against pump_cap, about ten cycles to the inverter threshold
Xcount_clear_n count clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties count_cap while en is low
Xready_bar_n ready_bar count vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow input only while the count passes threshold
Xready_bar_p ready_bar count vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, slow input only while the count passes threshold
Xready_n ready ready_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one nand input
Xready_p ready ready_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one nand input

* pass enable once ready
Xenable_bar_p enable_bar enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xenable_ready_p enable_bar ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xenable_bar_n enable_bar enable enable_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xenable_ready_n enable_foot ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xenable_in_n enable_in enable_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass-gate load
Xenable_in_p enable_in enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one pass-gate load

* first flip-flop, master open while clock is low
Xearly_pass_n enable_in clock_bar early_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_pass_p enable_in clock early_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_master_bar_p early_master_bar early_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xearly_clear_p early_master_bar clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xearly_master_bar_n early_master_bar early_master early_master_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xearly_clear_n early_master_foot clear_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xearly_master_back_n early_master_back early_master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xearly_master_back_p early_master_back early_master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum
Xearly_hold_n early_master_back clock early_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_hold_p early_master_back clock_bar early_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* first flip-flop, slave open while clock is high
Xearly_slave_pass_n early_master_bar clock early_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_slave_pass_p early_master_bar clock_bar early_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_out_n early early_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
Xearly_out_clear_n early clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
Xearly_out_p early_out_pull clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, series pair at twice the inverter pfet
Xearly_out_pull_p early early_slave early_out_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, series pair at twice the inverter pfet
Xearly_slave_back_n early_slave_back early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xearly_slave_back_p early_slave_back early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum
Xearly_slave_hold_n early_slave_back clock_bar early_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xearly_slave_hold_p early_slave_back clock early_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* second flip-flop, master open while clock is low
Xlate_pass_n early clock_bar late_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_pass_p early clock late_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_master_bar_p late_master_bar late_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xlate_clear_p late_master_bar clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xlate_master_bar_n late_master_bar late_master late_master_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xlate_clear_n late_master_foot clear_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xlate_master_back_n late_master_back late_master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xlate_master_back_p late_master_back late_master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum
Xlate_hold_n late_master_back clock late_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_hold_p late_master_back clock_bar late_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* second flip-flop, slave open while clock is high
Xlate_slave_pass_n late_master_bar clock late_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_slave_pass_p late_master_bar clock_bar late_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_out_n late late_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
Xlate_out_clear_n late clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
Xlate_out_p late_out_pull clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, series pair at twice the inverter pfet
Xlate_out_pull_p late late_slave late_out_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, series pair at twice the inverter pfet
Xlate_slave_back_n late_slave_back late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xlate_slave_back_p late_slave_back late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum
Xlate_slave_hold_n late_slave_back clock_bar late_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlate_slave_hold_p late_slave_back clock late_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* delay late into the latch
* The latch closes on the same clock edge that moves late, so two inverters keep its hold margin.
Xlate_bar_n late_bar late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
Xlate_bar_p late_bar late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
Xlate_delayed_n late_delayed late_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
Xlate_delayed_p late_delayed late_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay

* latch, open while clock is low
Xlatch_pass_n late_delayed clock_bar latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlatch_pass_p late_delayed clock latch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xopen_bar_p open_bar latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xopen_clear_p open_bar clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
Xopen_bar_n open_bar latch open_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xopen_clear_n open_foot clear_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair at twice minimum
Xopen_n open open_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gated stage's series nfet
Xopen_p open open_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the gated stage's series nfet
Xlatch_hold_n open clock latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlatch_hold_p open clock_bar latch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* gate the clock, three inversions from in_n
* The wide devices are folded, so each shares its drains and clk_out and second carry about
* half the junction. nf also makes the kit pick its model bin by the finger's width, as a
* drawn finger would.
Xsecond_p second first_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ fanout 4, twice the clock nfet so the duty cycle stays centred with the wider last stage
Xsecond_n second first_n second_foot vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ clock input next to the output, narrow so that first_n carries less, which pays for the wider last pfet
Xgate_n second_foot open vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wide, since open is static while the clock runs, so its gate costs no clock power and it speeds second's fall
Xgate_p second open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds second high while gated and switches no clock edge
Xlast_n clk_out second vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 nf=2 ad=1.667 as=3.335 pd=12.08 ps=24.16 $ falls through 250 fF of clock tree in about 92 ps at ss
Xlast_p clk_out second vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=4.785 as=7.177 pd=34.16 ps=51.24 $ rises through 250 fF of clock tree in about 93 ps at ss, -40 C and 1.71 V, the pfet's slowest

* wire loads
Cw_in_p in_p vss 3f $ wire
Cw_in_n in_n vss 3f $ wire
Cw_first_p first_p vss 2f $ wire
Cw_first_n first_n vss 2f $ wire
Cw_clock clock vss 4f $ wire, runs to the count, both flip-flops and the latch
Cw_clock_bar clock_bar vss 4f $ wire, runs to the count, both flip-flops and the latch
Cw_en en vss 2f $ wire
Cw_clear clear vss 2f $ wire, to two flip-flops and the count
Cw_clear_bar clear_bar vss 3f $ wire, to two flip-flops and the latch
Cw_enable enable vss 2f $ wire
Cw_enable_bar enable_bar vss 0.5f $ wire
Cw_enable_foot enable_foot vss 0.2f $ wire
Cw_pump pump vss 0.5f $ wire
Cw_count count vss 1f $ wire
Cw_ready_bar ready_bar vss 0.5f $ wire
Cw_ready ready vss 0.5f $ wire
Cw_enable_in enable_in vss 1f $ wire
Cw_early_master early_master vss 0.5f $ wire
Cw_early_master_bar early_master_bar vss 1f $ wire
Cw_early_master_back early_master_back vss 0.5f $ wire
Cw_early_master_foot early_master_foot vss 0.2f $ wire
Cw_early_slave early_slave vss 0.5f $ wire
Cw_early_slave_back early_slave_back vss 0.5f $ wire
Cw_early_out_pull early_out_pull vss 0.2f $ wire
Cw_early early vss 1f $ wire
Cw_late_master late_master vss 0.5f $ wire
Cw_late_master_bar late_master_bar vss 1f $ wire
Cw_late_master_back late_master_back vss 0.5f $ wire
Cw_late_master_foot late_master_foot vss 0.2f $ wire
Cw_late_slave late_slave vss 0.5f $ wire
Cw_late_slave_back late_slave_back vss 0.5f $ wire
Cw_late_out_pull late_out_pull vss 0.2f $ wire
Cw_late late vss 1f $ wire
Cw_late_bar late_bar vss 0.5f $ wire
Cw_late_delayed late_delayed vss 0.5f $ wire
Cw_latch latch vss 0.5f $ wire
Cw_open_bar open_bar vss 0.5f $ wire
Cw_open_foot open_foot vss 0.2f $ wire
Cw_open open vss 2f $ wire, to the gated stage
Cw_second_foot second_foot vss 0.5f $ wire
Cw_second second vss 3f $ wire
Cw_clk_out clk_out vss 10f $ wire, to the clock tree root
Cw_vdd vdd vss 10f $ wire
.ends clkbuf
