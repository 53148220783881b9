* Cindel phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb near

* Build the flip-flops static, so that they hold their state at 125 C when a clock stops.
* Size the flip-flops, the reset driver and the output buffers at four times the logic devices.
* The kit's threshold mismatch grows steeply below about 1 um of width (about 55 mV at 0.42 um
* by 0.15 um against 13 mV at 1.68 um), and at the logic size it set the offset between up and dn.
* The NOR and the delay stage stay at the logic size. Both flip-flops share them, so they set only
* the reset pulse, and the pulse keeps its earlier width.

* arm the reference flip-flop
Xref_ready_pu1 ref_ready_pu reset vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ stacked pull-up, 6x the logic pfet
Xref_ready_pu2 ref_ready ref ref_ready_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ stacked pull-up, 6x the logic pfet
Xref_ready_pu3 ref_ready ref_readyb ref_ready_pu vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xref_ready_pd1 ref_ready reset vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ reset path, 8x minimum for matching
Xref_ready_pd2 ref_ready ref ref_ready_pd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xref_ready_pd3 ref_ready_pd ref_readyb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xref_readyb_n ref_readyb ref_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback inverter
Xref_readyb_p ref_readyb ref_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum feedback inverter

* set the reference flip-flop
Xref_state_pu1 ref_stateb ref_ready vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset path, 9.5x the logic pfet for matching
Xref_state_pu2 ref_state_pu ref vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xref_state_pu3 ref_stateb ref_state ref_state_pu vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xref_state_pd1 ref_stateb ref_ready ref_state_pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked set path, 4 um for matching
Xref_state_pd2 ref_state_pd ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked set path, 4 um for matching
Xref_state_pd3 ref_state_pd ref_state vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xref_state_n ref_state ref_stateb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ feedback inverter, 4x minimum
Xref_state_p ref_state ref_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ feedback inverter, 4x minimum

* arm the feedback flip-flop
Xfb_ready_pu1 fb_ready_pu reset vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ stacked pull-up, 6x the logic pfet
Xfb_ready_pu2 fb_ready fb fb_ready_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ stacked pull-up, 6x the logic pfet
Xfb_ready_pu3 fb_ready fb_readyb fb_ready_pu vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xfb_ready_pd1 fb_ready reset vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ reset path, 8x minimum for matching
Xfb_ready_pd2 fb_ready fb fb_ready_pd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xfb_ready_pd3 fb_ready_pd fb_readyb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xfb_readyb_n fb_readyb fb_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback inverter
Xfb_readyb_p fb_readyb fb_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum feedback inverter

* set the feedback flip-flop
Xfb_state_pu1 fb_stateb fb_ready vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset path, 9.5x the logic pfet for matching
Xfb_state_pu2 fb_state_pu fb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xfb_state_pu3 fb_stateb fb_state fb_state_pu vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ hold device, 4x the logic pfet to keep the set path's balance
Xfb_state_pd1 fb_stateb fb_ready fb_state_pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked set path, 4 um for matching
Xfb_state_pd2 fb_state_pd fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked set path, 4 um for matching
Xfb_state_pd3 fb_state_pd fb_state vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hold device, 4x minimum to keep the set path's balance
Xfb_state_n fb_state fb_stateb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ feedback inverter, 4x minimum
Xfb_state_p fb_state fb_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ feedback inverter, 4x minimum

* detect both states set
Xboth_p1 both_pu ref_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked nor pull-up, 2x the logic pfet
Xboth_p2 both fb_stateb both_pu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked nor pull-up, 2x the logic pfet
Xboth_n1 both ref_stateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xboth_n2 both fb_stateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* delay the reset
Xdelay1_n delay1 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one stage of reset delay
Xdelay1_p delay1 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one stage of reset delay
Xreset_n reset delay1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives both flip-flops, 8x the logic nfet, since their reset devices are 4x
Xreset_p reset delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ drives both flip-flops, 8x the logic pfet, since their reset devices are 4x

* buffer up
Xup1_n up1 ref_stateb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage, 4x minimum for matching
Xup1_p up1 ref_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ first stage, 4x minimum for matching
Xup2_n up2 up1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ taper of 2
Xup2_p up2 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ taper of 2
Xup3_n up up2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ drives the pump switch gates, 8x the logic device
Xup3_p up up2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ drives the pump switch gates, 8x the logic device

* buffer upb
Xupb1_n upb1 vdd ref_stateb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate stands in for an inverter delay, 4x minimum
Xupb1_p upb1 vss ref_stateb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate stands in for an inverter delay, 4x minimum
Xupb2_n upb2 upb1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ taper of 2
Xupb2_p upb2 upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ taper of 2
Xupb3_n upb upb2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ drives the pump switch gates, 8x the logic device
Xupb3_p upb upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ drives the pump switch gates, 8x the logic device

* align up and upb
Xup_align1_n upb2 up2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair, minimum
Xup_align1_p upb2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak cross-coupled pair, minimum
Xup_align2_n up2 upb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair, minimum
Xup_align2_p up2 upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak cross-coupled pair, minimum

