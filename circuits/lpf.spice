* Cindel loop filter
.subckt lpf vcp vtune vmid preset vss

* zero branch
xr1 vcp vzero vss sky130_fd_pr__res_high_po w=1 l=22.9 $ 7.66 kOhm, 13.4 kOhm over 1.75, since the drawn ring raised the loop gain by 1.62 to 1.88 over the corners
xc1 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 m=28 mult=28 $ 28 squares of 29.45 um give 49 pF, 1.75 times, which keeps the zero at crossover over 4.5 with R1

* first pole
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.82 pF, so that with the pump's 0.19 pF on vcp the first pole stays at 12 times crossover under the lower R1

* second pole
xr3 vcp vtune vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kOhm with C3 puts the pole at 20 times crossover
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.295 pF, the twelve-copy V-to-I input of 109 fF with its wire and this wire bring it to 0.42 pF

* preset switch
xpreset vcp preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few kOhm on, below R1, and 0.5 um long for low leakage at 125 C

* wire loads
* wire from pump
Cw_vcp vcp vss 6f
* wire inside filter
Cw_vzero vzero vss 4f
* wire to V-to-I
Cw_vtune vtune vss 8f
* wire from bias
Cw_vmid vmid vss 5f
* wire from logic
Cw_preset preset vss 3f

.ends lpf
