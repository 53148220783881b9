* Cindel phase-locked loop
.subckt cindel vdd vss ref preset en clk_enable band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 n4 n3 n2 n1 n0 clk_out fb near assist_up assist_down
* Bring out every signal of cindel_control, so the logic wires to the cell as delivered.
* assist_up and assist_down end at their wire loads until the assist DAC is built.

* bias and references
xbias vdd vss en vmid ibias_n ibias_p iref_cp bias

* detector and pump
xpfd vdd vss ref fb up upb dn dnb near pfd
xcp vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n vcp cp

* filter
xlpf vcp vtune vmid preset vss lpf

* oscillator and output buffer
xvtoi vdd vss vtune vmid ibias_n vbp vbn vtoi
xring vdd vss vbp vbn band3 band2 band1 band0 out_p out_n ring
xclkbuf vdd vss en out_p out_n clk_enable clk_out clkbuf

* feedback divider
xdivbuf vdd vss out_p out_n ck divbuf
xprescaler vdd vss ck mc pout ph prescaler
xcounters vdd vss pout n4 n3 n2 n1 n0 mc tc counters
xretimer vdd vss ck ph tc fb retimer

* wire loads between blocks
* wire from the reference pin to the detector
Cw_ref ref vss 5f
* wire from the retimer to the detector
Cw_fb fb vss 8f
* wire pair from detector to pump, four nets
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
* wire from detector to the logic
Cw_near near vss 10f
* wire from pump to filter
Cw_vcp vcp vss 4f
* wire from filter to V-to-I
Cw_vtune vtune vss 5f
* wire from bias to filter and V-to-I
Cw_vmid vmid vss 10f
* wire from bias to pump and V-to-I
Cw_ibias_n ibias_n vss 15f
* wire from bias to the logic side
Cw_ibias_p ibias_p vss 5f
* wire from bias to pump
Cw_iref_cp iref_cp vss 8f
* wire from V-to-I to ring, two nets
Cw_vbp vbp vss 6f
Cw_vbn vbn vss 6f
* wire from ring to both buffers, two nets
Cw_out_p out_p vss 10f
Cw_out_n out_n vss 10f
* wire from divider buffer to prescaler and retimer
Cw_ck ck vss 8f
* wire from prescaler to counters
Cw_pout pout vss 5f
* wire from counters to prescaler
Cw_mc mc vss 5f
* wire from counters to retimer
Cw_tc tc vss 5f
* wire from prescaler to retimer
Cw_ph ph vss 5f
* wire from output buffer to its pin
Cw_clk_out clk_out vss 10f
* wires from the logic, static
Cw_preset preset vss 5f
Cw_en en vss 5f
Cw_clk_enable clk_enable vss 5f
Cw_band3 band3 vss 5f
Cw_band2 band2 vss 5f
Cw_band1 band1 vss 5f
Cw_band0 band0 vss 5f
Cw_icp4 icp4 vss 5f
Cw_icp3 icp3 vss 5f
Cw_icp2 icp2 vss 5f
Cw_icp1 icp1 vss 5f
Cw_icp0 icp0 vss 5f
Cw_n4 n4 vss 5f
Cw_n3 n3 vss 5f
Cw_n2 n2 vss 5f
Cw_n1 n1 vss 5f
Cw_n0 n0 vss 5f
Cw_assist_up assist_up vss 5f
Cw_assist_down assist_down vss 5f

.ends cindel