* buffer dn
Xdn1_n dn1 fb_stateb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage, 4x minimum for matching
Xdn1_p dn1 fb_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ first stage, 4x minimum for matching
Xdn2_n dn2 dn1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ taper of 2
Xdn2_p dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ taper of 2
Xdn3_n dn dn2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ drives the pump switch gates, 8x the logic device
Xdn3_p dn dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ drives the pump switch gates, 8x the logic device

* buffer dnb
Xdnb1_n dnb1 vdd fb_stateb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate stands in for an inverter delay, 4x minimum
Xdnb1_p dnb1 vss fb_stateb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate stands in for an inverter delay, 4x minimum
Xdnb2_n dnb2 dnb1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ taper of 2
Xdnb2_p dnb2 dnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ taper of 2
Xdnb3_n dnb dnb2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ drives the pump switch gates, 8x the logic device
Xdnb3_p dnb dnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ drives the pump switch gates, 8x the logic device

* align dn and dnb
Xdn_align1_n dnb2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair, minimum
Xdn_align1_p dnb2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak cross-coupled pair, minimum
Xdn_align2_n dn2 dnb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair, minimum
Xdn_align2_p dn2 dnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak cross-coupled pair, minimum

* flag either state set
Xeither_p1 either ref_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
Xeither_p2 either fb_stateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
Xeither_n1 either ref_stateb either_pd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked nand pull-down, 2x minimum
Xeither_n2 either_pd fb_stateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked nand pull-down, 2x minimum

* delay the flag by the window
Xwindow1_n window1 either vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the 1 ns window
Xwindow1_p window1 either vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the 1 ns window
Xwindow2_n window2 window1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the 1 ns window
Xwindow2_p window2 window1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the 1 ns window
Xwindow3_n window3 window2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the 1 ns window
Xwindow3_p window3 window2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the 1 ns window
Xwindow4_n late window3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, squares the slow edge
Xwindow4_p late window3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, squares the slow edge

* clock the window sample on both states set
Xsample_clockb_n sample_clockb both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsample_clockb_p sample_clockb both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xsample_clock_n sample_clock sample_clockb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsample_clock_p sample_clock sample_clockb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* sample late into the master latch
Xmaster_pass_n master_in sample_clockb late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_pass_p master_in sample_clock late vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_n master master_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_p master master_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmaster_keep_n master_keep master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_keep_p master_keep master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmaster_hold_n master_in sample_clock master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_hold_p master_in sample_clockb master_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* pass the master into the slave latch
Xslave_pass_n slave_in sample_clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_pass_p slave_in sample_clockb master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_n slave slave_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_p slave slave_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xslave_keep_n slave_keep slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_keep_p slave_keep slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xslave_hold_n slave_in sample_clockb slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_hold_p slave_in sample_clock slave_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* drive near, high when late was still low
Xnear_n near slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one logic input
Xnear_p near slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one logic input

* wire
Cw_ref ref vss 3f
Cw_fb fb vss 3f
Cw_reset reset vss 4f
Cw_ref_ready ref_ready vss 1f
Cw_ref_ready_pu ref_ready_pu vss 0.5f
Cw_ref_ready_pd ref_ready_pd vss 0.5f
Cw_ref_readyb ref_readyb vss 0.5f
Cw_ref_stateb ref_stateb vss 2f
Cw_ref_state ref_state vss 0.5f
Cw_ref_state_pu ref_state_pu vss 0.5f
Cw_ref_state_pd ref_state_pd vss 0.5f
Cw_fb_ready fb_ready vss 1f
Cw_fb_ready_pu fb_ready_pu vss 0.5f
Cw_fb_ready_pd fb_ready_pd vss 0.5f
Cw_fb_readyb fb_readyb vss 0.5f
Cw_fb_stateb fb_stateb vss 2f
Cw_fb_state fb_state vss 0.5f
Cw_fb_state_pu fb_state_pu vss 0.5f
Cw_fb_state_pd fb_state_pd vss 0.5f
Cw_both both vss 1f
Cw_both_pu both_pu vss 0.5f
Cw_delay1 delay1 vss 0.5f
Cw_up1 up1 vss 0.5f
Cw_up2 up2 vss 0.5f
Cw_up up vss 5f
Cw_upb1 upb1 vss 0.5f
Cw_upb2 upb2 vss 0.5f
Cw_upb upb vss 5f
Cw_dn1 dn1 vss 0.5f
Cw_dn2 dn2 vss 0.5f
Cw_dn dn vss 5f
Cw_dnb1 dnb1 vss 0.5f
Cw_dnb2 dnb2 vss 0.5f
Cw_dnb dnb vss 5f
Cw_either either vss 0.5f
Cw_either_pd either_pd vss 0.5f
Cw_window1 window1 vss 0.5f
Cw_window2 window2 vss 0.5f
Cw_window3 window3 vss 0.5f
Cw_late late vss 0.5f
Cw_sample_clockb sample_clockb vss 1f
Cw_sample_clock sample_clock vss 1f
Cw_master_in master_in vss 0.5f
Cw_master master vss 0.5f
Cw_master_keep master_keep vss 0.5f
Cw_slave_in slave_in vss 0.5f
Cw_slave slave vss 0.5f
Cw_slave_keep slave_keep vss 0.5f
Cw_near near vss 2f
.ends pfd
