* Cindel behavioural blocks

* Oscillator as a phase integrator
* f = fc + kvco (vtune - vmid) in Hz, phase in cycles, one rising edge of out_p a cycle.
* The integrator runs in GHz so its input stays near one volt.
.subckt vco_model vdd vss vtune vmid out_p out_n params: fc=1.12e9 kvco=0.623e9 phase0=0
bfrequency frequency vss v = (fc + kvco*(v(vtune) - v(vmid)))*1e-9
aphase frequency phase phase_integrator
.model phase_integrator int(gain=1e9 out_ic={phase0} out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 in_offset=0)
bout_p out_p vss v = 0.5*v(vdd)*(1 + tanh(4*sin(2*pi*v(phase))))
bout_n out_n vss v = 0.5*v(vdd)*(1 - tanh(4*sin(2*pi*v(phase))))
.ends vco_model

* Divider as a counter of rising edges of in_p
* fb rises once every ratio input edges, delay after the edge that completes the count.
.subckt divider_model vdd vss in_p in_n fb params: ratio=28 delay=100p vsupply=1.8
aclock [in_p] [clock] input_bridge
adivide clock divided counter
afb [divided] [fb] output_bridge
.model input_bridge adc_bridge(in_low={0.5*vsupply} in_high={0.5*vsupply} rise_delay=1e-12 fall_delay=1e-12)
.model counter d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay={delay} fall_delay={delay})
.model output_bridge dac_bridge(out_low=0 out_high={vsupply} out_undef={0.5*vsupply} t_rise=30p t_fall=30p)
.ends divider_model

* Tristate phase detector
* up rises on ref, dn rises on fb, both clear a reset delay after both are high.
.subckt pfd_model vdd vss ref fb up upb dn dnb params: reset=250p vsupply=1.8
ainputs [ref fb] [ref_d fb_d] input_bridge
ahigh high tie_high
aup_flop high ref_d NULL clear up_d upb_d flop
adn_flop high fb_d NULL clear dn_d dnb_d flop
aclear [up_d dn_d] clear reset_gate
aoutputs [up_d upb_d dn_d dnb_d] [up upb dn dnb] output_bridge
.model input_bridge adc_bridge(in_low={0.5*vsupply} in_high={0.5*vsupply} rise_delay=1e-12 fall_delay=1e-12)
.model tie_high d_pullup(load=0)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model reset_gate d_and(rise_delay={reset} fall_delay=10p)
.model output_bridge dac_bridge(out_low=0 out_high={vsupply} out_undef={0.5*vsupply} t_rise=30p t_fall=30p)
.ends pfd_model

* Charge pump as two switched current sources
* icp flows into vcp while up is high and out of it while dn is high.
.subckt cp_model vdd vss up upb dn dnb vcp params: icp=40u
bpump vss vcp i = icp*(v(up) - v(dn))/v(vdd)
.ends cp_model
